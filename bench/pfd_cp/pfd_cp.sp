pfd_cp: pump offset, sampler trim and lock point for one mismatch seed
* corner.sp holds the corner header and cells.sp the bias, pfd, cp, pfilt and
* sampler with the seed's mismatch.

* PARAMETERS
.param tref=3.333333n edge=15p
.param tfirst=0.1n quiet=0.3n tmaxlong=2p
.param charge1=100p charge2=150p
.param tsample=0.1n tdivrun=20p tdecide=0.15n tafter=2p
.param tlock=30p shift=30p
.param vlow=-4m vhigh=6m    $ the threshold sits near 2 mV with the pump at 150 uA

* STATE OF ONE RUN
* The control section changes these with alterparam before each reset, and
* changes the sources alone with alter between resets.
.param preset=0 hold=1 vhold={vdd/2} armed=1
.param refhigh=0 tref0={tfirst} divon=1 tdiv={tfirst} strim=16

.include corner.sp
.include cells.sp

.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}
.csparam supply={vdd}
.csparam tref={tref}
.csparam edge={edge}
.csparam tfirst={tfirst}
.csparam charge1={charge1}
.csparam charge2={charge2}
.csparam tsample={tsample}
.csparam tmaxlong={tmaxlong}
.csparam tdivrun={tdivrun}
.csparam tdecide={tdecide}
.csparam tafter={tafter}
.csparam tlock={tlock}
.csparam shift={shift}
.csparam vlow={vlow}
.csparam vhigh={vhigh}

* SUPPLIES
Vdd vdd 0 {vdd}
Vvddb vddb 0 {vdd}

.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* BLOCKS
Xbias vdd 0 vbn vbp bias
Xpfd ref div up upb dn dnb vdd 0 pfd
Xcp up upb vp vband en vdd 0 cp
Xpfilt vp vmid preset vdd 0 pfilt
Xsampler ref vp vmid strim0 strim1 strim2 strim3 strim4 samp vdd 0 sampler

* PUMP ENABLE
* The same inverter as in goovan_analog holds the pump off while preset is high.
Nenn en preset 0 0 nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nenp en preset vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Cen en 0 {0.15f*wscale}

* VBAND FIXTURE
* A PMOS on vbp with its source at vdd feeds two band units as a diode. It has
* none of the source degeneration that the bias diode and the ring's replica
* carry in goovan_analog, so it sets vband above the level that the replica
* gives at the 4.8 GHz band, and the pump here runs above the current that
* goovan_analog gives it. The offset, lock and trim figures are read at this bias.
Nfx1 vband vbp vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=194
Nfx2 vband vband 0 0 nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=2
Cfx vband 0 1p

* CLOCKS
* With refhigh set the reference starts high and its first edge falls at
* tref0, so the sampler decides right after the operating point.
Vref refsrc 0 PULSE({vdd*refhigh} {vdd*(1-refhigh)} {tref0} {edge} {edge} {tref/2-edge} {tref})
Rref refsrc refin 100
Xrefbuf refin ref vddb 0 bench_buf
Vdiv divsrc 0 PULSE(0 {vdd*divon} {tdiv} {edge} {edge} {tref/2-edge} {tref})
Rdiv divsrc divin 100
Xdivbuf divin div vddb 0 bench_buf

* CONTROLS
Vpre presetsrc 0 {vdd*preset}
Rpre presetsrc preset 1k
Vs0 strim0src 0 {vdd*bit(strim,0)}
Vs1 strim1src 0 {vdd*bit(strim,1)}
Vs2 strim2src 0 {vdd*bit(strim,2)}
Vs3 strim3src 0 {vdd*bit(strim,3)}
Vs4 strim4src 0 {vdd*bit(strim,4)}
Rs0 strim0src strim0 1k
Rs1 strim1src strim1 1k
Rs2 strim2src strim2 1k
Rs3 strim3src strim3 1k
Rs4 strim4src strim4 1k

