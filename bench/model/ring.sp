Goovan model: ring frequency at one band and DAC code, and its gain in current
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param band=8 code=64 vring0=0.34
.param istep=10u tstep=0.75n tstop=1.4n maxstep=2p

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLY AND CODES
Vdd vdd 0 {vdd}
Vb0 band0 0 {vdd*bit(band,0)}
Vb1 band1 0 {vdd*bit(band,1)}
Vb2 band2 0 {vdd*bit(band,2)}
Vb3 band3 0 {vdd*bit(band,3)}
Vc0 code0 0 {vdd*bit(code,0)}
Vc1 code1 0 {vdd*bit(code,1)}
Vc2 code2 0 {vdd*bit(code,2)}
Vc3 code3 0 {vdd*bit(code,3)}
Vc4 code4 0 {vdd*bit(code,4)}
Vc5 code5 0 {vdd*bit(code,5)}
Vc6 code6 0 {vdd*bit(code,6)}

* PROPORTIONAL INPUT AT BALANCE
Rtop vdd vmid {20k*rscale}
Rbot vmid 0 {20k*rscale}
Cmid vmid 0 {2p*cscale}
Vdv vp vmid 0

* OSCILLATOR
Xbias vdd 0 vbn vbp bias
Xring band0 band1 band2 band3 vring ckp ckn vband vbp vdd 0 ring
Xidac code0 code1 code2 code3 code4 code5 code6 vring vband vdd 0 idac
Xgm vp vmid vband vring vdd 0 gm

* NEXT STAGES
Xdiv2 ckp d2 d2b vdd 0 div2
Xout ckp ckn 0 0 0 0 vdd co cob vdd 0 outbuf
Cco co 0 100f
Ccob cob 0 100f

* TEST CURRENT
* A step of istep into vring at tstep gives the ring's gain in hertz per ampere.
Iinj 0 vring PWL(0 0 {tstep} 0 {tstep+10p} {istep})

* RING START
* Stage 4 starts at mid-swing so the restorer coupling starts near its running
* charge. vring starts at its running mean, because a jump of vring at the
* start pulls vbp through the legs and the bias takes over a nanosecond to recover.
.ic v(xring.p1)=0 v(xring.n1)=0.3 v(xring.p2)=0 v(xring.n2)=0.3
+ v(xring.p3)=0 v(xring.n3)=0.3 v(xring.p4)=0.15 v(xring.n4)=0.15 v(vring)={vring0}
.options method=trap
.tran {maxstep} {tstop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(xring.p4) v(xring.n4) v(vring) v(vband)
.endc
.end
