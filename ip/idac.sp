.subckt idac code0 code1 code2 code3 code4 code5 code6 vring vband vdd vss

* CODE DECODE
Nci0p codeb0 code0 vdd vdd pmos_lvt nfin=1 l=21n
Nci0n codeb0 code0 vss vss nmos_lvt nfin=1 l=21n
Nci1p codeb1 code1 vdd vdd pmos_lvt nfin=1 l=21n
Nci1n codeb1 code1 vss vss nmos_lvt nfin=1 l=21n
Nci2p codeb2 code2 vdd vdd pmos_lvt nfin=1 l=21n
Nci2n codeb2 code2 vss vss nmos_lvt nfin=1 l=21n
Nci3p codeb3 code3 vdd vdd pmos_lvt nfin=1 l=21n
Nci3n codeb3 code3 vss vss nmos_lvt nfin=1 l=21n
Nci4p codeb4 code4 vdd vdd pmos_lvt nfin=1 l=21n
Nci4n codeb4 code4 vss vss nmos_lvt nfin=1 l=21n
Nci5p codeb5 code5 vdd vdd pmos_lvt nfin=1 l=21n
Nci5n codeb5 code5 vss vss nmos_lvt nfin=1 l=21n
Nci6p codeb6 code6 vdd vdd pmos_lvt nfin=1 l=21n
Nci6n codeb6 code6 vss vss nmos_lvt nfin=1 l=21n

* REFERENCE FROM VBAND
Nref pd vband vss vss nmos_lvt nfin=2 l=42n           $ one vband unit
Npd pd pd vdd vdd pmos_lvt nfin=1 l=42n m=32         $ LSB near 0.8 uA at 25 uA

* BINARY LEGS
Nl0 x0 pd vdd vdd pmos_lvt nfin=1 l=42n
Ns0 vring codeb0 x0 vdd pmos_lvt nfin=1 l=21n
Nl1 x1 pd vdd vdd pmos_lvt nfin=1 l=42n m=2
Ns1 vring codeb1 x1 vdd pmos_lvt nfin=1 l=21n
Nl2 x2 pd vdd vdd pmos_lvt nfin=1 l=42n m=4
Ns2 vring codeb2 x2 vdd pmos_lvt nfin=1 l=21n
Nl3 x3 pd vdd vdd pmos_lvt nfin=1 l=42n m=8
Ns3 vring codeb3 x3 vdd pmos_lvt nfin=1 l=21n
Nl4 x4 pd vdd vdd pmos_lvt nfin=1 l=42n m=16
Ns4 vring codeb4 x4 vdd pmos_lvt nfin=1 l=21n m=2   $ switch width follows the leg current
Nl5 x5 pd vdd vdd pmos_lvt nfin=1 l=42n m=32
Ns5 vring codeb5 x5 vdd pmos_lvt nfin=1 l=21n m=4
Nl6 x6 pd vdd vdd pmos_lvt nfin=1 l=42n m=64
Ns6 vring codeb6 x6 vdd pmos_lvt nfin=1 l=21n m=8

* WIRE LOAD
Cwpd pd vss {0.15f*wscale}
Cwcodeb0 codeb0 vss {0.15f*wscale}
Cwcodeb1 codeb1 vss {0.15f*wscale}
Cwcodeb2 codeb2 vss {0.15f*wscale}
Cwcodeb3 codeb3 vss {0.15f*wscale}
Cwcodeb4 codeb4 vss {0.15f*wscale}
Cwcodeb5 codeb5 vss {0.15f*wscale}
Cwcodeb6 codeb6 vss {0.15f*wscale}
Cwx0 x0 vss {0.15f*wscale}
Cwx1 x1 vss {0.15f*wscale}
Cwx2 x2 vss {0.15f*wscale}
Cwx3 x3 vss {0.15f*wscale}
Cwx4 x4 vss {0.15f*wscale}
Cwx5 x5 vss {0.15f*wscale}
Cwx6 x6 vss {0.15f*wscale}
.ends
