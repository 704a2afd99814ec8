.subckt ring_legs leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13
+ leg14 filter_bypass dump vring vband vbp vdd vss
* BIAS FILTER
* The legs and the replica mirror vbp through an RC, which keeps the bias noise off the
* ring. The logic bypasses the resistor from reset through the bias wait.
Rf vbp vbpf {200k*rscale}
Cf vbpf vdd {5p*cscale}
Nfi fbb filter_bypass vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nfn fbb filter_bypass vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nfs vbp fbb vbpf vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2   $ bypass, 5 ns with Cf

* LINE INVERTERS
Ni0p legb0 leg0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni0n legb0 leg0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni1p legb1 leg1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni1n legb1 leg1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni2p legb2 leg2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni2n legb2 leg2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni3p legb3 leg3 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni3n legb3 leg3 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni4p legb4 leg4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni4n legb4 leg4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni5p legb5 leg5 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni5n legb5 leg5 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni6p legb6 leg6 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni6n legb6 leg6 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni7p legb7 leg7 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni7n legb7 leg7 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni8p legb8 leg8 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni8n legb8 leg8 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni9p legb9 leg9 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni9n legb9 leg9 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni10p legb10 leg10 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni10n legb10 leg10 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni11p legb11 leg11 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni11n legb11 leg11 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni12p legb12 leg12 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni12n legb12 leg12 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni13p legb13 leg13 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni13n legb13 leg13 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni14p legb14 leg14 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ni14n legb14 leg14 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* BAND LEGS
* Fifteen unary legs on a base leg. A leg's gate and source stay on vbpf and vdd, and its
* drain is steered to vring when its line is high and to the dump node otherwise, so a band
* step moves no charge on the filtered bias.
Nlbase vring vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=438   $ 117 uA at tt
Nl1 d1 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=53
Nlon1 vring legb0 d1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nloff1 dump leg0 d1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nl2 d2 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=68
Nlon2 vring legb1 d2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nloff2 dump leg1 d2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nl3 d3 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=74
Nlon3 vring legb2 d3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nloff3 dump leg2 d3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nl4 d4 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=80
Nlon4 vring legb3 d4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nloff4 dump leg3 d4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nl5 d5 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=87
Nlon5 vring legb4 d5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nloff5 dump leg4 d5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nl6 d6 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=94
Nlon6 vring legb5 d6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nloff6 dump leg5 d6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nl7 d7 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=101
Nlon7 vring legb6 d7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nloff7 dump leg6 d7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nl8 d8 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=107
Nlon8 vring legb7 d8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nloff8 dump leg7 d8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nl9 d9 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=113
Nlon9 vring legb8 d9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nloff9 dump leg8 d9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nl10 d10 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=122
Nlon10 vring legb9 d10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nloff10 dump leg9 d10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nl11 d11 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=125
Nlon11 vring legb10 d11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nloff11 dump leg10 d11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nl12 d12 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=112
Nlon12 vring legb11 d12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nloff12 dump leg11 d12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nl13 d13 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=94
Nlon13 vring legb12 d13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nloff13 dump leg12 d13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=3
Nl14 d14 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=73
Nlon14 vring legb13 d14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nloff14 dump leg13 d14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nl15 d15 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=49
Nlon15 vring legb14 d15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2
Nloff15 dump leg14 d15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=2

* VBAND REPLICA
* Every leg has a copy of 29 % of its width, steered like the leg between the vband diode
* and the dump node, so one vband unit follows the band current.
Nrbase vband vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=127
Nr1 e1 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=15
Nron1 vband legb0 e1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff1 dump leg0 e1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr2 e2 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=20
Nron2 vband legb1 e2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff2 dump leg1 e2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr3 e3 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=21
Nron3 vband legb2 e3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff3 dump leg2 e3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr4 e4 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=23
Nron4 vband legb3 e4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff4 dump leg3 e4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr5 e5 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=25
Nron5 vband legb4 e5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff5 dump leg4 e5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr6 e6 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=27
Nron6 vband legb5 e6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff6 dump leg5 e6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr7 e7 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=29
Nron7 vband legb6 e7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff7 dump leg6 e7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr8 e8 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=31
Nron8 vband legb7 e8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff8 dump leg7 e8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr9 e9 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=33
Nron9 vband legb8 e9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff9 dump leg8 e9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr10 e10 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=35
Nron10 vband legb9 e10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff10 dump leg9 e10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr11 e11 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nron11 vband legb10 e11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff11 dump leg10 e11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr12 e12 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=32
Nron12 vband legb11 e12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff12 dump leg11 e12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr13 e13 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=27
Nron13 vband legb12 e13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff13 dump leg12 e13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr14 e14 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=21
Nron14 vband legb13 e14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff14 dump leg13 e14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr15 e15 vbpf vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=14
Nron15 vband legb14 e15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nroff15 dump leg14 e15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nrd vband vband vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=4     $ four vband units share the replica current

