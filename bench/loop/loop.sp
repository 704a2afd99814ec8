Goovan loop on transistors at N = 16, started in lock, with a reference phase step
* corner.sp holds the corner header and cells.sp the blocks with goovan_analog.
* goovan_ctrl_cosim.so is the controller's co-simulation library built by make build.

* PARAMETERS
.param band=12 code=64 nsel=3 trim=16 strim=16
.param ctrl={1+2*nsel+16}        $ enable, manual, nsel
.param tfirst=2.5n cycles=10 stepat=1 step=20p
.param tmax=4p edge_chgtol=0
.param tref=3.333333333n
.param tburst=100p tbus={15p+tburst/2}
.param tstop={tfirst+(cycles+0.15)*tref}

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLIES
* The bench drivers run from vddb, which the power figure leaves out.
Vvdd vdd 0 {vdd}
Vvddb vddb 0 {vdd}

.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* REFERENCE
* Ten fast pulses in the first nanosecond take the controller through reset
* and the register writes. The locked reference starts at tfirst, and its
* edges from number 1+stepat on come later by step.
Vburst burst 0 PULSE(0 {vdd} 10p 10p 10p 40p {tburst} 10)
Vlocked locked burst PULSE(0 {vdd} {tfirst-10p} 20p 20p {tref/2-20p} {tref} {1+stepat})
Vstepped ref_src locked PULSE(0 {vdd} {tfirst+(1+stepat)*tref+step-10p} 20p 20p {tref/2-20p} {tref} {cycles-stepat})
Rref ref_src ref_in 100
Xref_buf ref_in ref_clk vddb 0 bench_buf
* Verilator starts every flop at 0, so the derived reset never falls and the
* controller's outputs are set only on the first clock edge. That edge comes
* 15 ps in, just after the reset pulse.
Vrst rst_n 0 PWL(0 {vdd} 2p {vdd} 4p 0 8p 0 10p {vdd})

* REGISTER WRITES
* Each write takes a setup and an access cycle, so BAND, DAC, TRIM and
* SAMP_TRIM are written on the 3rd, 5th, 7th and 9th burst edges and CTRL on
* tfirst. The controller then drops the preset on the edge after tfirst, the
* first released edge, and integrates first on the edge after that. The bus
* changes halfway between burst edges.
.subckt apb_bit out params: w1=0 w2=0 w3=0 w4=0 w5=0
V1 out 0 PWL(0 {vdd*w1} {tbus+2*tburst} {vdd*w1} {tbus+2*tburst+10p} {vdd*w2}
+ {tbus+4*tburst} {vdd*w2} {tbus+4*tburst+10p} {vdd*w3} {tbus+6*tburst} {vdd*w3}
+ {tbus+6*tburst+10p} {vdd*w4} {tbus+8*tburst} {vdd*w4} {tbus+8*tburst+10p} {vdd*w5})
.ends apb_bit

Vpsel psel 0 PWL(0 0 {tbus} 0 {tbus+10p} {vdd} {tfirst+tref/2} {vdd} {tfirst+tref/2+10p} 0)
Vpenable burst_enable 0 PULSE(0 {vdd} {tbus+tburst} 10p 10p {tburst-10p} {2*tburst} 4)
Vpenable_ctrl penable burst_enable PWL(0 0 {tbus+9*tburst} 0 {tbus+9*tburst+10p} {vdd} {tfirst+tref/2} {vdd}
+ {tfirst+tref/2+10p} 0)
Vpwrite pwrite 0 {vdd}
* addresses 6, 7, 8, 9 and 0
Xpa0 paddr0 apb_bit w1=0 w2=1 w3=0 w4=1 w5=0
Xpa1 paddr1 apb_bit w1=1 w2=1 w3=0 w4=0 w5=0
Xpa2 paddr2 apb_bit w1=1 w2=1 w3=0 w4=0 w5=0
Xpa3 paddr3 apb_bit w1=0 w2=0 w3=1 w4=1 w5=0
Xpd0 pwdata0 apb_bit w1={bit(band,0)} w2={bit(code,0)} w3={bit(trim,0)} w4={bit(strim,0)} w5={bit(ctrl,0)}
Xpd1 pwdata1 apb_bit w1={bit(band,1)} w2={bit(code,1)} w3={bit(trim,1)} w4={bit(strim,1)} w5={bit(ctrl,1)}
Xpd2 pwdata2 apb_bit w1={bit(band,2)} w2={bit(code,2)} w3={bit(trim,2)} w4={bit(strim,2)} w5={bit(ctrl,2)}
Xpd3 pwdata3 apb_bit w1={bit(band,3)} w2={bit(code,3)} w3={bit(trim,3)} w4={bit(strim,3)} w5={bit(ctrl,3)}
Xpd4 pwdata4 apb_bit w1=0 w2={bit(code,4)} w3={bit(trim,4)} w4={bit(strim,4)} w5={bit(ctrl,4)}
Xpd5 pwdata5 apb_bit w1=0 w2={bit(code,5)} w3=0 w4=0 w5={bit(ctrl,5)}
Xpd6 pwdata6 apb_bit w1=0 w2={bit(code,6)} w3=0 w4=0 w5=0
Xpd7 pwdata7 apb_bit w1=0 w2=0 w3=0 w4=0 w5=0

