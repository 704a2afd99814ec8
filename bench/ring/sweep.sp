Goovan ring bench: every band at DAC codes 0 and 127
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The control section steps band and code through alterparam. A point starts from its
* own operating point on a crossing of stage 4 and takes the frequency over two periods
* that overlap by half, from the first crossing after the start.
* The sweep can resume at band first from the state of the band below, given as the
* band's start values (v0, v0prev, v127, f0, f127, span, flo0, fhi0 as in the control
* section). Band fine runs at 3 ps and with the default current tolerance, from vring
* moved by nudge, because a lost operating point came back at the same start.
.param band=0 code=0 dv=0 vstart=0.31
.param first=0 fine=-1 nudge=0 maxstep=4e-12
.param v0=0 v0prev=0 v127=0 f0=0 f127=0 span=1 flo0=0 fhi0=0
.csparam pfirst={first} pfine={fine} pnudge={nudge} pmaxstep={maxstep}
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
* The ring starts at a falling crossing of stage 4 in the shape of the running ring, scaled
* to vstart, which is vring at that crossing (see the point deck).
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

* SETTINGS
* A point whose two overlapping periods differ by more than drift (a fraction) runs once
* more from the vring it reached, with a window around the frequency it found. fprobe
* is under band 0 at every corner (1.84 GHz at ss, 0 C). The end check allows for tstop,
* which reaches tran with six digits. Values that pass from one point to the next are
* held in variables, because each transient makes a new current plot.
let drift = 0.0015
let finestep = 3e-12
let fprobe = 1.5e9
let maxstep = pmaxstep

* BAND 0 OR RESUME
if pfirst eq 0
  set v0 = 0.31
  set v0prev = 0.31
  set v127 = 0
  set f0 = "$&fprobe"
  set flo0 = "$&fprobe"
  let x = 2*fprobe
  set fhi0 = "$&x"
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
* Code 0 starts from vring extrapolated over the two bands below, and band 1 from 0.4 of
* band 0's DAC step, about the share of the band step in the DAC span. Code 127 adds the
* band below's DAC step in vring to the code-0 level, and band 0 at code 127 adds 12 mV.
* A window's range is the code-0 point times the band below's DAC span, or the band below
* times its own band step, 3 % either way and never under a point known to be slower.
* Band 0 takes its code-127 range from 8 to 30 % over code 0, and band 1 up to 15 % over
* band 0.
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $band lt pfirst
    continue
  end
  set cap = "$&maxstep"
  if $band eq pfine
    set cap = "$&finestep"
  end
  foreach code 0 127
    alterparam band = $band
    alterparam code = $code
    if $code eq 0
      if $band eq 0
        let vstart = $v0
      else
        if $band eq 1
          let vstart = $v0 + 0.4*($v127 - $v0)
        else
          let vstart = 2*$v0 - $v0prev
        end
      end
      let flo = $flo0
      let fhi = $fhi0
    else
      if $band eq 0
        let vstart = $vnext0 + 0.012
        let flo = 1.08*$fnext0
        let fhi = 1.3*$fnext0
      else
        let vstart = $vnext0 + $v127 - $v0
        let flo = 0.97*$span*$fnext0
        let fhi = 1.03*$span*$fnext0
        let fslow = $f127
        if $fnext0 gt fslow
          let fslow = $fnext0
        end
        if flo lt fslow
          let flo = fslow
        end
      end
    end
    if $band eq pfine
      let vstart = vstart + pnudge
    end
    foreach try 1 2
      alterparam vstart = $&vstart
      reset
      if $band eq pfine
        option abstol=1e-12
      end
      let tmax = 1/(50*flo)
      if tmax gt $cap
        let tmax = $cap
      end
      let tskip = 0.05/fhi
      let tstop = 2.1/flo
      tran $&tmax $&tstop 0 $&tmax
      * A lost operating point leaves a plot without a time vector, where the test on its
      * length reads false, and the sweep must stop there too rather than run its
      * remaining bands for nothing.
      let ran = 0
      if length(time) gt 1
        let ran = 1
      end
      if ran lt 1
        echo "STOPPED $band $code"
        quit 1
      end
      let tend = time[length(time) - 1]
      if tend lt tstop*(1 - 1e-4)
        echo "STOPPED $band $code"
        quit 1
      end
      let swing = v(xring.p4) - v(xring.n4)
      meas tran t1 when swing=0 cross=1 td=$&tskip
      meas tran t2 when swing=0 cross=2 td=$&tskip
      meas tran t3 when swing=0 cross=3 td=$&tskip
      meas tran t4 when swing=0 cross=4 td=$&tskip
      meas tran vr avg v(vring) from=$&t1 to=$&t3
      meas tran vx find v(vring) at=$&t4
      meas tran iring avg i(vddr) from=$&t1 to=$&t3
      meas tran iaux avg i(vdda) from=$&t1 to=$&t3
      meas tran iunit avg i(vunit) from=$&t1 to=$&t3
      let fa = 1/(t3 - t1)
      let fb = 1/(t4 - t2)
      let freq = 2/(t3 - t1 + t4 - t2)
      let moved = abs(fb - fa)/freq
      if moved le drift
        break
      end
      if $try eq 1
        let vstart = vx
        let flo = 0.97*freq
        let fhi = 1.03*freq
      end
    end
    echo "POINT sweep $band $code 0 $&freq $&fa $&fb $&tend $&tstop $&vr $&iring $&iaux $&iunit $&vx"
    if $code eq 0
      set vnext0 = "$&vx"
      set fnext0 = "$&freq"
    else
      set v127 = "$&vx"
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
    let fhigh = 1.15*$fnext0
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
