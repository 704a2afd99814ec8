Goovan model: pump UP and sink currents at one vband
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param vband=0.44 up=1

.include corner.sp
.include cells.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vband vband 0 {vband}
Ven en 0 {vdd}

* DETECTOR OUTPUT HELD
Vup up 0 {vdd*up}
Vupb upb 0 {vdd*(1-up)}

* vp is held at the unloaded vmid and the source reads the pump current.
Vhold vp 0 {vdd/2}

Xcp up upb vp vband en vdd 0 cp

.control
op
let ipump = i(vhold)
print ipump
.endc
.end
