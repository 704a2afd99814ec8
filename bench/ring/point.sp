Goovan ring bench: one point
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* fest and fhi hold the point's frequency between them. fest also sets the step limit.
* With safe=1 the currents converge to the default tolerance.
.param band=8 code=64 dv=0 fest=3e9 fhi=5e9 vstart=0.38 maxstep=4e-12 snapshot=0 safe=0
.csparam pband={band} pcode={code} pdv={dv} pfest={fest} pfhi={fhi} pmaxstep={maxstep} psnapshot={snapshot}
.csparam psafe={safe}
.csparam pcklow={0.2*vdd} pckhigh={0.8*vdd}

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
Vddr vddr 0 {vdd}
Vdda vdda 0 {vdd}

* PROPORTIONAL NODE AT BALANCE
* vmid is held by a source, because with a resistor divider here some transients stopped
* with a time step too small at vmid.
Vmid vmid 0 {vdd/2}
Vdiff vp vmid {dv}

* OSCILLATOR CORE
Xbias vdd 0 vbn vbp bias
Xring leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring ckp ckn vband vbp vddr 0 ring
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdda 0 idac
Xgm vp vmid vband vring vdda 0 gm

* NEXT STAGES
Xdiv ckp divq divqb vdd 0 div2
Xout ckp ckn 0 0 0 0 0 clk_out clk_outb vdd 0 outbuf
Cout1 clk_out 0 100f
Cout2 clk_outb 0 100f

* VBAND UNIT
Nunit dunit vband 0 0 nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n
Vunit dunit 0 0.35

* RING START
* The ring starts at a falling crossing of stage 4 in the shape of the running ring, scaled
* to vstart, which is vring at that crossing. From the old pattern (stages at 0 and 0.3 V)
* the first two periods ran up to 1.7 % long and the points did not settle. Source stepping
* alone finds the operating point in about 1 s, where the failing gmin steps before it take
* over 15 s a point.
.ic v(xring.p1)=0 v(xring.n1)={1.03*vstart} v(xring.p2)=0 v(xring.n2)={vstart} v(xring.p3)=0
+ v(xring.n3)={0.98*vstart} v(xring.p4)={0.46*vstart} v(xring.n4)={0.46*vstart} v(vring)={vstart}
.nodeset v(vbp)={vdd-0.31} v(xbias.vbpc)={vdd-0.27} v(vband)=0.45
* Currents converge to 10 pA, which cut the Newton iterations by a quarter at ss, 0 C and
* by a sixth at ff, 0 C. At 0.1 nA the sweep lost four operating points at ff, 0 C. A
* 1 Tohm shunt on every node keeps source stepping from diverging, which it did for one
* start in seven at ff, 0 C with the dump holder's amplifier; no frequency moved by more
* than 0.002 %.
.options method=trap gminsteps=0 klu abstol=1e-11 rshunt=1e12

.control
set noaskquit

* START STATE
* With snapshot=1 the deck stops after its operating point and writes every node to
* start.raw, which the mismatch runs read for their presets.
if psnapshot gt 0
  if psafe gt 0
    option abstol=1e-12
  end
  set filetype=ascii
  tran 1e-13 1e-13
  write start.raw
  quit 0
end

* WINDOW
* The ring starts on a crossing of stage 4, so crossing k falls near k half periods. The
* window ends a tenth of a period after crossing 4 at fest, and the first tenth of a half
* period at fhi is skipped, so the start's own crossing is never counted. Two periods
* that overlap by half are measured, and a point whose two differ by more than drift (a
* fraction) runs once more from the vring it reached, with a window around its frequency.
let drift = 0.0015
let flo = pfest
let fhi = pfhi
foreach try 1 2
  if psafe gt 0
    option abstol=1e-12
  end
  * 50 steps a period, at most maxstep. A point that stops with a time step too small runs
  * again at 3 ps.
  let tmax = 1/(50*flo)
  if tmax gt pmaxstep
    let tmax = pmaxstep
  end
  let tskip = 0.05/fhi
  let tstop = 2.1/flo
  tran $&tmax $&tstop 0 $&tmax
  let swing = v(xring.p4) - v(xring.n4)
  meas tran t1 when swing=0 cross=1 td=$&tskip
  meas tran t2 when swing=0 cross=2 td=$&tskip
  meas tran t3 when swing=0 cross=3 td=$&tskip
  meas tran t4 when swing=0 cross=4 td=$&tskip
  let fa = 1/(t3 - t1)
  let fb = 1/(t4 - t2)
  let freq = 2/(t3 - t1 + t4 - t2)
  let moved = abs(fb - fa)/freq
  if moved le drift
    break
  end
  if $try eq 1
    meas tran vnext find v(vring) at=$&t4
    let flo = 0.97*freq
    let fhi = 1.03*freq
    alterparam vstart = $&vnext
    reset
  end
end
meas tran vr avg v(vring) from=$&t1 to=$&t3
meas tran vx find v(vring) at=$&t4
meas tran iring avg i(vddr) from=$&t1 to=$&t3
meas tran iaux avg i(vdda) from=$&t1 to=$&t3
meas tran iunit avg i(vunit) from=$&t1 to=$&t3
let tend = time[length(time) - 1]
echo "POINT point $&pband $&pcode $&pdv $&freq $&fa $&fb $&tend $&tstop $&vr $&iring $&iaux $&iunit $&vx"

* RESTORER DRIVE
* ckp's 20 to 80 % edges into div2 and outbuf, the first of each after crossing 1.
meas tran ckrise trig v(ckp) val=$&pcklow rise=1 td=$&t1 targ v(ckp) val=$&pckhigh rise=1 td=$&t1
meas tran ckfall trig v(ckp) val=$&pckhigh fall=1 td=$&t1 targ v(ckp) val=$&pcklow fall=1 td=$&t1
echo "CLOCK point $&ckrise $&ckfall"
quit 0
.endc
.end
