.subckt ring_legs leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg10 leg11 leg12 leg13
+ leg14 filter_bypass dump vring vband vbp vdd vss

* BIAS FILTER
* The legs see vbp through a 4 us RC, which pushes the bias noise and the filter's own kT/C
* mostly under 100 kHz. With a 20 kohm resistor the kT/C alone cost 0.9 ps of the feed's
* jitter at tt. Any charge that reaches vbpf comes back into vring multiplied by gm times
* Rf, about 450, so nothing that switches may couple to it. The logic closes the bypass
* from reset through the bias wait, and the bypassed time constant is 11 ns at ss.
Rf vbp vbpf {50k*rscale}
Cf vbpf vdd {80p*cscale}
Nfi fbb filter_bypass vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nfn fbb filter_bypass vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nfsn vbp filter_bypass vbpf vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=96   $ NMOS and PMOS, vbp sits mid-rail
Nfsp vbp fbb vbpf vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=96

* LINE INVERTERS
* Four fins, so that legb switches within about 20 ps of its line and the on switch's
* charge meets the dummy's at nearly the same moment.
Ni0p legb0 leg0 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni0n legb0 leg0 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni1p legb1 leg1 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni1n legb1 leg1 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni2p legb2 leg2 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni2n legb2 leg2 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni3p legb3 leg3 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni3n legb3 leg3 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni4p legb4 leg4 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni4n legb4 leg4 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni5p legb5 leg5 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni5n legb5 leg5 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni6p legb6 leg6 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni6n legb6 leg6 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni7p legb7 leg7 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni7n legb7 leg7 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni8p legb8 leg8 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni8n legb8 leg8 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni9p legb9 leg9 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni9n legb9 leg9 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni10p legb10 leg10 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni10n legb10 leg10 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni11p legb11 leg11 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni11n legb11 leg11 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni12p legb12 leg12 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni12n legb12 leg12 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni13p legb13 leg13 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni13n legb13 leg13 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni14p legb14 leg14 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Ni14n legb14 leg14 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n

* BAND LEGS
* Fifteen unary legs on a base leg. A leg's gate and source stay put and its drain is steered
* to vring when its line is high and to the dump node otherwise, so a band step moves no
* charge on vbpf. Each copy carries 0.3 uA at tt over a resistor that drops about 80 mV
* (two nVt), which cuts the legs' own noise to 0.6 of a plain mirror's and their gain from
* vbpf three times. The bias diode is degenerated the same way, so the ratio stays one
* of fins. At ss and band 15 a leg keeps 0.11 V across it. The steps are set for an even
* reach margin over the bands (3.1 % at least, ss, 105 C).
* Each on switch has a dummy on vring, driven by the other phase, of 1.5 times its size.
* One half cancels the switch's own gate charge. The rest stands in for the current that
* the DAC misses while its reference follows vband after a step, about 2 fC at ss, 0 C.
Rlbase vdd sbase {261k/788*rscale}
Nlbase vring vbpf sbase vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=788   $ 240 uA at tt
Rl1 vdd s1 {261k/112*rscale}
Nl1 d1 vbpf s1 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=112
Nlon1 vring legb0 d1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=14   $ one switch copy to eight of the leg, 10 mV at ss
Nldm1 vring leg0 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=21
Nloff1 dump leg0 d1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=14
Rl2 vdd s2 {261k/126*rscale}
Nl2 d2 vbpf s2 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=126
Nlon2 vring legb1 d2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=16
Nldm2 vring leg1 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nloff2 dump leg1 d2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=16
Rl3 vdd s3 {261k/136*rscale}
Nl3 d3 vbpf s3 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=136
Nlon3 vring legb2 d3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=16
Nldm3 vring leg2 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nloff3 dump leg2 d3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=16
Rl4 vdd s4 {261k/150*rscale}
Nl4 d4 vbpf s4 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=150
Nlon4 vring legb3 d4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=18
Nldm4 vring leg3 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=27
Nloff4 dump leg3 d4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=18
Rl5 vdd s5 {261k/162*rscale}
Nl5 d5 vbpf s5 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=162
Nlon5 vring legb4 d5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=20
Nldm5 vring leg4 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=30
Nloff5 dump leg4 d5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=20
Rl6 vdd s6 {261k/170*rscale}
Nl6 d6 vbpf s6 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=170
Nlon6 vring legb5 d6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=22
Nldm6 vring leg5 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=33
Nloff6 dump leg5 d6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=22
Rl7 vdd s7 {261k/182*rscale}
Nl7 d7 vbpf s7 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=182
Nlon7 vring legb6 d7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=22
Nldm7 vring leg6 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=33
Nloff7 dump leg6 d7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=22
Rl8 vdd s8 {261k/188*rscale}
Nl8 d8 vbpf s8 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=188
Nlon8 vring legb7 d8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nldm8 vring leg7 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nloff8 dump leg7 d8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Rl9 vdd s9 {261k/194*rscale}
Nl9 d9 vbpf s9 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=194
Nlon9 vring legb8 d9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nldm9 vring leg8 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nloff9 dump leg8 d9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Rl10 vdd s10 {261k/200*rscale}
Nl10 d10 vbpf s10 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=200
Nlon10 vring legb9 d10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nldm10 vring leg9 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nloff10 dump leg9 d10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Rl11 vdd s11 {261k/202*rscale}
Nl11 d11 vbpf s11 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=202
Nlon11 vring legb10 d11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=26
Nldm11 vring leg10 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=39
Nloff11 dump leg10 d11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=26
Rl12 vdd s12 {261k/202*rscale}
Nl12 d12 vbpf s12 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=202
Nlon12 vring legb11 d12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=26
Nldm12 vring leg11 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=39
Nloff12 dump leg11 d12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=26
Rl13 vdd s13 {261k/200*rscale}
Nl13 d13 vbpf s13 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=200
Nlon13 vring legb12 d13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nldm13 vring leg12 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nloff13 dump leg12 d13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Rl14 vdd s14 {261k/196*rscale}
Nl14 d14 vbpf s14 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=196
Nlon14 vring legb13 d14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nldm14 vring leg13 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nloff14 dump leg13 d14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Rl15 vdd s15 {261k/192*rscale}
Nl15 d15 vbpf s15 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=192
Nlon15 vring legb14 d15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24
Nldm15 vring leg14 vring vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nloff15 dump leg14 d15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=24

