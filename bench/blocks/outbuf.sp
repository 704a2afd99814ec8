outbuf check: duty against trim code at 4.8 GHz with a 47 % input and supply current
.include corner.sp
.include ip/outbuf.sp

.param fin=4.8g din=0.47 code=16
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0
Vtrim0 trim0 0 {vdd*bit(code,0)}
Vtrim1 trim1 0 {vdd*bit(code,1)}
Vtrim2 trim2 0 {vdd*bit(code,2)}
Vtrim3 trim3 0 {vdd*bit(code,3)}
Vtrim4 trim4 0 {vdd*bit(code,4)}

* DIFFERENTIAL CLOCK WITH DUTY ERROR
Vinp inp 0 pulse(0 {vdd} 50p 10p 10p {(1-din)/fin-10p} {1/fin})
Vinn inn 0 pulse({vdd} 0 50p 10p 10p {(1-din)/fin-10p} {1/fin})
Npdrvp ckp inp vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nndrvp ckp inp vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Npdrvn ckn inn vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nndrvn ckn inn vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* DEVICE UNDER TEST
Xdut ckp ckn trim0 trim1 trim2 trim3 trim4 clk_out clk_outb vdut vss outbuf
Cout clk_out vss 100f
Coutb clk_outb vss 100f

.options method=trap
.tran 0.5p 3n

.control
set wr_singlescale
set wr_vecnames
foreach c 0 1 15 16 17 30 31
  alterparam code=$c
  reset
  run
  wrdata outbuf_{$c}.txt v(ckp) v(ckn) v(clk_out) v(clk_outb) i(vdut)
end
.endc
.end
