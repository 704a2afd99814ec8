Goovan model: band map, every band at DAC codes 0, 64 and 127 in one session
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* Each point starts from the .ic state with vring at vstart, skips tskip and runs for
* periods+0.6 periods at the slowest frequency it can have. Bands lowband to highband
* are run, all of them or one in every, at codes 0, 64 and 127, or at code 64 alone
* with allcodes=0.
.param band=0 code=0 vstart=0.3
.param lowband=0 highband=15 every=1 allcodes=1
.param tskip=0.15n tfirst=0.6n vfirst=0.3 vstep=5m fprobe=1.5g periods=1 steps=50 maxstep=4p fine=3p
.csparam plow={lowband} phigh={highband} pevery={every} pall={allcodes}
.csparam ptskip={tskip} ptfirst={tfirst} pvfirst={vfirst} pvstep={vstep} pfprobe={fprobe}
.csparam pperiods={periods} psteps={steps} pmaxstep={maxstep} pfine={fine}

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

* SUPPLY AND CODES
Vdd vdd 0 {vdd}

* PROPORTIONAL INPUT AT BALANCE
Rtop vdd vmid {20k*rscale}
Rbot vmid 0 {20k*rscale}
Cmid vmid 0 {2p*cscale}
Vdv vp vmid 0

* OSCILLATOR
Xbias vdd 0 vbn vbp bias
Xring leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring ckp ckn vband vbp vdd 0 ring
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdd 0 idac
Xgm vp vmid vband vring vdd 0 gm

* NEXT STAGES
Xdiv2 ckp d2 d2b vdd 0 div2
Xout ckp ckn 0 0 0 0 vdd co cob vdd 0 outbuf
Cco co 0 100f
Ccob cob 0 100f

* RING START
.ic v(xring.p1)=0 v(xring.n1)=0.3 v(xring.p2)=0 v(xring.n2)=0.3
+ v(xring.p3)=0 v(xring.n3)=0.3 v(xring.p4)=0.15 v(xring.n4)=0.15 v(vring)={vstart}
.options method=trap gminsteps=0 klu

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(xring.p4) v(xring.n4) v(vring) v(vband)

* NOMINAL POINTS
* Given 48 values of vring (bands 0 to 15 at codes 0, 64 and 127 in turn), a point
* starts from its own value moved by the shift that the point run before it showed.
* Given 48 step limits as well, each point runs at its own, so that the small error
* of the step cancels between two temperatures.
compose vnominal values 0
compose tnominal values 0
let vshift = 0

* START VALUES
* vring starts at the same code extrapolated over the two bands run below, or vstep a
* band over the one band below. The first point runs twice, from vfirst and then from
* the mean vring of that run, and skips tfirst. The codes above it in its band start
* 6 mV up for each 64 codes. The slowest frequency of a point is the band below at the
* same code, or the code below in the same band. At 8 ps the step limit stopped band 0
* with a time step too small at vbp (tt), and at 4 ps band 6 (ff), so a point that
* stops runs again at the fine step.
set first = 1
set vlast = 0
set flast = 0
set n0 = 0
set v0 = 0
set w0 = 0
set b0 = 0
set c0 = 0
set f0 = 0
set n64 = 0
set v64 = 0
set w64 = 0
set b64 = 0
set c64 = 0
set f64 = 0
set n127 = 0
set v127 = 0
set w127 = 0
set b127 = 0
set c127 = 0
set f127 = 0

* A continue in the inner loop ends the inner loop, so the codes come as a list.
set codes = ( 0 64 127 )
if pall eq 0
  set codes = ( 64 )
end

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $band - plow - pevery*floor(($band - plow)/pevery)
  let skipband = ($band lt plow) or ($band gt phigh) or ((rest ne 0) and ($band ne phigh))
  if skipband
    continue
  end
  set inband = 0
  foreach code $codes
    let tskip = ptskip
    if $first eq 1
      let vstart = pvfirst
      let flow = pfprobe
      let tskip = ptfirst
    end
    if $first eq 0
      if $code eq 0
        set known = $n0
      end
      if $code eq 64
        set known = $n64
      end
      if $code eq 127
        set known = $n127
      end
      if $code eq 0
        let vnear = $v0
        let vfar = $w0
        let bnear = $b0
        let bfar = $c0
        let flow = $f0
      end
      if $code eq 64
        let vnear = $v64
        let vfar = $w64
        let bnear = $b64
        let bfar = $c64
        let flow = $f64
      end
      if $code eq 127
        let vnear = $v127
        let vfar = $w127
        let bnear = $b127
        let bfar = $c127
        let flow = $f127
      end
      if $known eq 0
        let vstart = $vlast + 0.006
        let flow = $flast
      end
      if $known eq 1
        let vstart = vnear + pvstep*($band - bnear)
      end
      if $known gt 1
        let vstart = vnear + (vnear - vfar)*($band - bnear)/(bnear - bfar)
      end
      if $inband eq 1
        if $flast gt flow
          let flow = $flast
        end
      end
    end
    let index = 3*$band + floor($code/63)
    if length(vnominal) eq 48
      let vstart = vnominal[index] + vshift
    end
    let tmax = 1/(psteps*1.15*flow)
    if tmax gt pmaxstep
      let tmax = pmaxstep
    end
    if length(tnominal) eq 48
      let tmax = tnominal[index]
    end
    let tstop = tskip + (pperiods + 0.6)/flow
    let passes = 1
    if $first eq 1
      let passes = 2
    end
    let pass = 0
    while pass lt passes
      alterparam band = $band
      alterparam code = $code
      alterparam vstart = $&vstart
      reset
      tran $&tmax $&tstop 0 $&tmax
      let tend = time[length(time) - 1]
      if tend lt tstop*(1 - 1e-4)
        if tmax gt pfine*1.0001
          echo "FINER $band $code"
          let tmax = pfine
        else
          echo "STOPPED $band $code"
          quit 1
        end
      else
        meas tran vr avg v(vring) from=$&tskip to=$&tstop
        let vstart = vr
        let pass = pass + 1
      end
    end
    wrdata map_b{$band}_c{$code}.dat v(xring.p4) v(xring.n4) v(vring) v(vband)
    let swing = v(xring.p4) - v(xring.n4)
    let ncross = 2*pperiods + 1
    meas tran ta when swing=0 cross=1 td=$&tskip
    meas tran tb when swing=0 cross=$&ncross td=$&tskip
    let freq = pperiods/(tb - ta)
    echo "POINT $band $code $&tskip $&tstop $&tend $&freq $&vr $&tmax"
    if length(vnominal) eq 48
      let vshift = vr - vnominal[index]
    end
    set first = 0
    set inband = 1
    set vlast = "$&vr"
    set flast = "$&freq"
    if $code eq 0
      set w0 = $v0
      set c0 = $b0
      set v0 = "$&vr"
      set b0 = $band
      set f0 = "$&freq"
      let count = $n0 + 1
      set n0 = "$&count"
    end
    if $code eq 64
      set w64 = $v64
      set c64 = $b64
      set v64 = "$&vr"
      set b64 = $band
      set f64 = "$&freq"
      let count = $n64 + 1
      set n64 = "$&count"
    end
    if $code eq 127
      set w127 = $v127
      set c127 = $b127
      set v127 = "$&vr"
      set b127 = $band
      set f127 = "$&freq"
      let count = $n127 + 1
      set n127 = "$&count"
    end
  end
end
quit 0
.endc
.end