* VBAND REPLICA
* Every leg has a copy of 27 % of its width, steered like the leg between the vband diode
* and the dump node, so one vband unit follows the band current (25 uA near 4.8 GHz at tt).
* The replica mirrors vbp ahead of the filter. A steered replica drain swings from dump to
* vband, about 70 mV, and on vbpf that coupling came back through Rf as 57 fC into vring
* at a band step. On vbp it settles at once, and the DAC path takes the unfiltered bias
* noise instead (0.3 ps of the feed's jitter at tt). At ss and the top bands the replica
* has only 50 mV across it and the unit sags by a few percent.
Rrbase vdd rbase {261k/212*rscale}
Nrbase vband vbp rbase vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=212
Rr1 vdd t1 {261k/30*rscale}
Nr1 e1 vbp t1 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=30
Nron1 vband legb0 e1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nroff1 dump leg0 e1 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Rr2 vdd t2 {261k/34*rscale}
Nr2 e2 vbp t2 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=34
Nron2 vband legb1 e2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nroff2 dump leg1 e2 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Rr3 vdd t3 {261k/36*rscale}
Nr3 e3 vbp t3 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=36
Nron3 vband legb2 e3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nroff3 dump leg2 e3 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Rr4 vdd t4 {261k/40*rscale}
Nr4 e4 vbp t4 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=40
Nron4 vband legb3 e4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Nroff4 dump leg3 e4 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=4
Rr5 vdd t5 {261k/44*rscale}
Nr5 e5 vbp t5 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=44
Nron5 vband legb4 e5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff5 dump leg4 e5 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr6 vdd t6 {261k/46*rscale}
Nr6 e6 vbp t6 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=46
Nron6 vband legb5 e6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff6 dump leg5 e6 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr7 vdd t7 {261k/50*rscale}
Nr7 e7 vbp t7 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=50
Nron7 vband legb6 e7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff7 dump leg6 e7 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr8 vdd t8 {261k/50*rscale}
Nr8 e8 vbp t8 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=50
Nron8 vband legb7 e8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff8 dump leg7 e8 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr9 vdd t9 {261k/52*rscale}
Nr9 e9 vbp t9 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=52
Nron9 vband legb8 e9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff9 dump leg8 e9 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr10 vdd t10 {261k/54*rscale}
Nr10 e10 vbp t10 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=54
Nron10 vband legb9 e10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff10 dump leg9 e10 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr11 vdd t11 {261k/54*rscale}
Nr11 e11 vbp t11 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=54
Nron11 vband legb10 e11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff11 dump leg10 e11 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr12 vdd t12 {261k/54*rscale}
Nr12 e12 vbp t12 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=54
Nron12 vband legb11 e12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff12 dump leg11 e12 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr13 vdd t13 {261k/54*rscale}
Nr13 e13 vbp t13 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=54
Nron13 vband legb12 e13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff13 dump leg12 e13 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr14 vdd t14 {261k/52*rscale}
Nr14 e14 vbp t14 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=52
Nron14 vband legb13 e14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff14 dump leg13 e14 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Rr15 vdd t15 {261k/52*rscale}
Nr15 e15 vbp t15 vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=52
Nron15 vband legb14 e15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nroff15 dump leg14 e15 vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n m=6
Nrd vband vband vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=8   $ eight vband units share the replica current

* WIRE LOAD
Cwvbpf vbpf vss {0.15f*wscale}
Cwfbb fbb vss {0.15f*wscale}
Cwsbase sbase vss {0.15f*wscale}
Cwrbase rbase vss {0.15f*wscale}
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
Cws1 s1 vss {0.15f*wscale}
Cws2 s2 vss {0.15f*wscale}
Cws3 s3 vss {0.15f*wscale}
Cws4 s4 vss {0.15f*wscale}
Cws5 s5 vss {0.15f*wscale}
Cws6 s6 vss {0.15f*wscale}
Cws7 s7 vss {0.15f*wscale}
Cws8 s8 vss {0.15f*wscale}
Cws9 s9 vss {0.15f*wscale}
Cws10 s10 vss {0.15f*wscale}
Cws11 s11 vss {0.15f*wscale}
Cws12 s12 vss {0.15f*wscale}
Cws13 s13 vss {0.15f*wscale}
Cws14 s14 vss {0.15f*wscale}
Cws15 s15 vss {0.15f*wscale}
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
Cwt1 t1 vss {0.15f*wscale}
Cwt2 t2 vss {0.15f*wscale}
Cwt3 t3 vss {0.15f*wscale}
Cwt4 t4 vss {0.15f*wscale}
Cwt5 t5 vss {0.15f*wscale}
Cwt6 t6 vss {0.15f*wscale}
Cwt7 t7 vss {0.15f*wscale}
Cwt8 t8 vss {0.15f*wscale}
Cwt9 t9 vss {0.15f*wscale}
Cwt10 t10 vss {0.15f*wscale}
Cwt11 t11 vss {0.15f*wscale}
Cwt12 t12 vss {0.15f*wscale}
Cwt13 t13 vss {0.15f*wscale}
Cwt14 t14 vss {0.15f*wscale}
Cwt15 t15 vss {0.15f*wscale}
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
* Copies of 42 nm devices set the current per GHz (about 1 mA at 4.8 GHz with the junction
* capacitance of the per-fin rule), so the wire load is a small part of each node. The
* latches have 78 copies of one fin against 52 of two fins in the main NMOS, so the static
* state (both outputs of a stage equal) is unstable. With half that latch ratio, the ring
* stayed in it at ss in band 15.
Na1p n1 n4 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52   $ 3 fins to match the 2-fin NMOS, 2x L for flicker
Na1n n1 n4 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52
Nb1p p1 p4 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52
Nb1n p1 p4 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52
Na2p n2 p1 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52
Na2n n2 p1 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52
Nb2p p2 n1 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52
Nb2n p2 n1 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52
Na3p n3 p2 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52
Na3n n3 p2 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52
Nb3p p3 n2 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52
Nb3n p3 n2 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52
Na4p n4 p3 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52
Na4n n4 p3 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52
Nb4p p4 n3 vring vdd pmos_lvt nfin=3 l=42n asej=4374a adej=4374a psej=162n pdej=162n m=52
Nb4n p4 n3 vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=52

* LATCHES
Nk1ap n1 p1 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk1an n1 p1 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk1bp p1 n1 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk1bn p1 n1 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk2ap n2 p2 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk2an n2 p2 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk2bp p2 n2 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk2bn p2 n2 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk3ap n3 p3 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk3an n3 p3 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk3bp p3 n3 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk3bn p3 n3 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk4ap n4 p4 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk4an n4 p4 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk4bp p4 n4 vring vdd pmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78
Nk4bn p4 n4 vss vss nmos_lvt nfin=1 l=42n asej=1458a adej=1458a psej=54n pdej=54n m=78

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