* CONTROLLER
* d_cosim maps the first node of a vector to its most significant bit, and
* the controller's outputs come as two vectors, the lines and then the codes. Every
* line and code reaches the IP through 1k with 15 ps edges, and lock is left
* unconnected.
.model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model lg_cosim d_cosim simulation="./goovan_ctrl_cosim.so" delay=10p
alg_in [ref_clk rst_n psel penable pwrite paddr0 paddr1 paddr2 paddr3 pwdata0 pwdata1 pwdata2 pwdata3
+ pwdata4 pwdata5 pwdata6 pwdata7 samp dcc div_clk]
+ [lgd_0 lgd_1 lgd_2 lgd_3 lgd_4 lgd_5 lgd_6 lgd_7 lgd_8 lgd_9 lgd_10 lgd_11 lgd_12 lgd_13 lgd_14
+ lgd_15 lgd_16 lgd_17 lgd_18 lgd_19] lg_adc
alg [lgd_19 lgd_18 lgd_17 lgd_16 lgd_15 lgd_14 lgd_13 lgd_12 lgd_11 lgd_10 lgd_9 lgd_8 lgd_7 lgd_6
+ lgd_5 lgd_4 lgd_3 lgd_2 lgd_1 lgd_0]
+ [lgq_29 lgq_28 lgq_27 lgq_26 lgq_25 lgq_24 lgq_23 lgq_22 lgq_21 lgq_20 lgq_19 lgq_18 lgq_17 lgq_16
+ lgq_15 lgq_14 lgq_13 lgq_12 lgq_11 lgq_10 lgq_9 lgq_8 lgq_7 lgq_6 lgq_5 lgq_4 lgq_3 lgq_2 lgq_1
+ lgq_0 lgq_47 lgq_46 lgq_45 lgq_44 lgq_43 lgq_42 lgq_41 lgq_40 lgq_39 lgq_38 lgq_37 lgq_36 lgq_35
+ lgq_34 lgq_33 lgq_32 lgq_31 lgq_30] lg_cosim
alg_out [lgq_0 lgq_1 lgq_2 lgq_3 lgq_4 lgq_5 lgq_6 lgq_7 lgq_8 lgq_9 lgq_10 lgq_11 lgq_12 lgq_13
+ lgq_14 lgq_15 lgq_16 lgq_17 lgq_18 lgq_19 lgq_20 lgq_21 lgq_22 lgq_23 lgq_24 lgq_25 lgq_26 lgq_27
+ lgq_28 lgq_29 lgq_30 lgq_31 lgq_32 lgq_33 lgq_34 lgq_35 lgq_36 lgq_37 lgq_38 lgq_39 lgq_40 lgq_41
+ lgq_42 lgq_43 lgq_44 lgq_45 lgq_46]
+ [leg0_src leg1_src leg2_src leg3_src leg4_src leg5_src leg6_src leg7_src leg8_src leg9_src
+ leg10_src leg11_src leg12_src leg13_src leg14_src seg0_src seg1_src seg2_src seg3_src seg4_src
+ seg5_src seg6_src seg7_src seg8_src seg9_src seg10_src seg11_src seg12_src seg13_src seg14_src
+ bin0_src bin1_src bin2_src nsel0_src nsel1_src trim0_src trim1_src trim2_src trim3_src trim4_src
+ strim0_src strim1_src strim2_src strim3_src strim4_src preset_src filter_bypass_src] lg_dac
Rleg0 leg0_src leg0 1k
Rleg1 leg1_src leg1 1k
Rleg2 leg2_src leg2 1k
Rleg3 leg3_src leg3 1k
Rleg4 leg4_src leg4 1k
Rleg5 leg5_src leg5 1k
Rleg6 leg6_src leg6 1k
Rleg7 leg7_src leg7 1k
Rleg8 leg8_src leg8 1k
Rleg9 leg9_src leg9 1k
Rleg10 leg10_src leg10 1k
Rleg11 leg11_src leg11 1k
Rleg12 leg12_src leg12 1k
Rleg13 leg13_src leg13 1k
Rleg14 leg14_src leg14 1k
Rseg0 seg0_src seg0 1k
Rseg1 seg1_src seg1 1k
Rseg2 seg2_src seg2 1k
Rseg3 seg3_src seg3 1k
Rseg4 seg4_src seg4 1k
Rseg5 seg5_src seg5 1k
Rseg6 seg6_src seg6 1k
Rseg7 seg7_src seg7 1k
Rseg8 seg8_src seg8 1k
Rseg9 seg9_src seg9 1k
Rseg10 seg10_src seg10 1k
Rseg11 seg11_src seg11 1k
Rseg12 seg12_src seg12 1k
Rseg13 seg13_src seg13 1k
Rseg14 seg14_src seg14 1k
Rbin0 bin0_src bin0 1k
Rbin1 bin1_src bin1 1k
Rbin2 bin2_src bin2 1k
Rnsel0 nsel0_src nsel0 1k
Rnsel1 nsel1_src nsel1 1k
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rstrim0 strim0_src strim0 1k
Rstrim1 strim1_src strim1 1k
Rstrim2 strim2_src strim2 1k
Rstrim3 strim3_src strim3 1k
Rstrim4 strim4_src strim4 1k
Rpreset preset_src preset 1k
Rfilter_bypass filter_bypass_src filter_bypass 1k

