Goovan start-up of the ring's current feed from a supply ramp
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The feed of the ring (bias, legs and filter, DAC and gm) starts from a supply ramp with
* the lines of the ramp deck, and vring is held at vhold, its running level at band, as it
* ramps with the supply. The ring core is left out, because its current is the legs' and
* the DAC's. The filter bypass opens at topen, the end of the bias wait.
.param band=15 code=64 vhold=0.4 tramp=10n tband=10.5n topen=116n tstop=250n tmax=1n

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* THERMOMETER LINES
.func above(c,k) {c>k ? 1 : 0}
Vleg0 leg0 0 PWL(0 0 {tramp} {vdd*above(8,0)} {tband} {vdd*above(8,0)} {tband+15p} {vdd*above(band,0)})
Vleg1 leg1 0 PWL(0 0 {tramp} {vdd*above(8,1)} {tband} {vdd*above(8,1)} {tband+15p} {vdd*above(band,1)})
Vleg2 leg2 0 PWL(0 0 {tramp} {vdd*above(8,2)} {tband} {vdd*above(8,2)} {tband+15p} {vdd*above(band,2)})
Vleg3 leg3 0 PWL(0 0 {tramp} {vdd*above(8,3)} {tband} {vdd*above(8,3)} {tband+15p} {vdd*above(band,3)})
Vleg4 leg4 0 PWL(0 0 {tramp} {vdd*above(8,4)} {tband} {vdd*above(8,4)} {tband+15p} {vdd*above(band,4)})
Vleg5 leg5 0 PWL(0 0 {tramp} {vdd*above(8,5)} {tband} {vdd*above(8,5)} {tband+15p} {vdd*above(band,5)})
Vleg6 leg6 0 PWL(0 0 {tramp} {vdd*above(8,6)} {tband} {vdd*above(8,6)} {tband+15p} {vdd*above(band,6)})
Vleg7 leg7 0 PWL(0 0 {tramp} {vdd*above(8,7)} {tband} {vdd*above(8,7)} {tband+15p} {vdd*above(band,7)})
Vleg8 leg8 0 PWL(0 0 {tramp} {vdd*above(8,8)} {tband} {vdd*above(8,8)} {tband+15p} {vdd*above(band,8)})
Vleg9 leg9 0 PWL(0 0 {tramp} {vdd*above(8,9)} {tband} {vdd*above(8,9)} {tband+15p} {vdd*above(band,9)})
Vleg10 leg10 0 PWL(0 0 {tramp} {vdd*above(8,10)} {tband} {vdd*above(8,10)} {tband+15p} {vdd*above(band,10)})
Vleg11 leg11 0 PWL(0 0 {tramp} {vdd*above(8,11)} {tband} {vdd*above(8,11)} {tband+15p} {vdd*above(band,11)})
Vleg12 leg12 0 PWL(0 0 {tramp} {vdd*above(8,12)} {tband} {vdd*above(8,12)} {tband+15p} {vdd*above(band,12)})
Vleg13 leg13 0 PWL(0 0 {tramp} {vdd*above(8,13)} {tband} {vdd*above(8,13)} {tband+15p} {vdd*above(band,13)})
Vleg14 leg14 0 PWL(0 0 {tramp} {vdd*above(8,14)} {tband} {vdd*above(8,14)} {tband+15p} {vdd*above(band,14)})
Vseg0 seg0 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),0)})
Vseg1 seg1 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),1)})
Vseg2 seg2 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),2)})
Vseg3 seg3 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),3)})
Vseg4 seg4 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),4)})
Vseg5 seg5 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),5)})
Vseg6 seg6 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),6)})
Vseg7 seg7 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),7)})
Vseg8 seg8 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),8)})
Vseg9 seg9 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),9)})
Vseg10 seg10 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),10)})
Vseg11 seg11 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),11)})
Vseg12 seg12 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),12)})
Vseg13 seg13 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),13)})
Vseg14 seg14 0 PWL(0 0 {tramp} {vdd*above(floor(code/8),14)})
Vbin0 bin0 0 PWL(0 0 {tramp} {vdd*bit(code,0)})
Vbin1 bin1 0 PWL(0 0 {tramp} {vdd*bit(code,1)})
Vbin2 bin2 0 PWL(0 0 {tramp} {vdd*bit(code,2)})
Vfb filter_bypass 0 PWL(0 0 {tramp} {vdd} {topen} {vdd} {topen+15p} 0)

* SUPPLY
Vsupply vdd 0 PWL(0 0 {tramp} {vdd})

* PROPORTIONAL NODE AT BALANCE
* vmid follows the supply from a source, because the loop's own divider settles over 50 ns
* and gm's output moves with its level, which belongs to the loop's start, not the ring's.
Vmid vmid 0 PWL(0 0 {tramp} {vdd/2})
Rp vp vmid {4k*rscale}
Cp vp 0 {0.8p*cscale}

* FEED
Xbias vdd 0 vbn vbp bias
Xlegs leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring vband vbp vdd 0 ring_legs
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdd 0 idac
Xgm vp vmid vband vring vdd 0 gm

* HELD VRING
Vhold vring 0 PWL(0 0 {tramp} {vhold})

.save v(vdd) v(vbn) v(xlegs.vbpf) i(vhold)
.options method=gear klu chgtol=1e-16 rshunt=1e12
.tran {tmax} {tstop} 0 {tmax} uic
.end
