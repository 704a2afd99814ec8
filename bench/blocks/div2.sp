div2 check: toggle ratio at 3.0, 4.8 and 6 GHz and supply current
.include corner.sp
.include ip/div2.sp

.param fin=4.8g start=0
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0

* CLOCK DRIVER
Vin in 0 pulse(0 {vdd} 50p 10p 10p {0.5/fin-10p} {1/fin})
Npdrv ck in vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nndrv ck in vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* DEVICE UNDER TEST
Xdut ck q qb vdut vss div2
Cq q vss 1f $ div58 clock input and wire
Cqb qb vss 0.5f
.ic v(xdut.x)={vdd*bit(start,0)} v(xdut.y)={vdd*bit(start,1)} v(xdut.d)={vdd*bit(start,2)}

.options method=trap
.tran 0.5p 6n

.control
set wr_singlescale
set wr_vecnames
foreach f 3.0 4.8 6.0
  alterparam fin={$f}g
  reset
  run
  wrdata div2_{$f}.txt v(ck) v(q) v(qb) i(vdut)
end

* start from every state of the dynamic nodes at 6 GHz
alterparam fin=6.0g
foreach s 0 1 2 3 4 5 6 7
  alterparam start=$s
  reset
  run
  wrdata div2_start_{$s}.txt v(ck) v(q) v(qb) i(vdut)
end
.endc
.end
