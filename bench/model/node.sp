Goovan model: proportional node and transconductor by small signal
* corner.sp holds the corner header, cells.sp the blocks and sampler_dut.sp
* the sampler with its trim pins at the balanced code.

* PARAMETERS
.param vband=0.44 vring=0.35

.include corner.sp
.include cells.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vband vband 0 {vband}

* PUMP IDLE, FILTER RUNNING
Vpre preset 0 0
Ven en 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vclk clk 0 {vdd}

* The node is driven by a test current, and vring is held at the ring's mean
* voltage by a source that reads the transconductor's output.
Itest 0 vp DC 0 AC 1
Vout gm_out 0 {vring}

Xcp up upb vp vband en vdd 0 cp
Xpfilt vp vmid preset vdd 0 pfilt
Xgm vp vmid vband gm_out vdd 0 gm
.include sampler_dut.sp

.ac dec 40 1meg 2g

.control
set wr_singlescale
set wr_vecnames
run
let vp_re = real(v(vp))
let vp_im = imag(v(vp))
let vmid_re = real(v(vmid))
let vmid_im = imag(v(vmid))
let iout_re = real(i(vout))
let iout_im = imag(i(vout))
wrdata node.dat vp_re vp_im vmid_re vmid_im iout_re iout_im
.endc
.end