* IP
Xip ref_clk leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14 seg0
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ filter_bypass nsel0 nsel1 trim0 trim1 trim2 trim3 trim4 strim0 strim1 strim2 strim3 strim4 preset
+ samp dcc div_clk clk_out clk_outb vdd 0 goovan_analog
Cload_p clk_out 0 100f
Cload_n clk_outb 0 100f

* PRESETS
* The operating point is found with the ring and the slow nodes held at their
* running values, by source stepping, since gmin stepping never converges here.
* A start with uic, as from a supply step, left the bias to start up while the
* filter's bypass was closed, and the bias pulled the ring's filtered bias
* 20 mV low for nanoseconds, which the filter then held for microseconds.
.ic v(xip.xring.p1)=0 v(xip.xring.n1)={vdd/2} v(xip.xring.p2)=0 v(xip.xring.n2)={vdd/2}
+ v(xip.xring.p3)={vdd/2} v(xip.xring.n3)=0 v(xip.xring.p4)={vdd/2} v(xip.xring.n4)=0
+ v(xip.vp)={vdd/2} v(xip.vmid)={vdd/2} v(xip.xgm.gp)={vdd/2}
+ v(xip.xdcc.ap1)={vdd/2} v(xip.xdcc.avgp)={vdd/2} v(xip.xdcc.an1)={vdd/2} v(xip.xdcc.avgn)={vdd/2}
+ v(xip.xcp.dump)={vdd/2}

.save v(ref_clk) v(div_clk) v(xip.up) v(xip.ckp) v(clk_out) v(xip.vp) v(samp) i(vvdd)
* The default charge tolerance takes a third of the time points of 1e-16, but
* the step can collapse on an edge of the detector or the pump with it (seen
* at ff and once at tt). A nonzero edge_chgtol is used from the start to just
* after the first reference edge, and then around every reference edge, while
* the ring runs at the tolerance of the options line in between.
* A 1 Tohm shunt on every node keeps source stepping from diverging (ff, with the
* ring at twice the current).
.options gminsteps=0 rshunt=1e12
.options method=trap klu chgtol=1e-14
.tran 1p {tstop} 0 {tmax}

.csparam edge_chgtol={edge_chgtol}
.csparam tfirst={tfirst}
.csparam tref={tref}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
if edge_chgtol gt 0

  * EDGE WINDOWS
  set base_chgtol = $chgtol
  option chgtol=$&edge_chgtol
  let edge = tfirst
  let phase = 0
  let switch = edge + 450p
  stop when time > $&switch
  run
  while switch lt tstop
    delete all
    if phase eq 0
      option chgtol=$base_chgtol
      let switch = edge + tref/2 - 50p
    end
    if phase eq 1
      option chgtol=$&edge_chgtol
      let switch = edge + tref/2 + 150p
    end
    if phase eq 2
      option chgtol=$base_chgtol
      let switch = edge + tref - 100p
    end
    if phase eq 3
      option chgtol=$&edge_chgtol
      let edge = edge + tref
      let switch = edge + 450p
    end
    let phase = phase + 1
    if phase eq 4
      let phase = 0
    end
    if switch lt tstop
      stop when time > $&switch
    end
    resume
  end
else
  run
end
wrdata loop.dat v(ref_clk) v(div_clk) v(xip.up) v(xip.ckp) v(clk_out) v(xip.vp) v(samp) i(vvdd)
.endc
.end