* LOADS
Cgm vp 0 1f
Csamp samp 0 0.5f

* START FIXTURE
* A short current pulse into vp ahead of the first sampling edge moves vp off
* vmid by about dv. It is off unless a run sets it.
Iinj 0 vp PULSE(0 0 0 2p 2p 10p 1)

* HOLD
* In a charge run vp is held at vdd/2, the unloaded vmid, and the pump charge
* is read as the current of Vhold. Otherwise Rhold is open and vp is free.
Vhold hold 0 {vhold}
Rhold hold vp {hold*1m+(1-hold)*1T}

* START
* vp starts at vdd/2. The armed node of the PFD's reference side is set low
* in the trials that begin with the reference high, which is the state after
* a reset, so UP stays low until the next rising edge.
.ic v(vp)={vdd/2} v(xpfd.xr)={vdd*armed}

* Gear integration: trap rings on the capacitor currents of the held node and
* shows a false step of a few tenths of a microampere in the sink. Under
* mismatch the operating point with the reference high failed to converge on
* some seeds, and 1 Gohm from every node to ground lets it converge, which
* is under a nanoampere on any node.
* Newton from the zero start never converges on these models, and after the
* failed attempt gmin stepping took up to 1900 iterations where it otherwise
* takes about 500, so the operating point goes straight to gmin stepping.
.options method=gear rshunt=1e9 noopiter
.save v(up) i(vhold) v(samp) v(vp) v(vmid) v(xsampler.ev)

.control
set wr_singlescale
set wr_vecnames
let half = supply/2
* Vectors made here live in the constant plot and so outlast each run's plot.
let code = 0
let step = 0
let trial = 0
let unit = 0
let level = 0
let quietcode = 0
let runcode = 0
let resetwidth = 0
let lower = 0
let upper = 0
let count = 0
let dv = 0
let amp = 0
let design = 0
let x = 0
let tdelay = 0
let stop = 0
let tread = 0
let tend = 0
let width = tref/2 - edge

* RESET DELAY
* The reference and divider edges arrive together with vp held at vdd/2.
let stop = tfirst + 0.2n
tran 0.5p $&stop 0 1p
wrdata point0.txt v(up) i(vhold)
meas tran wreset trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
let resetwidth = wreset
let tend = time[length(time)-1]
echo reset width $&resetwidth tend $&tend

* PUMP CHARGE
* One period from just before the reference edge. The dump buffer recovers for
* most of the period, so the charge is taken over all of it. A 2 ps step moves
* the charge of a period by under 1 ps of offset.
let stop = tfirst + tref
foreach index 1 2
  let tdelay = tfirst + charge$index
  alter @vdiv[pulse] = [ 0 $&supply $&tdelay $&edge $&edge $&width $&tref ]
  tran 0.5p $&stop 0 $&tmaxlong
  wrdata charge$index v(up) i(vhold)
end

* SAMPLER TRIM, PFD RUNNING OFF FREQUENCY
* vp sits at vmid through the preset switch and the pump is off. The
* reference starts high and falls once at tsample. UP is high from the start,
* as in the middle of a long UP pulse, and a divider edge at tdivrun resets it,
* so the steering switches of the pump toggle just before the sampling edge.
let stop = tsample + tdecide + tafter
let tread = tsample + tdecide
alter vpre dc = $&supply
alter rhold = 1e12
alter @vref[pulse] = [ $&supply 0 $&tsample $&edge $&edge $&width $&tref ]
alter @vdiv[pulse] = [ 0 $&supply $&tdivrun $&edge $&edge $&width $&tref ]
let code = 0
let step = 16
dowhile step >= 1
  let trial = code + step
  foreach k 0 1 2 3 4
    let unit = 2^$k
    let level = supply*(floor(trial/unit) - 2*floor(trial/(2*unit)))
    alter vs$k dc = $&level
  end
  tran 0.5p $&stop 0 1p
  meas tran q find v(samp) at=$&tread
  let tend = time[length(time)-1]
  echo trim running $&trial q $&q tend $&tend
  if q < half
    let code = trial
  end
  let step = floor(step/2)