* WIRE LOAD
Cwvbpf vbpf vss {0.15f*wscale}
Cwfbb fbb vss {0.15f*wscale}
Cwlegb0 legb0 vss {0.15f*wscale}
Cwlegb1 legb1 vss {0.15f*wscale}
Cwlegb2 legb2 vss {0.15f*wscale}
Cwlegb3 legb3 vss {0.15f*wscale}
Cwlegb4 legb4 vss {0.15f*wscale}
Cwlegb5 legb5 vss {0.15f*wscale}
Cwlegb6 legb6 vss {0.15f*wscale}
Cwlegb7 legb7 vss {0.15f*wscale}
Cwlegb8 legb8 vss {0.15f*wscale}
Cwlegb9 legb9 vss {0.15f*wscale}
Cwlegb10 legb10 vss {0.15f*wscale}
Cwlegb11 legb11 vss {0.15f*wscale}
Cwlegb12 legb12 vss {0.15f*wscale}
Cwlegb13 legb13 vss {0.15f*wscale}
Cwlegb14 legb14 vss {0.15f*wscale}
Cwd1 d1 vss {0.15f*wscale}
Cwd2 d2 vss {0.15f*wscale}
Cwd3 d3 vss {0.15f*wscale}
Cwd4 d4 vss {0.15f*wscale}
Cwd5 d5 vss {0.15f*wscale}
Cwd6 d6 vss {0.15f*wscale}
Cwd7 d7 vss {0.15f*wscale}
Cwd8 d8 vss {0.15f*wscale}
Cwd9 d9 vss {0.15f*wscale}
Cwd10 d10 vss {0.15f*wscale}
Cwd11 d11 vss {0.15f*wscale}
Cwd12 d12 vss {0.15f*wscale}
Cwd13 d13 vss {0.15f*wscale}
Cwd14 d14 vss {0.15f*wscale}
Cwd15 d15 vss {0.15f*wscale}
Cwe1 e1 vss {0.15f*wscale}
Cwe2 e2 vss {0.15f*wscale}
Cwe3 e3 vss {0.15f*wscale}
Cwe4 e4 vss {0.15f*wscale}
Cwe5 e5 vss {0.15f*wscale}
Cwe6 e6 vss {0.15f*wscale}
Cwe7 e7 vss {0.15f*wscale}
Cwe8 e8 vss {0.15f*wscale}
Cwe9 e9 vss {0.15f*wscale}
Cwe10 e10 vss {0.15f*wscale}
Cwe11 e11 vss {0.15f*wscale}
Cwe12 e12 vss {0.15f*wscale}
Cwe13 e13 vss {0.15f*wscale}
Cwe14 e14 vss {0.15f*wscale}
Cwe15 e15 vss {0.15f*wscale}
Cwvband vband vss {0.15f*wscale}
Cwdump dump vss {0.15f*wscale}
.ends ring_legs

.subckt ring leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring ckp ckn vband vbp vdd vss
Xlegs leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13 leg14
+ filter_bypass dump vring vband vbp vdd vss ring_legs


* RING CORE
* Copies of 42 nm devices set the current per GHz (about 0.4 mA at 4.8 GHz), so the wire
* load is a small part of each node. The latches have 63 copies of one fin against 42 of
* two fins in the main NMOS, so the static state (both outputs of a stage equal) is
* unstable. With half that latch, the ring stayed in it at ss in band 15.
Na1p n1 n4 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42   $ 3 fins to match the 2-fin NMOS, 2x L for flicker
Na1n n1 n4 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42
Nb1p p1 p4 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42
Nb1n p1 p4 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42
Na2p n2 p1 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42
Na2n n2 p1 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42
Nb2p p2 n1 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42
Nb2n p2 n1 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42
Na3p n3 p2 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42
Na3n n3 p2 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42
Nb3p p3 n2 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42
Nb3n p3 n2 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42
Na4p n4 p3 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42
Na4n n4 p3 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42
Nb4p p4 n3 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=42
Nb4n p4 n3 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=42

* LATCHES
Nk1ap n1 p1 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk1an n1 p1 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk1bp p1 n1 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk1bn p1 n1 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk2ap n2 p2 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk2an n2 p2 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk2bp p2 n2 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk2bn p2 n2 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk3ap n3 p3 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk3an n3 p3 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk3bp p3 n3 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk3bn p3 n3 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk4ap n4 p4 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk4an n4 p4 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk4bp p4 n4 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63
Nk4bn p4 n4 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=63

* LEVEL RESTORERS
* The ring swings only from ground to vring (0.27 to 0.38 V), so the restorer inputs are AC
* coupled and held at the trip point of a self-biased replica inverter.
Ntp trip trip vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ntn trip trip vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ccp p4 gp {10f*cscale}
Ccn n4 gn {10f*cscale}
Rbp gp trip {100k*rscale}
Rbn gn trip {100k*rscale}
Nip rn gp vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nin rn gp vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Njp rp gn vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Njn rp gn vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nxap rn rp vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n          $ weak, only aligns the two edges
Nxan rn rp vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nxbp rp rn vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nxbn rp rn vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nop ckp rn vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n           $ drives div2 and outbuf
Non ckp rn vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nqp ckn rp vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nqn ckn rp vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n

* WIRE LOAD
Cwvring vring vss {0.15f*wscale}
Cwp1 p1 vss {0.15f*wscale}
Cwn1 n1 vss {0.15f*wscale}
Cwp2 p2 vss {0.15f*wscale}
Cwn2 n2 vss {0.15f*wscale}
Cwp3 p3 vss {0.15f*wscale}
Cwn3 n3 vss {0.15f*wscale}
Cwp4 p4 vss {0.15f*wscale}
Cwn4 n4 vss {0.15f*wscale}
Cwtrip trip vss {0.15f*wscale}
Cwgp gp vss {0.15f*wscale}
Cwgn gn vss {0.15f*wscale}
Cwrp rp vss {0.15f*wscale}
Cwrn rn vss {0.15f*wscale}
Cwckp ckp vss {0.15f*wscale}
Cwckn ckn vss {0.15f*wscale}
.ends ring
