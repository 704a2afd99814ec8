Goovan DAC bench: the cells and segments at one band, and the transconductor at balance
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The DAC and gm outputs are held at vload, near vring's running level at band.
.param band=10 vload=0.41
.csparam linehigh={vdd}

.include corner.sp
.include cells.sp

* BAND LINES
* Every line reaches the IP through 1 kOhm, the strength of a logic output.
.func above(c,k) {c>k ? 1 : 0}
Vleg0 leg0_in 0 {vdd*above(band,0)}
Rleg0 leg0_in leg0 1k
Vleg1 leg1_in 0 {vdd*above(band,1)}
Rleg1 leg1_in leg1 1k
Vleg2 leg2_in 0 {vdd*above(band,2)}
Rleg2 leg2_in leg2 1k
Vleg3 leg3_in 0 {vdd*above(band,3)}
Rleg3 leg3_in leg3 1k
Vleg4 leg4_in 0 {vdd*above(band,4)}
Rleg4 leg4_in leg4 1k
Vleg5 leg5_in 0 {vdd*above(band,5)}
Rleg5 leg5_in leg5 1k
Vleg6 leg6_in 0 {vdd*above(band,6)}
Rleg6 leg6_in leg6 1k
Vleg7 leg7_in 0 {vdd*above(band,7)}
Rleg7 leg7_in leg7 1k
Vleg8 leg8_in 0 {vdd*above(band,8)}
Rleg8 leg8_in leg8 1k
Vleg9 leg9_in 0 {vdd*above(band,9)}
Rleg9 leg9_in leg9 1k
Vleg10 leg10_in 0 {vdd*above(band,10)}
Rleg10 leg10_in leg10 1k
Vleg11 leg11_in 0 {vdd*above(band,11)}
Rleg11 leg11_in leg11 1k
Vleg12 leg12_in 0 {vdd*above(band,12)}
Rleg12 leg12_in leg12 1k
Vleg13 leg13_in 0 {vdd*above(band,13)}
Rleg13 leg13_in leg13 1k
Vleg14 leg14_in 0 {vdd*above(band,14)}
Rleg14 leg14_in leg14 1k
Vfb filter_bypass 0 0

* CODE LINES
* The control section sets them for each code read.
Vseg0 seg0_in 0 0
Rseg0 seg0_in seg0 1k
Vseg1 seg1_in 0 0
Rseg1 seg1_in seg1 1k
Vseg2 seg2_in 0 0
Rseg2 seg2_in seg2 1k
Vseg3 seg3_in 0 0
Rseg3 seg3_in seg3 1k
Vseg4 seg4_in 0 0
Rseg4 seg4_in seg4 1k
Vseg5 seg5_in 0 0
Rseg5 seg5_in seg5 1k
Vseg6 seg6_in 0 0
Rseg6 seg6_in seg6 1k
Vseg7 seg7_in 0 0
Rseg7 seg7_in seg7 1k
Vseg8 seg8_in 0 0
Rseg8 seg8_in seg8 1k
Vseg9 seg9_in 0 0
Rseg9 seg9_in seg9 1k
Vseg10 seg10_in 0 0
Rseg10 seg10_in seg10 1k
Vseg11 seg11_in 0 0
Rseg11 seg11_in seg11 1k
Vseg12 seg12_in 0 0
Rseg12 seg12_in seg12 1k
Vseg13 seg13_in 0 0
Rseg13 seg13_in seg13 1k
Vseg14 seg14_in 0 0
Rseg14 seg14_in seg14 1k
Vbin0 bin0_in 0 0
Rbin0 bin0_in bin0 1k
Vbin1 bin1_in 0 0
Rbin1 bin1_in bin1 1k
Vbin2 bin2_in 0 0
Rbin2 bin2_in bin2 1k

* SUPPLIES
Vdd vdd 0 {vdd}

* PROPORTIONAL NODE AT BALANCE
* The loop filter holds vp on vmid through Rp, with its preset switch open and no pump
* current. gm's inputs need its impedance, because with both held by ideal sources the
* gate charge of gm's input pair landed on a source branch and the glitch run took about
* 40 Newton iterations a time point.
Vpreset preset_in 0 0
Rpreset preset_in preset 1k
Xpfilt vp vmid preset vdd 0 pfilt

* VBAND UNIT
* One replica unit outside the mismatch draw gives the current that the LSB is scaled from.
Nunit dunit vband 0 0 nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n
Vunit dunit 0 {vload}

* BLOCKS
* The legs stand without the ring core, because vring is held.
Xbias vdd 0 vbn vbp bias
Xlegs leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring vband vbp vdd 0 ring_legs
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vdacout vband vdd 0 idac
Xgm vp vmid vband vgmout vdd 0 gm

* HELD OUTPUTS
Vring vring 0 {vload}
Vdacout vdacout 0 {vload}
Vgmout vgmout 0 {vload}

.nodeset v(vbp)={vdd-0.23} v(vband)=0.4
* A 1 TOhm shunt on every node keeps the matrix regular at the floating inner nodes of
* gm's MOS capacitors and draws under 1 pA a node. The script reads a code whose point
* still fails here again with the sparse solver.
.options klu noopiter rshunt=1e12

.control
set noaskquit

* DC POINTS
* Codes 0, 1, 2, 4 and every multiple of 8 give each cell and segment. Codes 7, 63 and 127
* are read whole as a check of the sum. Newton does not follow a full line swing from one point
* to the next, so each point is found afresh by gmin stepping.
foreach code 0 1 2 4 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 7 63 127
  let segments = floor($code/8)
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let level = linehigh*(segments gt $k)
    alter vseg$k dc = $&level
  end
  let level = linehigh*($code - 2*floor($code/2))
  alter vbin0 dc = $&level
  let level = linehigh*(floor($code/2) - 2*floor($code/4))
  alter vbin1 dc = $&level
  let level = linehigh*(floor($code/4) - 2*floor($code/8))
  alter vbin2 dc = $&level
  op
  let offset = v(dump) - v(vring)
  echo "CODE $code $&i(vdacout) $&i(vgmout) $&v(vbp) $&v(vband) $&offset $&i(vunit)"
  destroy all
end
quit 0
.endc
.end
