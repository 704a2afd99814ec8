Goovan DAC bench: the cells and segments at one band, and the transconductor at balance
* corner.sp holds the corner header and cells.sp the blocks.

* PARAMETERS
* The DAC and gm outputs are held at vload, near vring's running level at band.
.param band=10 code=0 vload=0.36

.include corner.sp
.include cells.sp
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* CONTROL BITS
Vcode0 code0 0 {vdd*bit(code,0)}
Vcode1 code1 0 {vdd*bit(code,1)}
Vcode2 code2 0 {vdd*bit(code,2)}
Vcode3 code3 0 {vdd*bit(code,3)}
Vcode4 code4 0 {vdd*bit(code,4)}
Vcode5 code5 0 {vdd*bit(code,5)}
Vcode6 code6 0 {vdd*bit(code,6)}
Vband0 band0 0 {vdd*bit(band,0)}
Vband1 band1 0 {vdd*bit(band,1)}
Vband2 band2 0 {vdd*bit(band,2)}
Vband3 band3 0 {vdd*bit(band,3)}

* PROPORTIONAL NODE AT BALANCE
Vmid vmid 0 {vdd/2}
Vdiff vp vmid 0

* BLOCKS
Xbias vdd 0 vbn vbp bias
Xring band0 band1 band2 band3 vring ckp ckn vband vbp vdd 0 ring
Xidac code0 code1 code2 code3 code4 code5 code6 vdacout vband vdda 0 idac
Xgm vp vmid vband vgmout vdd 0 gm

* LOADS
Vring vring 0 {vload}
Vdacout vdacout 0 {vload}
Vgmout vgmout 0 {vload}

.nodeset v(vbp)={vdd-0.23} v(vband)=0.4
.options gminsteps=0

.control
set noaskquit

* DC POINTS
* Codes 0, 1, 2, 4 and every multiple of 8 give each cell and segment. Codes 7, 63, 64
* and 127 are read whole as a check of the sum.
foreach code 0 1 2 4 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 7 63 127
  alterparam code = $code
  reset
  op
  let idac = i(vdacout)
  let igm = i(vgmout)
  echo "CODE $code $&idac $&igm"
end
quit 0
.endc
.end
