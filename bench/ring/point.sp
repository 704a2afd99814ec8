Goovan ring bench: one point
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* fest and fhi hold the point's frequency between them. fest also sets the step limit.
.param band=8 code=64 dv=0 fest=3e9 fhi=5e9 vstart=0.35 maxstep=4e-12 snapshot=0
.csparam pband={band} pcode={code} pdv={dv} pfest={fest} pfhi={fhi} pmaxstep={maxstep} psnapshot={snapshot}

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
* Stage 4 starts at mid-swing, so the restorer coupling capacitors start near their
* running charge, and vring starts at its running level (vstart) because from the
* operating point of the stopped ring it settles for over 1 ns. Source stepping alone finds the operating point in about 1 s, where
* the failing gmin steps before it take over 15 s a point.
.ic v(xring.p1)=0 v(xring.n1)=0.3 v(xring.p2)=0 v(xring.n2)=0.3 v(xring.p3)=0 v(xring.n3)=0.3
+ v(xring.p4)=0.15 v(xring.n4)=0.15 v(vring)={vstart}
.nodeset v(vbp)={vdd-0.23} v(vband)=0.4 v(vring)=0.33
.options method=trap gminsteps=0 klu

.control
set noaskquit

* START STATE
* With snapshot=1 the deck stops after its operating point and writes every node to
* start.raw, which the mismatch runs read for their presets.
if psnapshot gt 0
  set filetype=ascii
  tran 1e-13 1e-13
  write start.raw
  quit 0
end

* WINDOW
* Stage 4 crosses zero twice a period, and crossing k falls within 0.05 of a half period
* of k half periods from the start. The window ends 0.1 of a half period after crossing 5
* past tskip, at fest and at any frequency up to fhi at which the first crossing moves
* past tskip.
let tskip = 0.2e-9
* 80 steps a period, at most maxstep. At 4 ps the sweep stopped at band 2 with a time
* step too small at vbp (ff, 0 C), so a point that stops that way is run again at 3 ps.
let tmax = 1/(80*pfest)
if tmax gt pmaxstep
  let tmax = pmaxstep
end
let hlong = 0.5/pfest
let hshort = 0.5/pfhi
let tstop = (floor(tskip/hlong + 0.1) + 5.1)*hlong
let jump = ceil(tskip/hlong + 0.1)
let hjump = tskip/(jump - 0.1)
if hjump ge hshort
  let tjump = (jump + 5.1)*hjump
  if tjump gt tstop
    let tstop = tjump
  end
end
tran $&tmax $&tstop 0 $&tmax
let swing = v(xring.p4) - v(xring.n4)
meas tran ta when swing=0 cross=1 td=$&tskip
meas tran tb when swing=0 cross=3 td=$&tskip
meas tran tc when swing=0 cross=5 td=$&tskip
meas tran vr avg v(vring) from=$&ta to=$&tc
meas tran iring avg i(vddr) from=$&ta to=$&tc
meas tran iaux avg i(vdda) from=$&ta to=$&tc
meas tran iunit avg i(vunit) from=$&ta to=$&tc
let freq = 2/(tc - ta)
let fa = 1/(tb - ta)
let fb = 1/(tc - tb)
let tend = time[length(time) - 1]
echo "POINT point $&pband $&pcode $&pdv $&freq $&fa $&fb $&tend $&tstop $&vr $&iring $&iaux $&iunit"
quit 0
.endc
.end
