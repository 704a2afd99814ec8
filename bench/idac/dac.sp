Goovan DAC bench: the cells and segments at one band, and the transconductor at balance
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The DAC and gm outputs are held at vload, near vring's running level at band.
.param band=10 code=0 vload=0.36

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

* SUPPLIES
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* PROPORTIONAL NODE AT BALANCE
Vmid vmid 0 {vdd/2}
Vdiff vp vmid 0

* BLOCKS
Xbias vdd 0 vbn vbp bias
Xring leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring ckp ckn vband vbp vdd 0 ring
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vdacout vband vdda 0 idac
Xgm vp vmid vband vgmout vdd 0 gm

* LOADS
Vring vring 0 {vload}
Vdacout vdacout 0 {vload}
Vgmout vgmout 0 {vload}

.nodeset v(vbp)={vdd-0.23} v(vband)=0.4
.options gminsteps=0

* HELD NODES
* At ff, source stepping failed for some codes (seed 1 at code 120, seed 2 at 56, 63 and 120)
* with a time step too small at vbp. The decoders and the stopped ring are therefore held
* while the operating point is found, and each point is read at the start of a short
* transient. The held logic sits at its rails and the ring core hangs on the held vring,
* so no figure moves by more than 0.001 LSB.

* Stopped ring, restorer latch and clocks, each at one side
.ic v(xring.n1)=0 v(xring.p1)={vload} v(xring.n2)={vload} v(xring.p2)=0
+ v(xring.n3)={vload} v(xring.p3)=0 v(xring.n4)={vload} v(xring.p4)=0
+ v(xring.rn)={vdd} v(xring.rp)=0 v(ckp)=0 v(ckn)={vdd}

* Decoder inputs and thermometer levels at their logic values
* Of the k select bits of a level k, lvkoj is high from a count of j and lvkaj from 2**(k-1)+j.
.param segcount2={floor(code/8)-4*floor(code/32)} segcount3={floor(code/8)-8*floor(code/64)} segcount4={floor(code/8)}
.param bandcount2={band-4*floor(band/4)} bandcount3={band-8*floor(band/8)} bandcount4={band}
.ic v(xidac.code0b)={vdd*(1-bit(code,0))} v(xidac.code1b)={vdd*(1-bit(code,1))} v(xidac.code2b)={vdd*(1-bit(code,2))}
+ v(xidac.code3b)={vdd*(1-bit(code,3))} v(xidac.code4b)={vdd*(1-bit(code,4))} v(xidac.code5b)={vdd*(1-bit(code,5))}
+ v(xidac.code6b)={vdd*(1-bit(code,6))} v(xidac.lv2o1)={vdd*(segcount2>=1)} v(xidac.lv2a1)={vdd*(segcount2>=3)}
+ v(xidac.lv3o1)={vdd*(segcount3>=1)} v(xidac.lv3a1)={vdd*(segcount3>=5)} v(xidac.lv3o2)={vdd*(segcount3>=2)}
+ v(xidac.lv3a2)={vdd*(segcount3>=6)} v(xidac.lv3o3)={vdd*(segcount3>=3)} v(xidac.lv3a3)={vdd*(segcount3>=7)}
+ v(xidac.lv4o1)={vdd*(segcount4>=1)} v(xidac.lv4a1)={vdd*(segcount4>=9)} v(xidac.lv4o2)={vdd*(segcount4>=2)}
+ v(xidac.lv4a2)={vdd*(segcount4>=10)} v(xidac.lv4o3)={vdd*(segcount4>=3)} v(xidac.lv4a3)={vdd*(segcount4>=11)}
+ v(xidac.lv4o4)={vdd*(segcount4>=4)} v(xidac.lv4a4)={vdd*(segcount4>=12)} v(xidac.lv4o5)={vdd*(segcount4>=5)}
+ v(xidac.lv4a5)={vdd*(segcount4>=13)} v(xidac.lv4o6)={vdd*(segcount4>=6)} v(xidac.lv4a6)={vdd*(segcount4>=14)}
+ v(xidac.lv4o7)={vdd*(segcount4>=7)} v(xidac.lv4a7)={vdd*(segcount4>=15)}
.ic v(xring.band0b)={vdd*(1-bit(band,0))} v(xring.band1b)={vdd*(1-bit(band,1))} v(xring.band2b)={vdd*(1-bit(band,2))}
+ v(xring.band3b)={vdd*(1-bit(band,3))} v(xring.lv2o1)={vdd*(bandcount2>=1)} v(xring.lv2a1)={vdd*(bandcount2>=3)}
+ v(xring.lv3o1)={vdd*(bandcount3>=1)} v(xring.lv3a1)={vdd*(bandcount3>=5)} v(xring.lv3o2)={vdd*(bandcount3>=2)}
+ v(xring.lv3a2)={vdd*(bandcount3>=6)} v(xring.lv3o3)={vdd*(bandcount3>=3)} v(xring.lv3a3)={vdd*(bandcount3>=7)}
+ v(xring.lv4o1)={vdd*(bandcount4>=1)} v(xring.lv4a1)={vdd*(bandcount4>=9)} v(xring.lv4o2)={vdd*(bandcount4>=2)}
+ v(xring.lv4a2)={vdd*(bandcount4>=10)} v(xring.lv4o3)={vdd*(bandcount4>=3)} v(xring.lv4a3)={vdd*(bandcount4>=11)}
+ v(xring.lv4o4)={vdd*(bandcount4>=4)} v(xring.lv4a4)={vdd*(bandcount4>=12)} v(xring.lv4o5)={vdd*(bandcount4>=5)}
+ v(xring.lv4a5)={vdd*(bandcount4>=13)} v(xring.lv4o6)={vdd*(bandcount4>=6)} v(xring.lv4a6)={vdd*(bandcount4>=14)}
+ v(xring.lv4o7)={vdd*(bandcount4>=7)} v(xring.lv4a7)={vdd*(bandcount4>=15)}

.control
set noaskquit

* DC POINTS
* Codes 0, 1, 2, 4 and every multiple of 8 give each cell and segment. Codes 7, 63 and 127
* are read whole as a check of the sum. vbp and vband are printed, so that a bias found in
* another state shows.
foreach code 0 1 2 4 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 7 63 127
  alterparam code = $code
  reset
  tran 1e-13 1e-13
  let idac = i(vdacout)[0]
  let igm = i(vgmout)[0]
  let bp = v(vbp)[0]
  let bd = v(vband)[0]
  echo "CODE $code $&idac $&igm $&bp $&bd"
  destroy all
end
quit 0
.endc
.end
