Goovan ring bench: every band at DAC codes 0 and 127
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The control section steps band and code through alterparam. A point starts from its
* own operating point, skips tskip and takes the frequency over two ring periods.
.param band=0 code=0 dv=0 vstart=0.3

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vdda vdda 0 {vdd}

* CONTROL BITS
Vband0 band0 0 {vdd*bit(band,0)}
Vband1 band1 0 {vdd*bit(band,1)}
Vband2 band2 0 {vdd*bit(band,2)}
Vband3 band3 0 {vdd*bit(band,3)}
Vcode0 code0 0 {vdd*bit(code,0)}
Vcode1 code1 0 {vdd*bit(code,1)}
Vcode2 code2 0 {vdd*bit(code,2)}
Vcode3 code3 0 {vdd*bit(code,3)}
Vcode4 code4 0 {vdd*bit(code,4)}
Vcode5 code5 0 {vdd*bit(code,5)}
Vcode6 code6 0 {vdd*bit(code,6)}

* PROPORTIONAL NODE AT BALANCE
* vmid is held by a source, because with a resistor divider here some transients stopped
* with a time step too small at vmid.
Vmid vmid 0 {vdd/2}
Vdiff vp vmid {dv}

* OSCILLATOR CORE
Xbias vdd 0 vbn vbp bias
Xring band0 band1 band2 band3 vring ckp ckn vband vbp vddr 0 ring
Xidac code0 code1 code2 code3 code4 code5 code6 vring vband vdda 0 idac
Xgm vp vmid vband vring vdda 0 gm

* NEXT STAGES
Xdiv ckp divq divqb vdd 0 div2
Xout ckp ckn 0 0 0 0 0 clk_out clk_outb vdd 0 outbuf
Cout1 clk_out 0 100f
Cout2 clk_outb 0 100f

* VBAND UNIT
Nunit dunit vband 0 0 nmos_lvt nfin=2 l=42n
Vunit dunit 0 0.35

* RING START
* Stage 4 starts at mid-swing, so the restorer coupling capacitors start near their
* running charge, and vring starts at its running level (vstart) because from the
* operating point of the stopped ring it settles for over 1 ns. Source stepping alone finds the operating point in about 1 s, where
* the failing gmin steps before it take over 15 s a point.
.ic v(xring.p1)=0 v(xring.n1)=0.3 v(xring.p2)=0 v(xring.n2)=0.3 v(xring.p3)=0 v(xring.n3)=0.3
+ v(xring.p4)=0.15 v(xring.n4)=0.15 v(vring)={vstart}
.nodeset v(vbp)={vdd-0.23} v(vband)=0.4 v(vring)=0.33
.options method=trap gminsteps=0

.control
set noaskquit
let tskip = 0.2e-9
let periods = 3.3
let maxstep = 3e-12

* BAND SWEEP
* Each band takes its window from the band below at code 0, which runs slower, and its
* vring start from the band below at the same code.
* The first pass over band 0 only finds the running vring of both codes.
set fest = 1.8e9
set dv = 0
set tag = first
set v0 = 0.3
set v127 = 0.32
foreach band 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach code 0 127
  alterparam band = $band
  alterparam code = $code
  if $code eq 0
    alterparam vstart = $v0
  else
    alterparam vstart = $v127
  end
  reset
  let tmax = 1/(80*$fest)
  if tmax gt maxstep
    let tmax = maxstep
  end
  let tstop = tskip + periods/$fest
  tran $&tmax $&tstop 0 $&tmax
  let swing = v(xring.p4) - v(xring.n4)
  meas tran ta when swing=0 rise=1 td=$&tskip
  meas tran tb when swing=0 rise=2 td=$&tskip
  meas tran tc when swing=0 rise=3 td=$&tskip
  meas tran vr avg v(vring) from=$&tskip to=$&tstop
  meas tran iring avg i(vddr) from=$&tskip to=$&tstop
  meas tran iaux avg i(vdda) from=$&tskip to=$&tstop
  meas tran iunit avg i(vunit) from=$&tskip to=$&tstop
  let freq = 2/(tc - ta)
  let fa = 1/(tb - ta)
  let fb = 1/(tc - tb)
  let tend = time[length(time) - 1]
  echo "POINT $tag $band $code $dv $&freq $&fa $&fb $&tend $&tstop $&vr $&iring $&iaux $&iunit"
    if $code eq 0
      set fnext = "$&freq"
      set v0 = "$&vr"
    else
      set v127 = "$&vr"
    end
  end
  set fest = $fnext
  set tag = sweep
end
quit 0
.endc
.end
