.subckt idac code0 code1 code2 code3 code4 code5 code6 vring vband vdd vss

* CODE DECODE
Ni0p code0b code0 vdd vdd pmos_lvt nfin=1 l=21n
Ni0n code0b code0 vss vss nmos_lvt nfin=1 l=21n
Ni1p code1b code1 vdd vdd pmos_lvt nfin=1 l=21n
Ni1n code1b code1 vss vss nmos_lvt nfin=1 l=21n
Ni2p code2b code2 vdd vdd pmos_lvt nfin=1 l=21n
Ni2n code2b code2 vss vss nmos_lvt nfin=1 l=21n
Ni3p code3b code3 vdd vdd pmos_lvt nfin=1 l=21n
Ni3n code3b code3 vss vss nmos_lvt nfin=1 l=21n
Ni4p code4b code4 vdd vdd pmos_lvt nfin=1 l=21n
Ni4n code4b code4 vss vss nmos_lvt nfin=1 l=21n
Ni5p code5b code5 vdd vdd pmos_lvt nfin=1 l=21n
Ni5n code5b code5 vss vss nmos_lvt nfin=1 l=21n
Ni6p code6b code6 vdd vdd pmos_lvt nfin=1 l=21n
Ni6n code6b code6 vss vss nmos_lvt nfin=1 l=21n

