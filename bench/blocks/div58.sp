div58 check: divide ratio for every nsel at 1.5, 2.4 and 3 GHz and supply current
.include corner.sp
.include ip/div58.sp

.param fin=2.4g sel=0 start=0
.func bit(c,k) {floor(c/2**k)-2*floor(c/2**(k+1))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0
Vsel0 nsel0 0 {vdd*bit(sel,0)}
Vsel1 nsel1 0 {vdd*bit(sel,1)}

* CLOCK DRIVER
Vin in 0 pulse(0 {vdd} 50p 10p 10p {0.5/fin-10p} {1/fin})
Npdrv ck in vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nndrv ck in vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* DEVICE UNDER TEST
Xdut ck nsel0 nsel1 q vdut vss div58
Cq q vss 1f $ PFD and logic inputs with wire
.ic v(xdut.s0)={vdd*bit(start,0)} v(xdut.s1)={vdd*bit(start,1)} v(xdut.s2)={vdd*bit(start,2)}

* With junction areas the operating point from start state 5 at ff needs
* more Newton iterations than the default 100.
.options method=trap itl1=1000
.tran 1p 14n

.control
set wr_singlescale
set wr_vecnames
foreach f 1.5 2.4 3.0
  foreach s 0 1 2 3
    alterparam fin={$f}g
    alterparam sel=$s
    reset
    run
    wrdata div58_{$f}_{$s}.txt v(ck) v(q) i(vdut)
  end
end

* start from every counter state, divide by 5 at 3 GHz
alterparam fin=3.0g
alterparam sel=0
foreach s 0 1 2 3 4 5 6 7
  alterparam start=$s
  reset
  run
  wrdata div58_start_{$s}.txt v(ck) v(q) i(vdut)
end
.endc
.end
