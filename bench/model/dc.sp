Goovan model: transconductor and DAC currents into a held vring
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param vband=0.44 vring=0.35 dv=0 code=64

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLY, BIAS AND CODE
Vdd vdd 0 {vdd}
Vband vband 0 {vband}
Vc0 code0 0 {vdd*bit(code,0)}
Vc1 code1 0 {vdd*bit(code,1)}
Vc2 code2 0 {vdd*bit(code,2)}
Vc3 code3 0 {vdd*bit(code,3)}
Vc4 code4 0 {vdd*bit(code,4)}
Vc5 code5 0 {vdd*bit(code,5)}
Vc6 code6 0 {vdd*bit(code,6)}

* PROPORTIONAL INPUT
Rtop vdd vmid {20k*rscale}
Rbot vmid 0 {20k*rscale}
Vdv vp vmid {dv}

* Each output is held at the ring's mean vring by a source that reads its current.
Vgm gm_out 0 {vring}
Vdac dac_out 0 {vring}

Xgm vp vmid vband gm_out vdd 0 gm
Xidac code0 code1 code2 code3 code4 code5 code6 dac_out vband vdd 0 idac

.control
op
let igm = i(vgm)
let idac = i(vdac)
print igm idac
.endc
.end
