Goovan DAC bench: code steps with every line switching on one edge, into a held vring
* corner.sp holds the corner header, cells.sp the blocks and steps.sp the code lines, each a
* source of 15 ps edges behind 1 kOhm that steps through the code sequence.

* PARAMETERS
* vring, the DAC output and gm's output are held apart at vload, vring's running level at band,
* so that each share of the charge can be read.
.param band=10 vload=0.41 tstop=100n tmax=4.7p
.csparam runstop={tstop} runstep={tmax}

.include corner.sp
.include cells.sp
.include steps.sp

* BAND LINES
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

* BLOCKS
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
* gm's MOS capacitors and draws under 1 pA a node.
.options klu noopiter rshunt=1e12

.control
set noaskquit
tran 1p $&runstop 0 $&runstep
set wr_singlescale
set wr_vecnames
wrdata glitch.txt i(vring) i(vdacout) i(vgmout) v(dump)
quit 0
.endc
.end
