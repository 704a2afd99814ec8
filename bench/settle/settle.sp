Goovan settling run at N = 16: fitted ring and dividers, transistor detector, pump, filter, gm, sampler and DAC
.param tref=3.333333n        $ 300 MHz reference
.param t0=1n                 $ first reference edge after the start-up burst
.param edge=20p
.param cycles=130               $ the pull-in from 1 ns takes about 75 cycles at ss
.param start_error=1n        $ divider late at the first decision
.param preset_code=64
.param f_preset=4.8g         $ fitted ring at the preset code
.param vring0=0.45           $ fitted vring at the preset code
.param ndiv=16
.param max_step=16p
.param release={t0+2.5*tref}
.param tstop={t0+(cycles-0.4)*tref}

* CORNER, BLOCKS AND FITTED RING
* corner.spice holds the corner header and the block netlists, ringdiv.spice
* the ring and dividers fitted at the corner, and trim.spice the sampler with
* its trim word, whose width follows the sampler.
.include corner.spice
.include ringdiv.spice
.include trim.spice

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
Nn1 m a vss vss nmos_lvt nfin=3 l=21n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* REFERENCE
* Four short pulses before t0 take the logic through reset and load the
* preset code while the ring settles, then the PWL repeats one reference
* period from t0 on.
Vref ref_src 0 PWL(0 0 0.1n 0 0.12n {vdd} 0.18n {vdd} 0.2n 0 0.3n 0 0.32n {vdd} 0.38n {vdd} 0.4n 0
+ 0.5n 0 0.52n {vdd} 0.58n {vdd} 0.6n 0 0.7n 0 0.72n {vdd} 0.78n {vdd} 0.8n 0
+ {t0-edge/2} 0 {t0+edge/2} {vdd} {t0+tref/2-edge/2} {vdd} {t0+tref/2+edge/2} 0
+ {t0+tref-edge/2} 0) r={t0-edge/2}
Rref ref_src ref_in 100
Xref_buf ref_in ref_clk vddb 0 bench_buf

* RESET AND PRESET
Vrst rst_n 0 PWL(0 {vdd} 5p {vdd} 10p 0 40p 0 50p {vdd})
Vpre preset_src 0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Rpre preset_src preset 1k

* INTEGRAL LOGIC
* d_cosim fills a vector from its most significant bit, so the first node of
* each list is preset_code[6] and dac6, and the last is ref_clk and dac0.
Vlgp0 lg_code0 0 {vdd*bit(preset_code,0)}
Vlgp1 lg_code1 0 {vdd*bit(preset_code,1)}
Vlgp2 lg_code2 0 {vdd*bit(preset_code,2)}
Vlgp3 lg_code3 0 {vdd*bit(preset_code,3)}
Vlgp4 lg_code4 0 {vdd*bit(preset_code,4)}
Vlgp5 lg_code5 0 {vdd*bit(preset_code,5)}
Vlgp6 lg_code6 0 {vdd*bit(preset_code,6)}
alg_in [lg_code6 lg_code5 lg_code4 lg_code3 lg_code2 lg_code1 lg_code0 preset samp rst_n ref_clk]
+ [lgd_10 lgd_9 lgd_8 lgd_7 lgd_6 lgd_5 lgd_4 lgd_3 lgd_2 lgd_1 lgd_0] lg_adc
alg [lgd_10 lgd_9 lgd_8 lgd_7 lgd_6 lgd_5 lgd_4 lgd_3 lgd_2 lgd_1 lgd_0]
+ [lgq_6 lgq_5 lgq_4 lgq_3 lgq_2 lgq_1 lgq_0] lg_cosim
alg_out [lgq_6 lgq_5 lgq_4 lgq_3 lgq_2 lgq_1 lgq_0] [lga_6 lga_5 lga_4 lga_3 lga_2 lga_1 lga_0] lg_dac
.model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model lg_cosim d_cosim simulation="./goovan_integ_cosim.so" delay=10p
.model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Xlg_buf0 lga_0 dac0 vddb 0 bench_buf
Xlg_buf1 lga_1 dac1 vddb 0 bench_buf
Xlg_buf2 lga_2 dac2 vddb 0 bench_buf
Xlg_buf3 lga_3 dac3 vddb 0 bench_buf
Xlg_buf4 lga_4 dac4 vddb 0 bench_buf
Xlg_buf5 lga_5 dac5 vddb 0 bench_buf
Xlg_buf6 lga_6 dac6 vddb 0 bench_buf

* DETECTOR, PUMP AND BOTH PATHS
* The pump is held off while the filter node is preset, as in goovan_analog.
Xpfd ref_clk div_clk up upb dn dnb vdd 0 pfd
Nenn en preset 0 0 nmos_lvt nfin=1 l=21n
Nenp en preset vdd vdd pmos_lvt nfin=1 l=21n
Cen en 0 {0.15f*wscale}
Xcp up upb vp vband en vdd 0 cp
Xpfilt vp vmid preset vdd 0 pfilt
Xgm vp vmid vband vring vdd 0 gm
Xidac dac0 dac1 dac2 dac3 dac4 dac5 dac6 vring vband vdd 0 idac

* RING AND DIVIDERS
Xring vring div_raw vband vdd 0 ringdiv phase={ring_phase}
Xdiv_buf div_raw div_clk vddb 0 bench_buf
.ic v(vring)={vring0}

* A 16 ps maximum step moved the edge offsets by at most 0.22 ps over the first 37
* cycles at ss against 8 ps, at 71 % of the CPU. 32 ps moved them by 0.39 ps and
* saved no more, because the pump's edges then set the step.
* The charge tolerance is tightened to 1e-16 because at ff, with the MOS capacitors of
* gm, the default 1e-14 let the step collapse at a PFD reset.
.options method=trap chgtol=1e-16
.tran 1p {tstop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(ref_clk) v(div_clk) v(up) v(vp) v(vring) v(samp) v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(dac6)
.endc

.end
