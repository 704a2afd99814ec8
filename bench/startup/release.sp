Goovan start-up of the ring on release from its equal-output state
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param band=15 code=64 tramp=1n trelease=2n vstatic=0.30 tstop=32n tmax=4p

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLY
* Every node starts at 0 V, and the control bits ramp with the supply.
* The bias settles while the ring is held, so the start is counted from the
* release alone.
Vsupply vdd 0 PWL(0 0 {tramp} {vdd})
Vband0 band0 0 PWL(0 0 {tramp} {vdd*bit(band,0)})
Vband1 band1 0 PWL(0 0 {tramp} {vdd*bit(band,1)})
Vband2 band2 0 PWL(0 0 {tramp} {vdd*bit(band,2)})
Vband3 band3 0 PWL(0 0 {tramp} {vdd*bit(band,3)})
Vcode0 code0 0 PWL(0 0 {tramp} {vdd*bit(code,0)})
Vcode1 code1 0 PWL(0 0 {tramp} {vdd*bit(code,1)})
Vcode2 code2 0 PWL(0 0 {tramp} {vdd*bit(code,2)})
Vcode3 code3 0 PWL(0 0 {tramp} {vdd*bit(code,3)})
Vcode4 code4 0 PWL(0 0 {tramp} {vdd*bit(code,4)})
Vcode5 code5 0 PWL(0 0 {tramp} {vdd*bit(code,5)})
Vcode6 code6 0 PWL(0 0 {tramp} {vdd*bit(code,6)})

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
Xring band0 band1 band2 band3 vring ckp ckn vband vbp vdd 0 ring
Xidac code0 code1 code2 code3 code4 code5 code6 vring vband vdd 0 idac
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
Nhn1n xring.n1 hold hold_high 0 nmos_lvt nfin=4 l=21n m=8
Nhn1p xring.n1 holdb hold_high vddb pmos_lvt nfin=4 l=21n m=8
Nhp1n xring.p1 hold hold_high 0 nmos_lvt nfin=4 l=21n m=8
Nhp1p xring.p1 holdb hold_high vddb pmos_lvt nfin=4 l=21n m=8
Nhn2n xring.n2 hold 0 0 nmos_lvt nfin=4 l=21n m=8
Nhn2p xring.n2 holdb 0 vddb pmos_lvt nfin=4 l=21n m=8
Nhp2n xring.p2 hold 0 0 nmos_lvt nfin=4 l=21n m=8
Nhp2p xring.p2 holdb 0 vddb pmos_lvt nfin=4 l=21n m=8
Nhn3n xring.n3 hold hold_high 0 nmos_lvt nfin=4 l=21n m=8
Nhn3p xring.n3 holdb hold_high vddb pmos_lvt nfin=4 l=21n m=8
Nhp3n xring.p3 hold hold_high 0 nmos_lvt nfin=4 l=21n m=8
Nhp3p xring.p3 holdb hold_high vddb pmos_lvt nfin=4 l=21n m=8
Nhn4n xring.n4 hold 0 0 nmos_lvt nfin=4 l=21n m=8
Nhn4p xring.n4 holdb 0 vddb pmos_lvt nfin=4 l=21n m=8
Nhp4n xring.p4 hold 0 0 nmos_lvt nfin=4 l=21n m=8
Nhp4p xring.p4 holdb 0 vddb pmos_lvt nfin=4 l=21n m=8

.save v(ckp) v(vbn) v(vdd) v(xring.n1) v(xring.p1)
* At ff the default charge tolerance let the step collapse ("timestep too small" at
* vp, vmid or vbp), and so did 1e-15 C and gear on other seeds. 1e-16 C ran every
* such case we tried through. Steps of 6 ps and more collapsed at the other
* tolerances, and at 1e-16 C they cost more or collapsed too.
.options method=trap klu chgtol=1e-16
.tran {tmax} {tstop} 0 {tmax} uic
.end
