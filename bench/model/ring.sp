Goovan model: ring frequency at one band and DAC code, and its gain in current
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param band=8 code=64 vring0=0.34
.param istep=10u tstep=0.75n tstop=1.4n maxstep=2p

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* THERMOMETER LINES
.func above(c,k) {c>k ? 1 : 0}
Vleg0 leg0 0 {vdd*above(band,0)}
Vleg1 leg1 0 {vdd*above(band,1)}
Vleg2 leg2 0 {vdd*above(band,2)}
Vleg3 leg3 0 {vdd*above(band,3)}
Vleg4 leg4 0 {vdd*above(band,4)}
Vleg5 leg5 0 {vdd*above(band,5)}
Vleg6 leg6 0 {vdd*above(band,6)}
Vleg7 leg7 0 {vdd*above(band,7)}
Vleg8 leg8 0 {vdd*above(band,8)}
Vleg9 leg9 0 {vdd*above(band,9)}
Vleg10 leg10 0 {vdd*above(band,10)}
Vleg11 leg11 0 {vdd*above(band,11)}
Vleg12 leg12 0 {vdd*above(band,12)}
Vleg13 leg13 0 {vdd*above(band,13)}
Vleg14 leg14 0 {vdd*above(band,14)}
Vseg0 seg0 0 {vdd*above(floor(code/8),0)}
Vseg1 seg1 0 {vdd*above(floor(code/8),1)}
Vseg2 seg2 0 {vdd*above(floor(code/8),2)}
Vseg3 seg3 0 {vdd*above(floor(code/8),3)}
Vseg4 seg4 0 {vdd*above(floor(code/8),4)}
Vseg5 seg5 0 {vdd*above(floor(code/8),5)}
Vseg6 seg6 0 {vdd*above(floor(code/8),6)}
Vseg7 seg7 0 {vdd*above(floor(code/8),7)}
Vseg8 seg8 0 {vdd*above(floor(code/8),8)}
Vseg9 seg9 0 {vdd*above(floor(code/8),9)}
Vseg10 seg10 0 {vdd*above(floor(code/8),10)}
Vseg11 seg11 0 {vdd*above(floor(code/8),11)}
Vseg12 seg12 0 {vdd*above(floor(code/8),12)}
Vseg13 seg13 0 {vdd*above(floor(code/8),13)}
Vseg14 seg14 0 {vdd*above(floor(code/8),14)}
Vbin0 bin0 0 {vdd*bit(code,0)}
Vbin1 bin1 0 {vdd*bit(code,1)}
Vbin2 bin2 0 {vdd*bit(code,2)}
Vfb filter_bypass 0 0

* SUPPLY AND CODES
Vdd vdd 0 {vdd}

* PROPORTIONAL INPUT AT BALANCE
Rtop vdd vmid {20k*rscale}
Rbot vmid 0 {20k*rscale}
Cmid vmid 0 {2p*cscale}
Vdv vp vmid 0

* OSCILLATOR
Xbias vdd 0 vbn vbp bias
Xring leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring ckp ckn vband vbp vdd 0 ring
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdd 0 idac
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
* Source stepping alone, over a 1 Tohm shunt on every node, finds the operating point where
* gmin stepping failed (tt, band 3 at code 64).
.options method=trap gminsteps=0 rshunt=1e12
.tran {maxstep} {tstop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(xring.p4) v(xring.n4) v(vring) v(vband)
.endc
.end
