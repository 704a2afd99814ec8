Goovan start-up of the bias and the ring from a supply ramp
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The lines ramp with the supply to their reset values (band 8, DAC 64, filter bypass
* closed), and the legs move to band at tband.
.param band=15 code=64 tramp=10n tband=10.5n tstop=150n tmax=8p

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
Vfb filter_bypass 0 PWL(0 0 {tramp} {vdd})

* SUPPLY
* Every node starts at 0 V, and the control bits ramp with the supply.
Vsupply vdd 0 PWL(0 0 {tramp} {vdd})

* PROPORTIONAL NODE AT BALANCE
* The filter's divider and proportional node with their own values. With vp
* tied to vmid by a 0 V source and no capacitor, the ramp at ff stopped with
* "timestep too small" at vmid.
Rtop vdd vmid {10k*rscale}
Rbot vmid 0 {10k*rscale}
Cmid vmid 0 {10p*cscale}
Rp vp vmid {4k*rscale}
Cp vp 0 {0.8p*cscale}

* BLOCKS
Xbias vdd 0 vbn vbp bias
Xring leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring ckp ckn vband vbp vdd 0 ring
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdd 0 idac
Xgm vp vmid vband vring vdd 0 gm
Xdiv ckp divq divqb vdd 0 div2
Xout ckp ckn 0 0 0 0 0 clk_out clk_outb vdd 0 outbuf
Cout1 clk_out 0 100f
Cout2 clk_outb 0 100f

.save v(ckp) v(vbn) v(vdd) v(vring) v(xring.n1) v(xring.p1)
* The ring bench's current tolerance and step, with a 1 Tohm shunt on every node. Steps
* of 10 ps stopped with "timestep too small" at quiet nodes (vmid, vp, the filter bypass)
* in 6 of 48 runs at tt, with KLU or sparse and at a charge tolerance of 1e-16 C as well,
* and each of those runs went through at 8 ps. The start only has to be told from no
* start, so the period needs no finer steps.
.options method=trap klu abstol=1e-11 rshunt=1e12
.tran {tmax} {tstop} 0 {tmax} uic
.end
