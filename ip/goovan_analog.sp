.subckt goovan_analog ref_clk band0 band1 band2 band3 dac0 dac1 dac2 dac3 dac4 dac5 dac6
+ nsel0 nsel1 trim0 trim1 trim2 trim3 trim4 samp_trim0 samp_trim1 samp_trim2 samp_trim3
+ samp_trim4 preset samp dcc div_clk clk_out clk_outb vdd vss

* BIAS
Xbias vdd vss vbn vbp bias

* DETECTOR AND PUMP
Xpfd ref_clk div_clk up upb dn dnb vdd vss pfd
Xcp up upb vp vband en vdd vss cp
Xpfilt vp vmid preset vdd vss pfilt

* The pump is held off while the proportional node is preset, so no pump
* current flows through the preset switch during the sampler trim.
Nenn en preset vss vss nmos_lvt nfin=1 l=21n
Nenp en preset vdd vdd pmos_lvt nfin=1 l=21n
Cen en vss {0.15f*wscale}

* PROPORTIONAL AND INTEGRAL PATHS
Xgm vp vmid vband vring vdd vss gm
Xidac dac0 dac1 dac2 dac3 dac4 dac5 dac6 vring vband vdd vss idac
Xsamp ref_clk vp vmid samp_trim0 samp_trim1 samp_trim2 samp_trim3 samp_trim4 samp vdd vss sampler

* OSCILLATOR AND DIVIDER
Xring band0 band1 band2 band3 vring ckp ckn vband vbp vdd vss ring
Xdiv2 ckp div2_q div2_qb vdd vss div2
Xdiv58 div2_q nsel0 nsel1 div_clk vdd vss div58

* OUTPUT
Xout ckp ckn trim0 trim1 trim2 trim3 trim4 clk_out clk_outb vdd vss outbuf
Xdcc clk_out clk_outb ref_clk dcc vdd vss dcc_cmp
.ends goovan_analog