* THERMOMETER OF THE UPPER FOUR BITS
Nlv2o1pa lv2o1x code4 vdd vdd pmos_lvt nfin=1 l=21n
Nlv2o1pb lv2o1b code3 lv2o1x vdd pmos_lvt nfin=1 l=21n
Nlv2o1na lv2o1b code4 vss vss nmos_lvt nfin=1 l=21n
Nlv2o1nb lv2o1b code3 vss vss nmos_lvt nfin=1 l=21n
Nlv2o1ip lv2o1 lv2o1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv2o1in lv2o1 lv2o1b vss vss nmos_lvt nfin=1 l=21n
Nlv2a1pa lv2a1b code4 vdd vdd pmos_lvt nfin=1 l=21n
Nlv2a1pb lv2a1b code3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv2a1na lv2a1b code4 lv2a1x vss nmos_lvt nfin=1 l=21n
Nlv2a1nb lv2a1x code3 vss vss nmos_lvt nfin=1 l=21n
Nlv2a1ip lv2a1 lv2a1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv2a1in lv2a1 lv2a1b vss vss nmos_lvt nfin=1 l=21n
Nlv3o1pa lv3o1x code5 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o1pb lv3o1b lv2o1 lv3o1x vdd pmos_lvt nfin=1 l=21n
Nlv3o1na lv3o1b code5 vss vss nmos_lvt nfin=1 l=21n
Nlv3o1nb lv3o1b lv2o1 vss vss nmos_lvt nfin=1 l=21n
Nlv3o1ip lv3o1 lv3o1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o1in lv3o1 lv3o1b vss vss nmos_lvt nfin=1 l=21n
Nlv3a1pa lv3a1b code5 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a1pb lv3a1b lv2o1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a1na lv3a1b code5 lv3a1x vss nmos_lvt nfin=1 l=21n
Nlv3a1nb lv3a1x lv2o1 vss vss nmos_lvt nfin=1 l=21n
Nlv3a1ip lv3a1 lv3a1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a1in lv3a1 lv3a1b vss vss nmos_lvt nfin=1 l=21n
Nlv3o2pa lv3o2x code5 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o2pb lv3o2b code4 lv3o2x vdd pmos_lvt nfin=1 l=21n
Nlv3o2na lv3o2b code5 vss vss nmos_lvt nfin=1 l=21n
Nlv3o2nb lv3o2b code4 vss vss nmos_lvt nfin=1 l=21n
Nlv3o2ip lv3o2 lv3o2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o2in lv3o2 lv3o2b vss vss nmos_lvt nfin=1 l=21n
Nlv3a2pa lv3a2b code5 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a2pb lv3a2b code4 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a2na lv3a2b code5 lv3a2x vss nmos_lvt nfin=1 l=21n
Nlv3a2nb lv3a2x code4 vss vss nmos_lvt nfin=1 l=21n
Nlv3a2ip lv3a2 lv3a2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a2in lv3a2 lv3a2b vss vss nmos_lvt nfin=1 l=21n
Nlv3o3pa lv3o3x code5 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o3pb lv3o3b lv2a1 lv3o3x vdd pmos_lvt nfin=1 l=21n
Nlv3o3na lv3o3b code5 vss vss nmos_lvt nfin=1 l=21n
Nlv3o3nb lv3o3b lv2a1 vss vss nmos_lvt nfin=1 l=21n
Nlv3o3ip lv3o3 lv3o3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o3in lv3o3 lv3o3b vss vss nmos_lvt nfin=1 l=21n
Nlv3a3pa lv3a3b code5 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a3pb lv3a3b lv2a1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a3na lv3a3b code5 lv3a3x vss nmos_lvt nfin=1 l=21n
Nlv3a3nb lv3a3x lv2a1 vss vss nmos_lvt nfin=1 l=21n
Nlv3a3ip lv3a3 lv3a3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a3in lv3a3 lv3a3b vss vss nmos_lvt nfin=1 l=21n
Nlv4o1pa lv4o1x code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o1pb lv4o1b lv3o1 lv4o1x vdd pmos_lvt nfin=1 l=21n
Nlv4o1na lv4o1b code6 vss vss nmos_lvt nfin=1 l=21n
Nlv4o1nb lv4o1b lv3o1 vss vss nmos_lvt nfin=1 l=21n
Nlv4o1ip lv4o1 lv4o1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o1in lv4o1 lv4o1b vss vss nmos_lvt nfin=1 l=21n
Nlv4a1pa lv4a1b code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a1pb lv4a1b lv3o1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a1na lv4a1b code6 lv4a1x vss nmos_lvt nfin=1 l=21n
Nlv4a1nb lv4a1x lv3o1 vss vss nmos_lvt nfin=1 l=21n
Nlv4a1ip lv4a1 lv4a1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a1in lv4a1 lv4a1b vss vss nmos_lvt nfin=1 l=21n
Nlv4o2pa lv4o2x code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o2pb lv4o2b lv3o2 lv4o2x vdd pmos_lvt nfin=1 l=21n
Nlv4o2na lv4o2b code6 vss vss nmos_lvt nfin=1 l=21n
Nlv4o2nb lv4o2b lv3o2 vss vss nmos_lvt nfin=1 l=21n
Nlv4o2ip lv4o2 lv4o2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o2in lv4o2 lv4o2b vss vss nmos_lvt nfin=1 l=21n
Nlv4a2pa lv4a2b code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a2pb lv4a2b lv3o2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a2na lv4a2b code6 lv4a2x vss nmos_lvt nfin=1 l=21n
Nlv4a2nb lv4a2x lv3o2 vss vss nmos_lvt nfin=1 l=21n
Nlv4a2ip lv4a2 lv4a2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a2in lv4a2 lv4a2b vss vss nmos_lvt nfin=1 l=21n
Nlv4o3pa lv4o3x code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o3pb lv4o3b lv3o3 lv4o3x vdd pmos_lvt nfin=1 l=21n
Nlv4o3na lv4o3b code6 vss vss nmos_lvt nfin=1 l=21n
Nlv4o3nb lv4o3b lv3o3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o3ip lv4o3 lv4o3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o3in lv4o3 lv4o3b vss vss nmos_lvt nfin=1 l=21n
Nlv4a3pa lv4a3b code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a3pb lv4a3b lv3o3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a3na lv4a3b code6 lv4a3x vss nmos_lvt nfin=1 l=21n
Nlv4a3nb lv4a3x lv3o3 vss vss nmos_lvt nfin=1 l=21n
Nlv4a3ip lv4a3 lv4a3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a3in lv4a3 lv4a3b vss vss nmos_lvt nfin=1 l=21n
Nlv4o4pa lv4o4x code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o4pb lv4o4b code5 lv4o4x vdd pmos_lvt nfin=1 l=21n
Nlv4o4na lv4o4b code6 vss vss nmos_lvt nfin=1 l=21n
Nlv4o4nb lv4o4b code5 vss vss nmos_lvt nfin=1 l=21n
Nlv4o4ip lv4o4 lv4o4b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o4in lv4o4 lv4o4b vss vss nmos_lvt nfin=1 l=21n
Nlv4a4pa lv4a4b code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a4pb lv4a4b code5 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a4na lv4a4b code6 lv4a4x vss nmos_lvt nfin=1 l=21n
Nlv4a4nb lv4a4x code5 vss vss nmos_lvt nfin=1 l=21n
Nlv4a4ip lv4a4 lv4a4b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a4in lv4a4 lv4a4b vss vss nmos_lvt nfin=1 l=21n
Nlv4o5pa lv4o5x code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o5pb lv4o5b lv3a1 lv4o5x vdd pmos_lvt nfin=1 l=21n
Nlv4o5na lv4o5b code6 vss vss nmos_lvt nfin=1 l=21n
Nlv4o5nb lv4o5b lv3a1 vss vss nmos_lvt nfin=1 l=21n
Nlv4o5ip lv4o5 lv4o5b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o5in lv4o5 lv4o5b vss vss nmos_lvt nfin=1 l=21n
Nlv4a5pa lv4a5b code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a5pb lv4a5b lv3a1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a5na lv4a5b code6 lv4a5x vss nmos_lvt nfin=1 l=21n
Nlv4a5nb lv4a5x lv3a1 vss vss nmos_lvt nfin=1 l=21n
Nlv4a5ip lv4a5 lv4a5b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a5in lv4a5 lv4a5b vss vss nmos_lvt nfin=1 l=21n
Nlv4o6pa lv4o6x code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o6pb lv4o6b lv3a2 lv4o6x vdd pmos_lvt nfin=1 l=21n
Nlv4o6na lv4o6b code6 vss vss nmos_lvt nfin=1 l=21n
Nlv4o6nb lv4o6b lv3a2 vss vss nmos_lvt nfin=1 l=21n
Nlv4o6ip lv4o6 lv4o6b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o6in lv4o6 lv4o6b vss vss nmos_lvt nfin=1 l=21n
Nlv4a6pa lv4a6b code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a6pb lv4a6b lv3a2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a6na lv4a6b code6 lv4a6x vss nmos_lvt nfin=1 l=21n
Nlv4a6nb lv4a6x lv3a2 vss vss nmos_lvt nfin=1 l=21n
Nlv4a6ip lv4a6 lv4a6b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a6in lv4a6 lv4a6b vss vss nmos_lvt nfin=1 l=21n
Nlv4o7pa lv4o7x code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o7pb lv4o7b lv3a3 lv4o7x vdd pmos_lvt nfin=1 l=21n
Nlv4o7na lv4o7b code6 vss vss nmos_lvt nfin=1 l=21n
Nlv4o7nb lv4o7b lv3a3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o7ip lv4o7 lv4o7b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o7in lv4o7 lv4o7b vss vss nmos_lvt nfin=1 l=21n
Nlv4a7pa lv4a7b code6 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a7pb lv4a7b lv3a3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a7na lv4a7b code6 lv4a7x vss nmos_lvt nfin=1 l=21n
Nlv4a7nb lv4a7x lv3a3 vss vss nmos_lvt nfin=1 l=21n
Nlv4a7ip lv4a7 lv4a7b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a7in lv4a7 lv4a7b vss vss nmos_lvt nfin=1 l=21n