end
let runcode = code

* SAMPLER TRIM, PFD QUIET
* The armed node of the reference side starts low, which is the state after a
* reset while the reference is high, and the divider stays low, so UP and DN
* stay low.
alterparam armed = 0
alterparam preset = 1
alterparam hold = 0
alterparam refhigh = 1
alterparam tref0 = $&tsample
alterparam divon = 0
reset
let code = 0
let step = 16
dowhile step >= 1
  let trial = code + step
  foreach k 0 1 2 3 4
    let unit = 2^$k
    let level = supply*(floor(trial/unit) - 2*floor(trial/(2*unit)))
    alter vs$k dc = $&level
  end
  tran 0.5p $&stop 0 1p
  meas tran q find v(samp) at=$&tread
  let tend = time[length(time)-1]
  echo trim quiet $&trial q $&q tend $&tend
  if q < half
    let code = trial
  end
  let step = floor(step/2)
end
let quietcode = code

* THRESHOLD AFTER TRIM
* The pump runs idle and vp is free, as in the lock runs, so the kickback of
* the latch lands on the same node. The start fixture moves vp by dv, dv is
* bisected, and the threshold is read as vp less vmid when the tail of the
* latch turns on.
foreach k 0 1 2 3 4
  let unit = 2^$k
  let level = supply*(floor(runcode/unit) - 2*floor(runcode/(2*unit)))
  alter vs$k dc = $&level
end
alter vpre dc = 0
alter @vref[pulse] = [ $&supply 0 $&tlock $&edge $&edge $&width $&tref ]
let stop = tlock + tdecide + tafter
let tread = tlock + tdecide
let lower = vlow
let upper = vhigh
let count = 0
dowhile count < 7
  let dv = (lower + upper)/2
  let amp = dv*0.8p/12p
  alter @iinj[pulse] = [ 0 $&amp 0 2p 2p 10p 1 ]
  tran 0.5p $&stop 0 1p
  meas tran ts1 when v(xsampler.ev)=$&half rise=1
  let dvp = v(vp) - v(vmid)
  meas tran d1 find dvp at=$&ts1
  meas tran q find v(samp) at=$&tread
  let tend = time[length(time)-1]
  echo threshold $&dv first $&d1 q $&q tend $&tend
  if q < half
    let lower = dv
  else
    let upper = dv
  end
  let count = count + 1
end

* LOCK POINT
* vp starts at the threshold just before the first sampling edge, and the
* second sampling edge one period later sees vp moved towards its steady value
* at this offset, on the same side of the threshold as that value.
let dv = (lower + upper)/2
let amp = dv*0.8p/12p
alter @iinj[pulse] = [ 0 $&amp 0 2p 2p 10p 1 ]
let design = tref/20 - resetwidth
let stop = tlock + tref + tdecide + tafter
let tread = tlock + tref + tdecide
foreach sign -1 1
  let x = design + $sign*shift
  let tdelay = tlock + tref/2 + x
  alter @vdiv[pulse] = [ 0 $&supply $&tdelay $&edge $&edge $&width $&tref ]
  tran 0.5p $&stop 0 $&tmaxlong
  meas tran ts1 when v(xsampler.ev)=$&half rise=1
  meas tran ts2 when v(xsampler.ev)=$&half rise=2
  let dvp = v(vp) - v(vmid)
  meas tran d1 find dvp at=$&ts1
  meas tran d2 find dvp at=$&ts2
  meas tran q find v(samp) at=$&tread
  let tend = time[length(time)-1]
  echo lock $&x first $&d1 second $&d2 q $&q tend $&tend
end
.endc
.end
