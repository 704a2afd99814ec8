.subckt goovan_analog ref_clk leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ filter_bypass nsel0 nsel1 trim0 trim1 trim2 trim3 trim4 samp_trim0 samp_trim1 samp_trim2 samp_trim3
+ samp_trim4 preset samp dcc div_clk clk_out clk_outb vdd vss

* BIAS
Xbias vdd vss vbn vbp bias

* DETECTOR AND PUMP
Xpfd ref_clk div_clk up upb dn dnb vdd vss pfd
Xcp up upb vp vband en vdd vss cp
Xpfilt vp vmid preset vdd vss pfilt

* The pump is held off while the proportional node is preset, so no pump
* current flows through the preset switch during the sampler trim.
Nenn en preset vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nenp en preset vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Cen en vss {0.15f*wscale}

* PROPORTIONAL AND INTEGRAL PATHS
Xgm vp vmid vband vring vdd vss gm
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump vring vband vdd vss idac
Xsamp ref_clk vp vmid samp_trim0 samp_trim1 samp_trim2 samp_trim3 samp_trim4 samp vdd vss sampler

* OSCILLATOR AND DIVIDER
Xring leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring ckp ckn vband vbp vdd vss ring
Xdiv2 ckp div2_q div2_qb vdd vss div2
Xdiv58 div2_q nsel0 nsel1 div_clk vdd vss div58

* OUTPUT
Xout ckp ckn trim0 trim1 trim2 trim3 trim4 clk_out clk_outb vdd vss outbuf
Xdcc clk_out clk_outb ref_clk dcc vdd vss dcc_cmp
.ends goovan_analog
