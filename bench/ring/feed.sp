Goovan ring bench: noise of the current feed into a held vring
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* band and code are the 4.8 GHz setting, vhold its running vring and dv the step of the
* kv points. The ring core is left out, and vring is held by a source read through a
* 1 ohm transresistance, so sense carries the feed current in volts.
.param band=8 code=64 vhold=0.4 dv=0.02
.csparam pdv={dv}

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

* SUPPLY AND PROPORTIONAL NODE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vdiff vp vmid 0 ac 1

* FEED
Xbias vdd 0 vbn vbp bias
Xlegs leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring vband vbp vdd 0 ring_legs
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdd 0 idac
Xgm vp vmid vband vring vdd 0 gm

* VBAND UNIT
Nunit dunit vband 0 0 nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n
Vunit dunit 0 0.35

* HELD VRING
Vhold vring 0 {vhold}
Hsense sense 0 Vhold 1

* KLU breaks .noise, so this deck keeps the sparse solver.
.nodeset v(vbp)={vdd-0.31} v(xbias.vbpc)={vdd-0.27} v(vband)=0.45
* A 1 Tohm shunt on every node keeps source stepping from diverging (ss, 0 C). Its noise,
* 0.13 fA/sqrt(Hz) a node, is far below the feed's.
.options gminsteps=0 rshunt=1e12

.control
set noaskquit
set filetype=ascii

* SPECTRUM
* The spectrum runs first, so its plot is noise1. It goes to 2e8 Hz so a point lies
* above 1.5e8 Hz.
noise v(sense) vdiff dec 20 1e5 2e8 1
setplot noise1
write feed.raw

* GAIN POINTS
* Each operating point makes a new plot, so the currents are kept in variables.
alter vdiff dc=$&pdv
op
let held = i(vhold)
set iplus = "$&held"
alter vdiff dc=-$&pdv
op
let held = i(vhold)
set iminus = "$&held"
alter vdiff dc=0
op
let held = i(vhold)
let filter = v(xlegs.vbpf)
echo "FEED $iplus $iminus $&held $&filter"
write feedop.raw
quit 0
.endc
.end