* REFERENCE FROM VBAND
* The cells are degenerated by 90 mV at tt. The resistors carry no threshold offset,
* so a cell's offset moves its current about four times less than in a plain mirror.
Nref pd vband vss vss nmos_lvt nfin=2 l=42n m=3       $ three vband units, 75 uA at the 4.8 GHz band
Npd pd pd sd vdd pmos_lvt nfin=4 l=84n m=552          $ 92 cells, so the LSB is 0.8 uA
Rpd vdd sd {110k/92*rscale}

* BINARY CELLS
* A cell is 24 fins at 84 nm, because the step into a segment swaps 15 cells and must
* stay inside 0.5 LSB at 3 sigma.
Nb0 x0 pd s0 vdd pmos_lvt nfin=4 l=84n m=6
Rb0 vdd s0 {110k*rscale}
Nw0 vring code0b x0 vdd pmos_lvt nfin=1 l=21n
Nb1 x1 pd s1 vdd pmos_lvt nfin=4 l=84n m=12
Rb1 vdd s1 {110k/2*rscale}
Nw1 vring code1b x1 vdd pmos_lvt nfin=1 l=21n
Nb2 x2 pd s2 vdd pmos_lvt nfin=4 l=84n m=24
Rb2 vdd s2 {110k/4*rscale}
Nw2 vring code2b x2 vdd pmos_lvt nfin=2 l=21n

