Goovan settling run at N = 16: fitted ring and dividers, transistor detector, pump, filter, gm, sampler and DAC
.param tref=3.333333n        $ 300 MHz reference
.param t0=1n                 $ first reference edge after the start-up burst
.param edge=20p
.param cycles=170            $ the pull-in from 1 ns and its undershoot last about 130 cycles at ss
.param start_error=1n        $ divider late at the first decision
.param band=8
.param preset_code=64
.param trim=16
.param strim=16              $ sampler trim at mid-scale
.param nsel=3
.param ctrl={1+2*nsel+16}    $ enable, manual, nsel
.param f_preset=4.8g         $ fitted ring at the preset code
.param vring0=0.45           $ fitted vring at the preset code
.param ndiv=16
.param max_step=12p
.param tburst=100p           $ start-up burst
.param tbus={15p+tburst/2}
.param tstop={t0+(cycles-0.4)*tref}

* CORNER, BLOCKS AND FITTED RING
* corner.spice holds the corner header and the block netlists, and
* ringdiv.spice the ring and dividers fitted at the corner.
.include corner.spice
.include ringdiv.spice

.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* DIVIDER PHASE
* d_osc rises at 180 degrees, so the start phase is counted back from the
* first divider edge in whole divider periods.
.param period_div={ndiv/f_preset}
.param first_div={t0+3*tref+start_error}
.param ring_phase={360*(0.5-first_div/period_div-floor(0.5-first_div/period_div))}

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddb vddb 0 {vdd}

* BENCH DRIVERS
* Clocks and levels reach the IP through two inverters of kit devices on
* their own supply vddb, so every edge has a real slope and source impedance.
.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* REFERENCE
* Nine fast pulses in the first nanosecond take the controller through reset
* and four register writes, then the PWL repeats one reference period from
* t0 on.
Vburst burst 0 PULSE(0 {vdd} 10p 10p 10p 40p {tburst} 9)
Vref ref_src burst PWL(0 0 {t0-edge/2} 0 {t0+edge/2} {vdd} {t0+tref/2-edge/2} {vdd} {t0+tref/2+edge/2} 0
+ {t0+tref-edge/2} 0) r={t0-edge/2}
Rref ref_src ref_in 100
Xref_buf ref_in ref_clk vddb 0 bench_buf

* Verilator starts every flop at 0, so the derived reset never falls and the
* controller's outputs are set only on the first clock edge. That edge comes
* 15 ps in, just after the reset pulse.
Vrst rst_n 0 PWL(0 {vdd} 2p {vdd} 4p 0 8p 0 10p {vdd})

* REGISTER WRITES
* BAND, DAC, TRIM and SAMP_TRIM are written on the 3rd, 5th, 7th and 9th
* burst edges, each after a setup cycle. CTRL is written on the edge at
* t0+2*tref, so the controller drops the preset on the first released edge at
* t0+3*tref and integrates first on the edge after it.
.subckt apb_bit out params: w1=0 w2=0 w3=0 w4=0 w5=0
V1 out 0 PWL(0 {vdd*w1} {tbus+2*tburst} {vdd*w1} {tbus+2*tburst+10p} {vdd*w2}
+ {tbus+4*tburst} {vdd*w2} {tbus+4*tburst+10p} {vdd*w3} {tbus+6*tburst} {vdd*w3}
+ {tbus+6*tburst+10p} {vdd*w4} {tbus+8*tburst} {vdd*w4} {tbus+8*tburst+10p} {vdd*w5})
.ends apb_bit

