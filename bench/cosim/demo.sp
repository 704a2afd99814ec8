Integral path logic co-simulated through d_cosim

.param vdd=0.7
.param tref=3.333333n

* SUPPLY AND STIMULUS
* Inputs other than the clock change half a period after the rising edge,
* where the sampler would change samp.
vvdd vdd 0 {vdd}
vref_clk ref_clk 0 pulse(0 {vdd} 0 10p 10p {tref/2-10p} {tref})
vrst_n rst_n 0 pwl(0 0 {1.5*tref} 0 {1.5*tref+10p} {vdd})
vhold hold 0 pwl(0 {vdd} {5.5*tref} {vdd} {5.5*tref+10p} 0
+ {30.5*tref} 0 {30.5*tref+10p} {vdd} {32.5*tref} {vdd} {32.5*tref+10p} 0)
* samp stays high until 9.5 tref, so the first four decisions after release
* step by 64/128 code. The sign changes at the edges at 10, 13, 15, 16, 17 and
* 25 tref halve the gain down to 1/128 code, and the hold from 31 tref on
* restores 64/128.
vsamp samp 0 pwl(0 {vdd} {9.5*tref} {vdd} {9.5*tref+10p} 0
+ {12.5*tref} 0 {12.5*tref+10p} {vdd} {14.5*tref} {vdd} {14.5*tref+10p} 0
+ {15.5*tref} 0 {15.5*tref+10p} {vdd} {16.5*tref} {vdd} {16.5*tref+10p} 0
+ {24.5*tref} 0 {24.5*tref+10p} {vdd} {30.5*tref} {vdd} {30.5*tref+10p} 0)

* PRESET CODE 100
vpreset6 preset6 0 {vdd}
vpreset5 preset5 0 {vdd}
vpreset4 preset4 0 0
vpreset3 preset3 0 0
vpreset2 preset2 0 {vdd}
vpreset1 preset1 0 0
vpreset0 preset0 0 0

* LOGIC
* d_cosim fills a vector from its most significant bit, so the first node
* of each list is din[10] (preset6) and dac6, and the last is din[0]
* (ref_clk) and dac0.
aadc [preset6 preset5 preset4 preset3 preset2 preset1 preset0 hold samp rst_n ref_clk]
+ [d_preset6 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0 d_hold d_samp d_rst_n d_ref_clk] integ_adc
acosim [d_preset6 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0 d_hold d_samp d_rst_n d_ref_clk]
+ [d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] integ_logic
adac [d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] [dac6 dac5 dac4 dac3 dac2 dac1 dac0] integ_dac

.model integ_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model integ_logic d_cosim simulation="./goovan_integ_cosim.so" delay=10p
.model integ_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.control
set wr_singlescale
set wr_vecnames
tran 1p 133.33n 0 5p
wrdata demo.dat v(ref_clk) v(rst_n) v(hold) v(samp) v(dac6) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)
.endc

.end
