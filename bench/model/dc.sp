Goovan model: transconductor and DAC currents into a held vring
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
.param vband=0.44 vring=0.35 dv=0 code=64

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* DAC LINES
.func above(c,k) {c>k ? 1 : 0}
Vseg0 seg0 0 {vdd*above(floor(code/8),0)}
Vseg1 seg1 0 {vdd*above(floor(code/8),1)}
Vseg2 seg2 0 {vdd*above(floor(code/8),2)}
Vseg3 seg3 0 {vdd*above(floor(code/8),3)}
Vseg4 seg4 0 {vdd*above(floor(code/8),4)}
Vseg5 seg5 0 {vdd*above(floor(code/8),5)}
Vseg6 seg6 0 {vdd*above(floor(code/8),6)}
Vseg7 seg7 0 {vdd*above(floor(code/8),7)}
Vseg8 seg8 0 {vdd*above(floor(code/8),8)}
Vseg9 seg9 0 {vdd*above(floor(code/8),9)}
Vseg10 seg10 0 {vdd*above(floor(code/8),10)}
Vseg11 seg11 0 {vdd*above(floor(code/8),11)}
Vseg12 seg12 0 {vdd*above(floor(code/8),12)}
Vseg13 seg13 0 {vdd*above(floor(code/8),13)}
Vseg14 seg14 0 {vdd*above(floor(code/8),14)}
Vbin0 bin0 0 {vdd*bit(code,0)}
Vbin1 bin1 0 {vdd*bit(code,1)}
Vbin2 bin2 0 {vdd*bit(code,2)}

* SUPPLY, BIAS AND CODE
Vdd vdd 0 {vdd}
Vband vband 0 {vband}

* PROPORTIONAL INPUT
Rtop vdd vmid {20k*rscale}
Rbot vmid 0 {20k*rscale}
Vdv vp vmid {dv}

* Each output is held at the ring's mean vring by a source that reads its current.
Vgm gm_out 0 {vring}
Vdac dac_out 0 {vring}

Xgm vp vmid vband gm_out vdd 0 gm
Xidac seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2
+ dump dac_out vband vdd 0 idac

.control
op
let igm = i(vgm)
let idac = i(vdac)
print igm idac
.endc
.end
