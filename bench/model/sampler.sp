Goovan model: sampler offset and decision delay
* corner.sp holds the corner header, cells.sp the blocks and sampler_dut.sp
* the sampler with its trim pins at the balanced code.

* PARAMETERS
.param span=4m cycles=10
.param period=1n first=1n edge=15p
.param tstop={first+(2*cycles+1)*period}

.include corner.sp
.include cells.sp

Vdd vdd 0 {vdd}

.subckt bench_buf a y vdd vss
Nn1 m a vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Np1 m a vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nn2 y m vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Np2 y m vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Cm m vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends bench_buf

* CLOCK
* A 1 ns clock in place of the reference period keeps the run short; the latch
* decides within the low half of either.
Vclk clksrc 0 PULSE(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rclk clksrc clkin 100
Xclkbuf clkin clk vdd 0 bench_buf

* INPUT RAMP
* vp ramps from span below vmid to span above it over the given number of
* clock periods and back, so the decision flips once each way.
Vmid vmid 0 {vdd/2}
Vramp vp vmid PWL(0 {-span} {first} {-span} {first+cycles*period} {span} {first+2*cycles*period} {-span})
Cq q 0 1f

.include sampler_dut.sp

.options method=trap
.tran 1p {tstop} 0 1p

.control
set wr_singlescale
set wr_vecnames
run
let dv = v(vp) - v(vmid)
wrdata sampler.dat v(clk) v(q) dv
.endc
.end
