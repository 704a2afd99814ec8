dcc_cmp offset: slow differential ramp up and down around mid-rail
.include corner.sp
.include ip/dcc_cmp.sp

.param span=12m

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* DIFFERENTIAL RAMP
Vdif dif 0 pwl(0 {-span} 20n {-span} 220n {span} 420n {-span} 440n {-span})
Ecmp clk_out 0 value={vdd/2+v(dif)/2}
Ecmn clk_outb 0 value={vdd/2-v(dif)/2}

* REFERENCE CLOCK
Vref refin 0 pulse({vdd} 0 1n 10p 10p {1.6667n-10p} 3.3333n)
Npref clk refin vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nnref clk refin vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* DEVICE UNDER TEST
Xdut clk_out clk_outb clk q vdd vss dcc_cmp

.ic v(xdut.ap1)={vdd/2-span/2} v(xdut.avgp)={vdd/2-span/2} v(xdut.an1)={vdd/2+span/2} v(xdut.avgn)={vdd/2+span/2}

.options method=trap
.tran 2p 440n

.control
set wr_singlescale
set wr_vecnames
run
wrdata dcc_offset.txt v(clk) v(q) v(dif)
.endc
.end