* UNARY SEGMENTS
* 15 segments of eight cells. A code step adds at most one segment and drops seven cells.
* The segment switches are 4 fins, so they drop about 10 mV and the cells keep their
* headroom with vring at 0.44 V (ss, band 15).
Nu1 y1 pd r1 vdd pmos_lvt nfin=4 l=84n m=48
Ru1 vdd r1 {110k/8*rscale}
Nv1 vring lv4o1b y1 vdd pmos_lvt nfin=4 l=21n
Nu2 y2 pd r2 vdd pmos_lvt nfin=4 l=84n m=48
Ru2 vdd r2 {110k/8*rscale}
Nv2 vring lv4o2b y2 vdd pmos_lvt nfin=4 l=21n
Nu3 y3 pd r3 vdd pmos_lvt nfin=4 l=84n m=48
Ru3 vdd r3 {110k/8*rscale}
Nv3 vring lv4o3b y3 vdd pmos_lvt nfin=4 l=21n
Nu4 y4 pd r4 vdd pmos_lvt nfin=4 l=84n m=48
Ru4 vdd r4 {110k/8*rscale}
Nv4 vring lv4o4b y4 vdd pmos_lvt nfin=4 l=21n
Nu5 y5 pd r5 vdd pmos_lvt nfin=4 l=84n m=48
Ru5 vdd r5 {110k/8*rscale}
Nv5 vring lv4o5b y5 vdd pmos_lvt nfin=4 l=21n
Nu6 y6 pd r6 vdd pmos_lvt nfin=4 l=84n m=48
Ru6 vdd r6 {110k/8*rscale}
Nv6 vring lv4o6b y6 vdd pmos_lvt nfin=4 l=21n
Nu7 y7 pd r7 vdd pmos_lvt nfin=4 l=84n m=48
Ru7 vdd r7 {110k/8*rscale}
Nv7 vring lv4o7b y7 vdd pmos_lvt nfin=4 l=21n
Nu8 y8 pd r8 vdd pmos_lvt nfin=4 l=84n m=48
Ru8 vdd r8 {110k/8*rscale}
Nv8 vring code6b y8 vdd pmos_lvt nfin=4 l=21n
Nu9 y9 pd r9 vdd pmos_lvt nfin=4 l=84n m=48
Ru9 vdd r9 {110k/8*rscale}
Nv9 vring lv4a1b y9 vdd pmos_lvt nfin=4 l=21n
Nu10 y10 pd r10 vdd pmos_lvt nfin=4 l=84n m=48
Ru10 vdd r10 {110k/8*rscale}
Nv10 vring lv4a2b y10 vdd pmos_lvt nfin=4 l=21n
Nu11 y11 pd r11 vdd pmos_lvt nfin=4 l=84n m=48
Ru11 vdd r11 {110k/8*rscale}
Nv11 vring lv4a3b y11 vdd pmos_lvt nfin=4 l=21n
Nu12 y12 pd r12 vdd pmos_lvt nfin=4 l=84n m=48
Ru12 vdd r12 {110k/8*rscale}
Nv12 vring lv4a4b y12 vdd pmos_lvt nfin=4 l=21n
Nu13 y13 pd r13 vdd pmos_lvt nfin=4 l=84n m=48
Ru13 vdd r13 {110k/8*rscale}
Nv13 vring lv4a5b y13 vdd pmos_lvt nfin=4 l=21n
Nu14 y14 pd r14 vdd pmos_lvt nfin=4 l=84n m=48
Ru14 vdd r14 {110k/8*rscale}
Nv14 vring lv4a6b y14 vdd pmos_lvt nfin=4 l=21n
Nu15 y15 pd r15 vdd pmos_lvt nfin=4 l=84n m=48
Ru15 vdd r15 {110k/8*rscale}
Nv15 vring lv4a7b y15 vdd pmos_lvt nfin=4 l=21n

