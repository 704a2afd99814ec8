* BEHAVIOURAL STAND-INS
* Same ports as the transistor blocks, for closing the loop before the
* transistors exist and for the settling run. Never used inside the IP.

.model bh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p input_load=1e-15)
.model bh_and d_and(rise_delay=40p fall_delay=5p input_load=1e-15)
.model bh_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model bh_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
.model bh_high d_pullup(load=1e-15)

* PFD
.subckt pfd ref div up upb dn dnb vdd vss
aref [ref div] [dref ddiv] bh_adc
aone one bh_high
aup one dref null rst dup dupb bh_dff
adn one ddiv null rst ddn ddnb bh_dff
arst [dup ddn] rst bh_and
aout [dup dupb ddn ddnb] [up upb dn dnb] bh_dac
.ends pfd

* PUMP
.subckt cp up upb vp vband en vdd vss params: icp=75u
Bup vss vp I = {icp} * (V(en) > {vdd/2} ? 1 : 0) * (V(up) / {vdd} - 0.05)
.ends cp

* PROPORTIONAL NODE
.subckt pfilt vp vmid preset vdd vss
Rp vp vmid {4k*rscale}
Cp vp vss {0.8p*cscale}
Vmid vmid vss {vdd/2}
Spre vp vmid preset vss swpre
.model swpre sw(vt={vdd/2} vh=0.01 ron=100 roff=1e12)
.ends pfilt

* TRANSCONDUCTOR
.subckt gm vp vmid vband vring vdd vss params: gmv=1.18m fpole=120meg
Rr vp vpf 1k
Cr vpf vss {1/(6.2832*fpole*1k)}
Bgm vss vring I = {gmv} * max(-0.05, min(0.05, V(vpf) - V(vmid)))
.ends gm

* INTEGRAL DAC
.subckt idac code0 code1 code2 code3 code4 code5 code6 vring vband vdd vss params: ilsb=2u
Bdac vss vring I = {ilsb} * ((V(code0) > {vdd/2} ? 1 : 0) + 2 * (V(code1) > {vdd/2} ? 1 : 0)
+ + 4 * (V(code2) > {vdd/2} ? 1 : 0) + 8 * (V(code3) > {vdd/2} ? 1 : 0) + 16 * (V(code4) > {vdd/2} ? 1 : 0)
+ + 32 * (V(code5) > {vdd/2} ? 1 : 0) + 64 * (V(code6) > {vdd/2} ? 1 : 0))
.ends idac

* SAMPLER
.subckt sampler clk vp vmid trim0 trim1 trim2 trim3 trim4 q vdd vss
Bcmp cmp vss V = V(vp) > V(vmid) ? {vdd} : 0
aclk [clk cmp] [dclk dcmp] bh_adc
ainv dclk dclkb bh_inv
aff dcmp dclkb null null dq null bh_dff
aq [dq] [q] bh_dac
.ends sampler
