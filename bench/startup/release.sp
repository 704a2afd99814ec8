Goovan start-up of the ring on release from its equal-output state
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param band=15 code=64 trelease=0.2n vstatic=0.30 tstop=30n tmax=8p
* ramped=1 brings the supply and lines up over tramp with the ring held throughout,
* which gives the held state. ramped=0 starts from that state, given by an .ic card.
.param ramped=0 tramp=10n

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* THERMOMETER LINES
.func above(c,k) {c>k ? 1 : 0}
Vleg0 leg0 0 PWL(0 {vdd*above(band,0)*(1-ramped)} {tramp} {vdd*above(band,0)})
Vleg1 leg1 0 PWL(0 {vdd*above(band,1)*(1-ramped)} {tramp} {vdd*above(band,1)})
Vleg2 leg2 0 PWL(0 {vdd*above(band,2)*(1-ramped)} {tramp} {vdd*above(band,2)})
Vleg3 leg3 0 PWL(0 {vdd*above(band,3)*(1-ramped)} {tramp} {vdd*above(band,3)})
Vleg4 leg4 0 PWL(0 {vdd*above(band,4)*(1-ramped)} {tramp} {vdd*above(band,4)})
Vleg5 leg5 0 PWL(0 {vdd*above(band,5)*(1-ramped)} {tramp} {vdd*above(band,5)})
Vleg6 leg6 0 PWL(0 {vdd*above(band,6)*(1-ramped)} {tramp} {vdd*above(band,6)})
Vleg7 leg7 0 PWL(0 {vdd*above(band,7)*(1-ramped)} {tramp} {vdd*above(band,7)})
Vleg8 leg8 0 PWL(0 {vdd*above(band,8)*(1-ramped)} {tramp} {vdd*above(band,8)})
Vleg9 leg9 0 PWL(0 {vdd*above(band,9)*(1-ramped)} {tramp} {vdd*above(band,9)})
Vleg10 leg10 0 PWL(0 {vdd*above(band,10)*(1-ramped)} {tramp} {vdd*above(band,10)})
Vleg11 leg11 0 PWL(0 {vdd*above(band,11)*(1-ramped)} {tramp} {vdd*above(band,11)})
Vleg12 leg12 0 PWL(0 {vdd*above(band,12)*(1-ramped)} {tramp} {vdd*above(band,12)})
Vleg13 leg13 0 PWL(0 {vdd*above(band,13)*(1-ramped)} {tramp} {vdd*above(band,13)})
Vleg14 leg14 0 PWL(0 {vdd*above(band,14)*(1-ramped)} {tramp} {vdd*above(band,14)})
Vseg0 seg0 0 PWL(0 {vdd*above(floor(code/8),0)*(1-ramped)} {tramp} {vdd*above(floor(code/8),0)})
Vseg1 seg1 0 PWL(0 {vdd*above(floor(code/8),1)*(1-ramped)} {tramp} {vdd*above(floor(code/8),1)})
Vseg2 seg2 0 PWL(0 {vdd*above(floor(code/8),2)*(1-ramped)} {tramp} {vdd*above(floor(code/8),2)})
Vseg3 seg3 0 PWL(0 {vdd*above(floor(code/8),3)*(1-ramped)} {tramp} {vdd*above(floor(code/8),3)})
Vseg4 seg4 0 PWL(0 {vdd*above(floor(code/8),4)*(1-ramped)} {tramp} {vdd*above(floor(code/8),4)})
Vseg5 seg5 0 PWL(0 {vdd*above(floor(code/8),5)*(1-ramped)} {tramp} {vdd*above(floor(code/8),5)})
Vseg6 seg6 0 PWL(0 {vdd*above(floor(code/8),6)*(1-ramped)} {tramp} {vdd*above(floor(code/8),6)})
Vseg7 seg7 0 PWL(0 {vdd*above(floor(code/8),7)*(1-ramped)} {tramp} {vdd*above(floor(code/8),7)})
Vseg8 seg8 0 PWL(0 {vdd*above(floor(code/8),8)*(1-ramped)} {tramp} {vdd*above(floor(code/8),8)})
Vseg9 seg9 0 PWL(0 {vdd*above(floor(code/8),9)*(1-ramped)} {tramp} {vdd*above(floor(code/8),9)})
Vseg10 seg10 0 PWL(0 {vdd*above(floor(code/8),10)*(1-ramped)} {tramp} {vdd*above(floor(code/8),10)})
Vseg11 seg11 0 PWL(0 {vdd*above(floor(code/8),11)*(1-ramped)} {tramp} {vdd*above(floor(code/8),11)})
Vseg12 seg12 0 PWL(0 {vdd*above(floor(code/8),12)*(1-ramped)} {tramp} {vdd*above(floor(code/8),12)})
Vseg13 seg13 0 PWL(0 {vdd*above(floor(code/8),13)*(1-ramped)} {tramp} {vdd*above(floor(code/8),13)})
Vseg14 seg14 0 PWL(0 {vdd*above(floor(code/8),14)*(1-ramped)} {tramp} {vdd*above(floor(code/8),14)})
Vbin0 bin0 0 PWL(0 {vdd*bit(code,0)*(1-ramped)} {tramp} {vdd*bit(code,0)})
Vbin1 bin1 0 PWL(0 {vdd*bit(code,1)*(1-ramped)} {tramp} {vdd*bit(code,1)})
Vbin2 bin2 0 PWL(0 {vdd*bit(code,2)*(1-ramped)} {tramp} {vdd*bit(code,2)})
Vfb filter_bypass 0 PWL(0 {vdd*(1-ramped)} {tramp} {vdd})

* SUPPLY
* In the held run every node starts at 0 V and the bias settles while the ring is
* held, so the start is counted from the release alone.
Vsupply vdd 0 PWL(0 {vdd*(1-ramped)} {tramp} {vdd})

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

* HOLD
* Both outputs of each stage are held equal (vstatic in stages 1 and 3, 0 V in
* stages 2 and 4) through transmission gates of kit devices, which open at
* trelease. The gates are wide so a held node stays within tens of millivolts
* against its stage, and every gate is the same, so the release adds no
* imbalance of its own.
Vvddb vddb 0 {vdd}
Vstatic hold_high 0 {vstatic}
Vhold hold 0 PWL(0 {vdd} {trelease-10p} {vdd} {trelease+10p} 0)
Vholdb holdb 0 PWL(0 0 {trelease-10p} 0 {trelease+10p} {vdd})
Nhn1n xring.n1 hold hold_high 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhn1p xring.n1 holdb hold_high vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp1n xring.p1 hold hold_high 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp1p xring.p1 holdb hold_high vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhn2n xring.n2 hold 0 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhn2p xring.n2 holdb 0 vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp2n xring.p2 hold 0 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp2p xring.p2 holdb 0 vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhn3n xring.n3 hold hold_high 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhn3p xring.n3 holdb hold_high vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp3n xring.p3 hold hold_high 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp3p xring.p3 holdb hold_high vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhn4n xring.n4 hold 0 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhn4p xring.n4 holdb 0 vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp4n xring.p4 hold 0 0 nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8
Nhp4p xring.p4 holdb 0 vddb pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=8

* The session saves the vectors of each run. The held run starts with uic, and the
* release from an operating point with every node set by its .ic card (with uic
* the kit's devices kept none of those voltages).
* See the ramp deck for the tolerance and the step.
.options method=trap klu abstol=1e-11 rshunt=1e12
.tran {tmax} {tstop} 0 {tmax}
.end