* WIRE LOAD
Cwcode0b code0b vss {0.15f*wscale}
Cwcode1b code1b vss {0.15f*wscale}
Cwcode2b code2b vss {0.15f*wscale}
Cwcode3b code3b vss {0.15f*wscale}
Cwcode4b code4b vss {0.15f*wscale}
Cwcode5b code5b vss {0.15f*wscale}
Cwcode6b code6b vss {0.15f*wscale}
Cwlv2o1x lv2o1x vss {0.15f*wscale}
Cwlv2o1 lv2o1 vss {0.15f*wscale}
Cwlv2o1b lv2o1b vss {0.15f*wscale}
Cwlv2a1x lv2a1x vss {0.15f*wscale}
Cwlv2a1 lv2a1 vss {0.15f*wscale}
Cwlv2a1b lv2a1b vss {0.15f*wscale}
Cwlv3o1x lv3o1x vss {0.15f*wscale}
Cwlv3o1 lv3o1 vss {0.15f*wscale}
Cwlv3o1b lv3o1b vss {0.15f*wscale}
Cwlv3a1x lv3a1x vss {0.15f*wscale}
Cwlv3a1 lv3a1 vss {0.15f*wscale}
Cwlv3a1b lv3a1b vss {0.15f*wscale}
Cwlv3o2x lv3o2x vss {0.15f*wscale}
Cwlv3o2 lv3o2 vss {0.15f*wscale}
Cwlv3o2b lv3o2b vss {0.15f*wscale}
Cwlv3a2x lv3a2x vss {0.15f*wscale}
Cwlv3a2 lv3a2 vss {0.15f*wscale}
Cwlv3a2b lv3a2b vss {0.15f*wscale}
Cwlv3o3x lv3o3x vss {0.15f*wscale}
Cwlv3o3 lv3o3 vss {0.15f*wscale}
Cwlv3o3b lv3o3b vss {0.15f*wscale}
Cwlv3a3x lv3a3x vss {0.15f*wscale}
Cwlv3a3 lv3a3 vss {0.15f*wscale}
Cwlv3a3b lv3a3b vss {0.15f*wscale}
Cwlv4o1x lv4o1x vss {0.15f*wscale}
Cwlv4o1 lv4o1 vss {0.15f*wscale}
Cwlv4o1b lv4o1b vss {0.15f*wscale}
Cwlv4a1x lv4a1x vss {0.15f*wscale}
Cwlv4a1 lv4a1 vss {0.15f*wscale}
Cwlv4a1b lv4a1b vss {0.15f*wscale}
Cwlv4o2x lv4o2x vss {0.15f*wscale}
Cwlv4o2 lv4o2 vss {0.15f*wscale}
Cwlv4o2b lv4o2b vss {0.15f*wscale}
Cwlv4a2x lv4a2x vss {0.15f*wscale}
Cwlv4a2 lv4a2 vss {0.15f*wscale}
Cwlv4a2b lv4a2b vss {0.15f*wscale}
Cwlv4o3x lv4o3x vss {0.15f*wscale}
Cwlv4o3 lv4o3 vss {0.15f*wscale}
Cwlv4o3b lv4o3b vss {0.15f*wscale}
Cwlv4a3x lv4a3x vss {0.15f*wscale}
Cwlv4a3 lv4a3 vss {0.15f*wscale}
Cwlv4a3b lv4a3b vss {0.15f*wscale}
Cwlv4o4x lv4o4x vss {0.15f*wscale}
Cwlv4o4 lv4o4 vss {0.15f*wscale}
Cwlv4o4b lv4o4b vss {0.15f*wscale}
Cwlv4a4x lv4a4x vss {0.15f*wscale}
Cwlv4a4 lv4a4 vss {0.15f*wscale}
Cwlv4a4b lv4a4b vss {0.15f*wscale}
Cwlv4o5x lv4o5x vss {0.15f*wscale}
Cwlv4o5 lv4o5 vss {0.15f*wscale}
Cwlv4o5b lv4o5b vss {0.15f*wscale}
Cwlv4a5x lv4a5x vss {0.15f*wscale}
Cwlv4a5 lv4a5 vss {0.15f*wscale}
Cwlv4a5b lv4a5b vss {0.15f*wscale}
Cwlv4o6x lv4o6x vss {0.15f*wscale}
Cwlv4o6 lv4o6 vss {0.15f*wscale}
Cwlv4o6b lv4o6b vss {0.15f*wscale}
Cwlv4a6x lv4a6x vss {0.15f*wscale}
Cwlv4a6 lv4a6 vss {0.15f*wscale}
Cwlv4a6b lv4a6b vss {0.15f*wscale}
Cwlv4o7x lv4o7x vss {0.15f*wscale}
Cwlv4o7 lv4o7 vss {0.15f*wscale}
Cwlv4o7b lv4o7b vss {0.15f*wscale}
Cwlv4a7x lv4a7x vss {0.15f*wscale}
Cwlv4a7 lv4a7 vss {0.15f*wscale}
Cwlv4a7b lv4a7b vss {0.15f*wscale}
Cwpd pd vss {0.15f*wscale}
Cwsd sd vss {0.15f*wscale}
Cwx0 x0 vss {0.15f*wscale}
Cws0 s0 vss {0.15f*wscale}
Cwx1 x1 vss {0.15f*wscale}
Cws1 s1 vss {0.15f*wscale}
Cwx2 x2 vss {0.15f*wscale}
Cws2 s2 vss {0.15f*wscale}
Cwy1 y1 vss {0.15f*wscale}
Cwr1 r1 vss {0.15f*wscale}
Cwy2 y2 vss {0.15f*wscale}
Cwr2 r2 vss {0.15f*wscale}
Cwy3 y3 vss {0.15f*wscale}
Cwr3 r3 vss {0.15f*wscale}
Cwy4 y4 vss {0.15f*wscale}
Cwr4 r4 vss {0.15f*wscale}
Cwy5 y5 vss {0.15f*wscale}
Cwr5 r5 vss {0.15f*wscale}
Cwy6 y6 vss {0.15f*wscale}
Cwr6 r6 vss {0.15f*wscale}
Cwy7 y7 vss {0.15f*wscale}
Cwr7 r7 vss {0.15f*wscale}
Cwy8 y8 vss {0.15f*wscale}
Cwr8 r8 vss {0.15f*wscale}
Cwy9 y9 vss {0.15f*wscale}
Cwr9 r9 vss {0.15f*wscale}
Cwy10 y10 vss {0.15f*wscale}
Cwr10 r10 vss {0.15f*wscale}
Cwy11 y11 vss {0.15f*wscale}
Cwr11 r11 vss {0.15f*wscale}
Cwy12 y12 vss {0.15f*wscale}
Cwr12 r12 vss {0.15f*wscale}
Cwy13 y13 vss {0.15f*wscale}
Cwr13 r13 vss {0.15f*wscale}
Cwy14 y14 vss {0.15f*wscale}
Cwr14 r14 vss {0.15f*wscale}
Cwy15 y15 vss {0.15f*wscale}
Cwr15 r15 vss {0.15f*wscale}
.ends
