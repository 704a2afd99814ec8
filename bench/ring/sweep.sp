Goovan ring bench: every band at DAC codes 0 and 127
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The control section steps band and code through alterparam. A point starts from its
* own operating point, skips tskip and takes the frequency over two ring periods, from
* the first crossing of stage 4 after tskip.
* The sweep can resume at band first from the state of the band below, given as the
* band's start values (v0, v0prev, v127, f0, f127, span, flo0, fhi0 as in the control
* section). Band fine runs at 3 ps.
.param band=0 code=0 dv=0 vstart=0.3
.param first=0 fine=-1 maxstep=4e-12
.param v0=0 v0prev=0 v127=0 f0=0 f127=0 span=1 flo0=0 fhi0=0
.csparam pfirst={first} pfine={fine} pmaxstep={maxstep}
.csparam pv0={v0} pv0prev={v0prev} pv127={v127} pf0={f0} pf127={f127} pspan={span} pflo0={flo0} pfhi0={fhi0}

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

* WINDOW
* Stage 4 crosses zero twice a period, and crossing k falls within 0.05 of a half period
* of k half periods from the start. A window ends 0.1 of a half period after crossing 5
* past tskip, for the slowest frequency of the point's range and for any frequency in it
* at which the first crossing moves past tskip. The skip is half the point deck's, because
* each point here starts within about 1 mV of its running vring.
let tskip = 0.1e-9
* 80 steps a period, at most maxstep. At 4 ps band 2 stopped at vbp with a time step too
* small (ff, 0 C), so a run that stops that way ends at once and resumes at that band with
* 3 ps (band fine). The end check allows for tstop, which reaches tran with six digits.
* Values that last over several transients are held in variables, because each transient
* makes a new current plot.
let finestep = 3e-12
let fprobe = 1.5e9

* PROBES
* Two short runs at band 0 find the running vring of both codes, averaged over their last
* period. They need not have settled. fprobe is under band 0 at every corner (1.76 GHz at
* ss, 0 C), and code 127 starts 12 mV up, about band 0's DAC step. Band 0 takes its step
* limit from 0.9 of the code-0 probe, which can read up to 2 % fast while vring settles.
* Values that pass from one point to the next are held in variables, because each
* transient makes a new current plot.
let maxstep = pmaxstep
if pfine eq 0
  let maxstep = finestep
end
set vguess = 0.3
if pfirst eq 0
  foreach code 0 127
    alterparam band = 0
    alterparam code = $code
    alterparam vstart = $vguess
    reset
    let tstop = tskip + 1.6/fprobe
    let tlast = tstop - 1/fprobe
    tran $&maxstep $&tstop 0 $&maxstep
    let tend = time[length(time) - 1]
    if tend lt tstop*(1 - 1e-4)
      echo "STOPPED 0 $code"
      quit 1
    end
    let swing = v(xring.p4) - v(xring.n4)
    meas tran ta when swing=0 cross=1 td=$&tskip
    meas tran tb when swing=0 cross=3 td=$&tskip
    meas tran vr avg v(vring) from=$&tlast to=$&tstop
    meas tran iring avg i(vddr) from=$&tlast to=$&tstop
    meas tran iaux avg i(vdda) from=$&tlast to=$&tstop
    meas tran iunit avg i(vunit) from=$&tlast to=$&tstop
    let freq = 1/(tb - ta)
    echo "POINT probe 0 $code 0 $&freq $&freq $&freq $&tend $&tstop $&vr $&iring $&iaux $&iunit"
    let flow = 0.95*freq
    let fhigh = 1.03*freq
    if $code eq 0
      let fnext = 0.9*freq
      set f0 = "$&fnext"
      set v0 = "$&vr"
      set flo0 = "$&flow"
      set fhi0 = "$&fhigh"
    else
      set v127 = "$&vr"
      set flo127 = "$&flow"
      set fhi127 = "$&fhigh"
    end
    let vnext = vr + 0.012
    set vguess = "$&vnext"
  end
  set v0prev = $v0
  set f127 = 0
  set span = 1
else
  let x = pv0
  set v0 = "$&x"
  let x = pv0prev
  set v0prev = "$&x"
  let x = pv127
  set v127 = "$&x"
  let x = pf0
  set f0 = "$&x"
  let x = pf127
  set f127 = "$&x"
  let x = pspan
  set span = "$&x"
  let x = pflo0
  set flo0 = "$&x"
  let x = pfhi0
  set fhi0 = "$&x"
end

* BAND SWEEP
* Code 0 starts from vring extrapolated over the two bands below. Band 1 has only band 0
* below it, so it takes 0.4 of band 0's DAC step in vring, about the share of the band
* step in the DAC span. Code 127 adds the band below's DAC step in vring to the code-0
* level. The step limit comes from the band below at the same code, or from code 0 of the
* band when that is faster, since neither runs faster than the point.
* A window's range is the code-0 point times the band below's DAC span, or the band below
* times its own band step, 3 % either way and never under a point known to be slower. The
* steps shrink with the band, except that band 1 to 2 is the largest, so band 1 takes up
* to 12 % over band 0.
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $band lt pfirst
    continue
  end
  set cap = "$&pmaxstep"
  if $band eq pfine
    set cap = "$&finestep"
  end
  foreach code 0 127
    alterparam band = $band
    alterparam code = $code
    if $code eq 0
      if $band eq 1
        let vstart = $v0 + 0.4*($v127 - $v0)
      else
        let vstart = 2*$v0 - $v0prev
      end
      let fest = $f0
      let flo = $flo0
      let fhi = $fhi0
    else
      let vstart = $vnext0 + $v127 - $v0
      let fest = $f127
      let fcode0 = $fnext0
      if fcode0 gt fest
        let fest = fcode0
      end
      if $band eq 0
        let flo = $flo127
        let fhi = $fhi127
      else
        let flo = 0.97*$span*$fnext0
        let fhi = 1.03*$span*$fnext0
      end
      if flo lt fest
        let flo = fest
      end
    end
    set fest = "$&fest"
    alterparam vstart = $&vstart
    reset
    let tmax = 1/(80*$fest)
    if tmax gt $cap
      let tmax = $cap
    end
    let hlong = 0.5/flo
    let hshort = 0.5/fhi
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
    let tend = time[length(time) - 1]
    if tend lt tstop*(1 - 1e-4)
      echo "STOPPED $band $code"
      quit 1
    end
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
    echo "POINT sweep $band $code 0 $&freq $&fa $&fb $&tend $&tstop $&vr $&iring $&iaux $&iunit"
    if $code eq 0
      set vnext0 = "$&vr"
      set fnext0 = "$&freq"
    else
      set v127 = "$&vr"
      set f127 = "$&freq"
      let span = freq/$fnext0
      set span = "$&span"
    end
  end

  * ranges of the next band
  let step = $fnext0/$f0
  let flow = 0.97*step*$fnext0
  let fhigh = 1.03*step*$fnext0
  if $band eq 0
    let flow = $fnext0
    let fhigh = 1.12*$fnext0
  end
  if flow lt $fnext0
    let flow = $fnext0
  end
  set flo0 = "$&flow"
  set fhi0 = "$&fhigh"
  set v0prev = $v0
  set v0 = $vnext0
  set f0 = $fnext0
end
quit 0
.endc
.end
