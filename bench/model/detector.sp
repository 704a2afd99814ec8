Goovan model: PFD reset delay and pump charge per reference cycle
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param vband=0.44 offset=100p
.param tref=3.333333333n first=0.3n edge=15p
.param tstop={first+0.4n+tref}

.include corner.sp
.include cells.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vband vband 0 {vband}
Ven en 0 {vdd}

.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* CLOCKS
* The divider runs offset behind the reference, both through inverter pairs.
Vref refsrc 0 PULSE(0 {vdd} {first} {edge} {edge} {tref/2-edge} {tref})
Rref refsrc refin 100
Xrefbuf refin ref vdd 0 bench_buf
Vdiv divsrc 0 PULSE(0 {vdd} {first+offset} {edge} {edge} {tref/2-edge} {tref})
Rdiv divsrc divin 100
Xdivbuf divin div vdd 0 bench_buf

* DETECTOR AND PUMP
Xpfd ref div up upb dn dnb vdd 0 pfd
Xcp up upb vp vband en vdd 0 cp

* vp is held at the unloaded vmid and the source reads the pump charge.
Vhold vp 0 {vdd/2}

* Gear, because trap rings on the held node's capacitor currents.
.options method=gear
.tran 0.5p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata detector.dat v(ref) v(div) v(up) i(vhold)
.endc
.end
