dcc_cmp check: decision at 49 % and 51 % duty at 4.8 GHz, settled, and ripple
.include corner.sp
.include ip/dcc_cmp.sp

.param fin=4.8g duty=0.49

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* OUTPUT CLOCK WITH SET DUTY
Vinp inp 0 pulse(0 {vdd} 50p 10p 10p {(1-duty)/fin-10p} {1/fin})
Vinn inn 0 pulse({vdd} 0 50p 10p 10p {(1-duty)/fin-10p} {1/fin})
Npdrvp clk_out inp vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nndrvp clk_out inp vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Npdrvn clk_outb inn vdd vdd pmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Nndrvn clk_outb inn vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n
Cout clk_out vss 100f
Coutb clk_outb vss 100f

* REFERENCE CLOCK
Vref refin 0 pulse({vdd} 0 1n 10p 10p {1.6667n-10p} 3.3333n)
Npref clk refin vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nnref clk refin vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* DEVICE UNDER TEST
Xdut clk_out clk_outb clk q vdd vss dcc_cmp

* The averaging nodes start at their settled values, to skip 20 ns of settling.
.ic v(xdut.ap1)={vdd*duty} v(xdut.avgp)={vdd*duty} v(xdut.an1)={vdd*(1-duty)} v(xdut.avgn)={vdd*(1-duty)}

.options method=trap
.tran 1p 20n

.control
set wr_singlescale
set wr_vecnames
foreach d 49 51
  alterparam duty=0.{$d}
  reset
  run
  wrdata dcc_{$d}.txt v(clk) v(q) v(xdut.avgp) v(xdut.avgn)
end
.endc
.end
