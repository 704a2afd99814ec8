Goovan model: divider delay from the ring edge to div_clk
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param fin=4.8g nsel=3
.param tstop=12n

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

Vdd vdd 0 {vdd}
Vn0 nsel0 0 {vdd*bit(nsel,0)}
Vn1 nsel1 0 {vdd*bit(nsel,1)}

.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* RING CLOCK
Vck cksrc 0 PULSE(0 {vdd} 50p 15p 15p {0.5/fin-15p} {1/fin})
Rck cksrc ckin 100
Xckbuf ckin ckp vdd 0 bench_buf

* DIVIDER
Xdiv2 ckp div2_q div2_qb vdd 0 div2
Xdiv58 div2_q nsel0 nsel1 div_clk vdd 0 div58
Cdiv div_clk 0 1f

* The dynamic nodes start in state 0, as a TSPC stage has no reset.
.ic v(xdiv2.x)=0 v(xdiv2.y)=0 v(xdiv2.d)=0 v(xdiv58.s0)=0 v(xdiv58.s1)=0 v(xdiv58.s2)=0

.options method=trap
.tran 0.5p {tstop} 0 2p

.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(ckp) v(div_clk)
.endc
.end