Vpsel psel 0 PWL(0 0 {tbus} 0 {tbus+10p} {vdd} {tbus+8*tburst} {vdd} {tbus+8*tburst+10p} 0
+ {t0+0.5*tref} 0 {t0+0.5*tref+10p} {vdd} {t0+2.5*tref} {vdd} {t0+2.5*tref+10p} 0)
Vpenable burst_enable 0 PULSE(0 {vdd} {tbus+tburst} 10p 10p {tburst-10p} {2*tburst} 4)
Vpenable_ctrl penable burst_enable PWL(0 0 {t0+1.5*tref} 0 {t0+1.5*tref+10p} {vdd} {t0+2.5*tref} {vdd}
+ {t0+2.5*tref+10p} 0)
Vpwrite pwrite 0 {vdd}
* addresses 6, 7, 8, 9 and 0
Xpa0 paddr0 apb_bit w1=0 w2=1 w3=0 w4=1 w5=0
Xpa1 paddr1 apb_bit w1=1 w2=1 w3=0 w4=0 w5=0
Xpa2 paddr2 apb_bit w1=1 w2=1 w3=0 w4=0 w5=0
Xpa3 paddr3 apb_bit w1=0 w2=0 w3=1 w4=1 w5=0
Xpd0 pwdata0 apb_bit w1={bit(band,0)} w2={bit(preset_code,0)} w3={bit(trim,0)} w4={bit(strim,0)} w5={bit(ctrl,0)}
Xpd1 pwdata1 apb_bit w1={bit(band,1)} w2={bit(preset_code,1)} w3={bit(trim,1)} w4={bit(strim,1)} w5={bit(ctrl,1)}
Xpd2 pwdata2 apb_bit w1={bit(band,2)} w2={bit(preset_code,2)} w3={bit(trim,2)} w4={bit(strim,2)} w5={bit(ctrl,2)}
Xpd3 pwdata3 apb_bit w1={bit(band,3)} w2={bit(preset_code,3)} w3={bit(trim,3)} w4={bit(strim,3)} w5={bit(ctrl,3)}
Xpd4 pwdata4 apb_bit w1=0 w2={bit(preset_code,4)} w3={bit(trim,4)} w4={bit(strim,4)} w5={bit(ctrl,4)}
Xpd5 pwdata5 apb_bit w1=0 w2={bit(preset_code,5)} w3=0 w4=0 w5={bit(ctrl,5)}
Xpd6 pwdata6 apb_bit w1=0 w2={bit(preset_code,6)} w3=0 w4=0 w5=0
Xpd7 pwdata7 apb_bit w1=0 w2=0 w3=0 w4=0 w5=0

* CONTROLLER
* d_cosim maps the first node of a vector to its most significant bit, and
* the controller's outputs come as two vectors, the lines and then the codes. The
* fitted ring has no leg, N or duty pins, so those outputs stay digital, and
* the ring has no duty comparator, so dcc is held low. The DAC lines, the
* sampler trim and the preset reach the blocks through 1k with 15 ps edges.
Vdcc dcc 0 0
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
alg_out [lgq_15 lgq_16 lgq_17 lgq_18 lgq_19 lgq_20 lgq_21 lgq_22 lgq_23 lgq_24 lgq_25 lgq_26 lgq_27
+ lgq_28 lgq_29 lgq_30 lgq_31 lgq_32 lgq_40 lgq_41 lgq_42 lgq_43 lgq_44 lgq_45]
+ [seg0_src seg1_src seg2_src seg3_src seg4_src seg5_src seg6_src seg7_src seg8_src seg9_src
+ seg10_src seg11_src seg12_src seg13_src seg14_src bin0_src bin1_src bin2_src strim0_src strim1_src
+ strim2_src strim3_src strim4_src preset_src] lg_dac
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
Rstrim0 strim0_src strim0 1k
Rstrim1 strim1_src strim1 1k
Rstrim2 strim2_src strim2 1k
Rstrim3 strim3_src strim3 1k
Rstrim4 strim4_src strim4 1k
Rpreset preset_src preset 1k
* The controller's outputs are 0 until its first clock edge, so the operating
* point is found with the preset forced high, as in the held loop. With the
* preset low there, vp was still 40 mV low at t0.
.ic v(preset)={vdd}

* DETECTOR, PUMP AND BOTH PATHS
* The pump is held off while the filter node is preset, as in goovan_analog.
Xpfd ref_clk div_clk up upb dn dnb vdd 0 pfd
Nenn en preset 0 0 nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nenp en preset vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Cen en 0 {0.15f*wscale}
Xcp up upb vp vband en vdd 0 cp
Xpfilt vp vmid preset vdd 0 pfilt
Xgm vp vmid vband vring vdd 0 gm
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdd 0 idac
Xsamp ref_clk vp vmid strim0 strim1 strim2 strim3 strim4 samp vdd 0 sampler

* RING AND DIVIDERS
Xring vring div_raw vband vdd 0 ringdiv phase={ring_phase}
Xdiv_buf div_raw div_clk vddb 0 bench_buf
.ic v(vring)={vring0}

* A 12 ps maximum step gave the figures of 8 ps at ff. 16 ps moved the edge offsets
* by at most 0.22 ps over the first 37 cycles at ss, but stopped with a time step too
* small at ff, and 32 ps saved no more, because the pump's edges then set the step.
* The charge tolerance is tightened to 1e-16 because at ff, with the MOS capacitors of
* gm, the default 1e-14 let the step collapse at a PFD reset.
.options method=trap chgtol=1e-16
.tran 1p {tstop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(ref_clk) v(div_clk) v(up) v(vp) v(vring) v(samp) v(seg0) v(seg1) v(seg2) v(seg3)
+ v(seg4) v(seg5) v(seg6) v(seg7) v(seg8) v(seg9) v(seg10) v(seg11) v(seg12) v(seg13) v(seg14)
+ v(bin0) v(bin1) v(bin2)
.endc

.end
