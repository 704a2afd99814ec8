Goovan loop on transistors at N = 16, started in lock, with a reference phase step
* corner.sp holds the corner header and cells.sp the blocks with goovan_analog.
* goovan_integ_cosim.so is the co-simulation library built by make build.

* PARAMETERS
.param band=12 code=64 nsel=3 trim=16 strim=16
.param tfirst=2.5n held=1 cycles=10 stepat=1 step=20p
.param tmax=4p edge_chgtol=0
.param tref=3.333333333n
.param trelease={tfirst+(held-0.5)*tref}
.param tstop={tfirst+(held+cycles-0.85)*tref}

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLIES
* The bench drivers run from vddb, which the power figure leaves out.
Vvdd vdd 0 {vdd}
Vvddb vddb 0 {vdd}

.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* REFERENCE
* Four short pulses take the logic through reset within the first nanosecond.
* The reference then runs in step with the divider while the loop is held, and
* its edges from number held+stepat on come later by step.
Vburst burst 0 PULSE(0 {vdd} 90p 20p 20p 60p 200p 4)
Vlocked locked burst PULSE(0 {vdd} {tfirst-10p} 20p 20p {tref/2-20p} {tref} {held+stepat})
Vstepped ref_src locked PULSE(0 {vdd} {tfirst+(held+stepat)*tref+step-10p} 20p 20p {tref/2-20p} {tref} {cycles-stepat})
Rref ref_src ref_in 100
Xref_buf ref_in ref_clk vddb 0 bench_buf

* RESET AND PRESET
Vrst rst_n 0 PWL(0 {vdd} 5p {vdd} 10p 0 40p 0 50p {vdd})
Vpre preset_src 0 PWL(0 {vdd} {trelease} {vdd} {trelease+20p} 0)
Rpre preset_src preset 1k

* CONTROL BITS
Vb0 band0_src 0 {vdd*bit(band,0)}
Vb1 band1_src 0 {vdd*bit(band,1)}
Vb2 band2_src 0 {vdd*bit(band,2)}
Vb3 band3_src 0 {vdd*bit(band,3)}
Rb0 band0_src band0 1k
Rb1 band1_src band1 1k
Rb2 band2_src band2 1k
Rb3 band3_src band3 1k
Vn0 nsel0_src 0 {vdd*bit(nsel,0)}
Vn1 nsel1_src 0 {vdd*bit(nsel,1)}
Rn0 nsel0_src nsel0 1k
Rn1 nsel1_src nsel1 1k
Vt0 trim0_src 0 {vdd*bit(trim,0)}
Vt1 trim1_src 0 {vdd*bit(trim,1)}
Vt2 trim2_src 0 {vdd*bit(trim,2)}
Vt3 trim3_src 0 {vdd*bit(trim,3)}
Vt4 trim4_src 0 {vdd*bit(trim,4)}
Rt0 trim0_src trim0 1k
Rt1 trim1_src trim1 1k
Rt2 trim2_src trim2 1k
Rt3 trim3_src trim3 1k
Rt4 trim4_src trim4 1k
Vs0 strim0_src 0 {vdd*bit(strim,0)}
Vs1 strim1_src 0 {vdd*bit(strim,1)}
Vs2 strim2_src 0 {vdd*bit(strim,2)}
Vs3 strim3_src 0 {vdd*bit(strim,3)}
Vs4 strim4_src 0 {vdd*bit(strim,4)}
Rs0 strim0_src strim0 1k
Rs1 strim1_src strim1 1k
Rs2 strim2_src strim2 1k
Rs3 strim3_src strim3 1k
Rs4 strim4_src strim4 1k

* INTEGRAL LOGIC
* d_cosim maps the first node of a vector to its most significant bit.
.model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model lg_cosim d_cosim simulation="./goovan_integ_cosim.so" delay=10p
Vlgp0 lg_code0 0 {vdd*bit(code,0)}
Vlgp1 lg_code1 0 {vdd*bit(code,1)}
Vlgp2 lg_code2 0 {vdd*bit(code,2)}
Vlgp3 lg_code3 0 {vdd*bit(code,3)}
Vlgp4 lg_code4 0 {vdd*bit(code,4)}
Vlgp5 lg_code5 0 {vdd*bit(code,5)}
Vlgp6 lg_code6 0 {vdd*bit(code,6)}
alg_in [ref_clk rst_n samp preset lg_code0 lg_code1 lg_code2 lg_code3 lg_code4 lg_code5 lg_code6]
+ [lgd_0 lgd_1 lgd_2 lgd_3 lgd_4 lgd_5 lgd_6 lgd_7 lgd_8 lgd_9 lgd_10] lg_adc
alg [lgd_10 lgd_9 lgd_8 lgd_7 lgd_6 lgd_5 lgd_4 lgd_3 lgd_2 lgd_1 lgd_0]
+ [lgq_6 lgq_5 lgq_4 lgq_3 lgq_2 lgq_1 lgq_0] lg_cosim
alg_out [lgq_0 lgq_1 lgq_2 lgq_3 lgq_4 lgq_5 lgq_6] [lga_0 lga_1 lga_2 lga_3 lga_4 lga_5 lga_6] lg_dac
Xlg_buf0 lga_0 dac0 vddb 0 bench_buf
Xlg_buf1 lga_1 dac1 vddb 0 bench_buf
Xlg_buf2 lga_2 dac2 vddb 0 bench_buf
Xlg_buf3 lga_3 dac3 vddb 0 bench_buf
Xlg_buf4 lga_4 dac4 vddb 0 bench_buf
Xlg_buf5 lga_5 dac5 vddb 0 bench_buf
Xlg_buf6 lga_6 dac6 vddb 0 bench_buf

* IP
Xip ref_clk band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 nsel0 nsel1
+ trim0 trim1 trim2 trim3 trim4 strim0 strim1 strim2 strim3 strim4 preset samp dcc div_clk
+ clk_out clk_outb vdd 0 goovan_analog
Cload_p clk_out 0 100f
Cload_n clk_outb 0 100f

* PRESETS
* The whole loop finds no operating point from scratch at a high band, so it
* starts with uic as from a supply step, with the ring and the slow nodes set
* to their running values. The pump's dump capacitor is tied to vp while the
* loop is held, and from 0 V it pulled vp and vmid 60 mV low for tens of ns.
.ic v(xip.xring.p1)=0 v(xip.xring.n1)={vdd/2} v(xip.xring.p2)=0 v(xip.xring.n2)={vdd/2}
+ v(xip.xring.p3)={vdd/2} v(xip.xring.n3)=0 v(xip.xring.p4)={vdd/2} v(xip.xring.n4)=0
+ v(xip.vp)={vdd/2} v(xip.vmid)={vdd/2} v(xip.xgm.gp)={vdd/2} v(xip.xgm.gn)={vdd/2}
+ v(xip.xdcc.ap1)={vdd/2} v(xip.xdcc.avgp)={vdd/2} v(xip.xdcc.an1)={vdd/2} v(xip.xdcc.avgn)={vdd/2}
+ v(xip.xcp.dump)={vdd/2}

.save v(ref_clk) v(div_clk) v(xip.up) v(xip.ckp) v(clk_out) v(xip.vp) v(samp) i(vvdd)
* The default charge tolerance takes a third of the time points of 1e-16, but
* the step can collapse on an edge of the detector or the pump with it (seen
* at ff and once at tt). A nonzero edge_chgtol is used from the start to just
* after the first reference edge, and then around every reference edge, while
* the ring runs at the tolerance of the options line in between.
.options method=trap klu chgtol=1e-14
.tran 1p {tstop} 0 {tmax} uic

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
