Goovan ring bench: charge of a band step into a held vring
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The band steps from lo to lo + 1 at tup and back at tdown, near the 4.8 GHz setting, with
* the DAC at code and vring held at vhold. Every line comes through 1 kohm, as from a
* logic output, and line lo steps with 15 ps edges. Held straight by their sources, the
* lines stopped the transient at its first step (ff, 0 C). The filter node is held at vfilt, where the
* feed deck found it, so the transient needs only the fast part of each step (200 ns). What the step pushes into
* the filter node, and how the ring current moves with it, is read here as well, and the
* bench adds the charge that five filter time constants would bring back into vring.
.param lo=8 code=64 vhold=0.4 vfilt=0.4 tup=2n tdown=202n tstop=402n

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* THERMOMETER LINES
.func above(c,k) {c>k ? 1 : 0}
Vleg0 leg0src 0 {vdd*above(lo,0)}
Rleg0 leg0src leg0 1k
Vleg1 leg1src 0 {vdd*above(lo,1)}
Rleg1 leg1src leg1 1k
Vleg2 leg2src 0 {vdd*above(lo,2)}
Rleg2 leg2src leg2 1k
Vleg3 leg3src 0 {vdd*above(lo,3)}
Rleg3 leg3src leg3 1k
Vleg4 leg4src 0 {vdd*above(lo,4)}
Rleg4 leg4src leg4 1k
Vleg5 leg5src 0 {vdd*above(lo,5)}
Rleg5 leg5src leg5 1k
Vleg6 leg6src 0 {vdd*above(lo,6)}
Rleg6 leg6src leg6 1k
Vleg7 leg7src 0 {vdd*above(lo,7)}
Rleg7 leg7src leg7 1k
Vleg8 leg8src 0 {vdd*above(lo,8)}
Rleg8 leg8src leg8 1k
Vleg9 leg9src 0 {vdd*above(lo,9)}
Rleg9 leg9src leg9 1k
Vleg10 leg10src 0 {vdd*above(lo,10)}
Rleg10 leg10src leg10 1k
Vleg11 leg11src 0 {vdd*above(lo,11)}
Rleg11 leg11src leg11 1k
Vleg12 leg12src 0 {vdd*above(lo,12)}
Rleg12 leg12src leg12 1k
Vleg13 leg13src 0 {vdd*above(lo,13)}
Rleg13 leg13src leg13 1k
Vleg14 leg14src 0 {vdd*above(lo,14)}
Rleg14 leg14src leg14 1k
Vseg0 seg0src 0 {vdd*above(floor(code/8),0)}
Rseg0 seg0src seg0 1k
Vseg1 seg1src 0 {vdd*above(floor(code/8),1)}
Rseg1 seg1src seg1 1k
Vseg2 seg2src 0 {vdd*above(floor(code/8),2)}
Rseg2 seg2src seg2 1k
Vseg3 seg3src 0 {vdd*above(floor(code/8),3)}
Rseg3 seg3src seg3 1k
Vseg4 seg4src 0 {vdd*above(floor(code/8),4)}
Rseg4 seg4src seg4 1k
Vseg5 seg5src 0 {vdd*above(floor(code/8),5)}
Rseg5 seg5src seg5 1k
Vseg6 seg6src 0 {vdd*above(floor(code/8),6)}
Rseg6 seg6src seg6 1k
Vseg7 seg7src 0 {vdd*above(floor(code/8),7)}
Rseg7 seg7src seg7 1k
Vseg8 seg8src 0 {vdd*above(floor(code/8),8)}
Rseg8 seg8src seg8 1k
Vseg9 seg9src 0 {vdd*above(floor(code/8),9)}
Rseg9 seg9src seg9 1k
Vseg10 seg10src 0 {vdd*above(floor(code/8),10)}
Rseg10 seg10src seg10 1k
Vseg11 seg11src 0 {vdd*above(floor(code/8),11)}
Rseg11 seg11src seg11 1k
Vseg12 seg12src 0 {vdd*above(floor(code/8),12)}
Rseg12 seg12src seg12 1k
Vseg13 seg13src 0 {vdd*above(floor(code/8),13)}
Rseg13 seg13src seg13 1k
Vseg14 seg14src 0 {vdd*above(floor(code/8),14)}
Rseg14 seg14src seg14 1k
Vbin0 bin0src 0 {vdd*bit(code,0)}
Rbin0 bin0src bin0 1k
Vbin1 bin1src 0 {vdd*bit(code,1)}
Rbin1 bin1src bin1 1k
Vbin2 bin2src 0 {vdd*bit(code,2)}
Rbin2 bin2src bin2 1k
Vfb filter_bypasssrc 0 0
Rfb filter_bypasssrc filter_bypass 1k

* STEPPED LINE
* The bench takes line lo off its source and resistor above and drives it from here.
Vstep stepsrc 0 PWL(0 0 {tup} 0 {tup+15p} {vdd} {tdown} {vdd} {tdown+15p} 0)
Rstep stepsrc stepline 1k

* SUPPLY AND PROPORTIONAL NODE
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vdiff vp vmid 0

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

* HELD VRING AND FILTER NODE
* The filter node is held through 1 kohm, because a source straight on the filter
* capacitor stopped the transient at its first step (ss, 0 C).
Vhold vring 0 {vhold}
Vfilt filtsrc 0 {vfilt}
Rhold filtsrc xlegs.vbpf 1k

* Gear, because trapezoidal steps rang for tens of nanoseconds after each edge.
.nodeset v(vbp)={vdd-0.31} v(xbias.vbpc)={vdd-0.27} v(vband)=0.45
* A 1 Tohm shunt on every node keeps source stepping from diverging (see the point deck).
.options method=gear gminsteps=0 klu rshunt=1e12

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* FILTER NODE
* Each operating point makes a new plot, so the values are kept in variables.
let tau = @r.xlegs.rf[resistance]*@c.xlegs.cf[capacitance]
let rf = @r.xlegs.rf[resistance]
set tau = "$&tau"
set rf = "$&rf"
let vfree = @vfilt[dc]
set vfree = "$&vfree"
let vset = $vfree + 1e-3
alter vfilt dc = $&vset
op
let held = i(vhold)
set iplus = "$&held"
let vset = $vfree - 1e-3
alter vfilt dc = $&vset
op
let held = i(vhold)
set iminus = "$&held"
alter vfilt dc = $vfree
echo "HOP $tau $rf $vfree $iplus $iminus"

* STEPS
tran 1e-12 402e-9 0 1e-9
let tend = time[length(time) - 1]
echo "HOPEND $&tend"
wrdata hop.txt i(vhold) i(vfilt) v(stepline)
quit 0
.endc
.end
