.subckt ring band0 band1 band2 band3 vring ckp ckn vband vbp vdd vss

* BAND DECODE
Ni0p band0b band0 vdd vdd pmos_lvt nfin=1 l=21n
Ni0n band0b band0 vss vss nmos_lvt nfin=1 l=21n
Ni1p band1b band1 vdd vdd pmos_lvt nfin=1 l=21n
Ni1n band1b band1 vss vss nmos_lvt nfin=1 l=21n
Ni2p band2b band2 vdd vdd pmos_lvt nfin=1 l=21n
Ni2n band2b band2 vss vss nmos_lvt nfin=1 l=21n
Ni3p band3b band3 vdd vdd pmos_lvt nfin=1 l=21n
Ni3n band3b band3 vss vss nmos_lvt nfin=1 l=21n

* THERMOMETER
* Level k is high for every band of k or more, so each band adds exactly one leg.
Nlv2o1pa lv2o1x band1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv2o1pb lv2o1b band0 lv2o1x vdd pmos_lvt nfin=1 l=21n
Nlv2o1na lv2o1b band1 vss vss nmos_lvt nfin=1 l=21n
Nlv2o1nb lv2o1b band0 vss vss nmos_lvt nfin=1 l=21n
Nlv2o1ip lv2o1 lv2o1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv2o1in lv2o1 lv2o1b vss vss nmos_lvt nfin=1 l=21n
Nlv2a1pa lv2a1b band1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv2a1pb lv2a1b band0 vdd vdd pmos_lvt nfin=1 l=21n
Nlv2a1na lv2a1b band1 lv2a1x vss nmos_lvt nfin=1 l=21n
Nlv2a1nb lv2a1x band0 vss vss nmos_lvt nfin=1 l=21n
Nlv2a1ip lv2a1 lv2a1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv2a1in lv2a1 lv2a1b vss vss nmos_lvt nfin=1 l=21n
Nlv3o1pa lv3o1x band2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o1pb lv3o1b lv2o1 lv3o1x vdd pmos_lvt nfin=1 l=21n
Nlv3o1na lv3o1b band2 vss vss nmos_lvt nfin=1 l=21n
Nlv3o1nb lv3o1b lv2o1 vss vss nmos_lvt nfin=1 l=21n
Nlv3o1ip lv3o1 lv3o1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o1in lv3o1 lv3o1b vss vss nmos_lvt nfin=1 l=21n
Nlv3a1pa lv3a1b band2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a1pb lv3a1b lv2o1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a1na lv3a1b band2 lv3a1x vss nmos_lvt nfin=1 l=21n
Nlv3a1nb lv3a1x lv2o1 vss vss nmos_lvt nfin=1 l=21n
Nlv3a1ip lv3a1 lv3a1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a1in lv3a1 lv3a1b vss vss nmos_lvt nfin=1 l=21n
Nlv3o2pa lv3o2x band2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o2pb lv3o2b band1 lv3o2x vdd pmos_lvt nfin=1 l=21n
Nlv3o2na lv3o2b band2 vss vss nmos_lvt nfin=1 l=21n
Nlv3o2nb lv3o2b band1 vss vss nmos_lvt nfin=1 l=21n
Nlv3o2ip lv3o2 lv3o2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o2in lv3o2 lv3o2b vss vss nmos_lvt nfin=1 l=21n
Nlv3a2pa lv3a2b band2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a2pb lv3a2b band1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a2na lv3a2b band2 lv3a2x vss nmos_lvt nfin=1 l=21n
Nlv3a2nb lv3a2x band1 vss vss nmos_lvt nfin=1 l=21n
Nlv3a2ip lv3a2 lv3a2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a2in lv3a2 lv3a2b vss vss nmos_lvt nfin=1 l=21n
Nlv3o3pa lv3o3x band2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o3pb lv3o3b lv2a1 lv3o3x vdd pmos_lvt nfin=1 l=21n
Nlv3o3na lv3o3b band2 vss vss nmos_lvt nfin=1 l=21n
Nlv3o3nb lv3o3b lv2a1 vss vss nmos_lvt nfin=1 l=21n
Nlv3o3ip lv3o3 lv3o3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3o3in lv3o3 lv3o3b vss vss nmos_lvt nfin=1 l=21n
Nlv3a3pa lv3a3b band2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a3pb lv3a3b lv2a1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a3na lv3a3b band2 lv3a3x vss nmos_lvt nfin=1 l=21n
Nlv3a3nb lv3a3x lv2a1 vss vss nmos_lvt nfin=1 l=21n
Nlv3a3ip lv3a3 lv3a3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv3a3in lv3a3 lv3a3b vss vss nmos_lvt nfin=1 l=21n
Nlv4o1pa lv4o1x band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o1pb lv4o1b lv3o1 lv4o1x vdd pmos_lvt nfin=1 l=21n
Nlv4o1na lv4o1b band3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o1nb lv4o1b lv3o1 vss vss nmos_lvt nfin=1 l=21n
Nlv4o1ip lv4o1 lv4o1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o1in lv4o1 lv4o1b vss vss nmos_lvt nfin=1 l=21n
Nlv4a1pa lv4a1b band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a1pb lv4a1b lv3o1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a1na lv4a1b band3 lv4a1x vss nmos_lvt nfin=1 l=21n
Nlv4a1nb lv4a1x lv3o1 vss vss nmos_lvt nfin=1 l=21n
Nlv4a1ip lv4a1 lv4a1b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a1in lv4a1 lv4a1b vss vss nmos_lvt nfin=1 l=21n
Nlv4o2pa lv4o2x band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o2pb lv4o2b lv3o2 lv4o2x vdd pmos_lvt nfin=1 l=21n
Nlv4o2na lv4o2b band3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o2nb lv4o2b lv3o2 vss vss nmos_lvt nfin=1 l=21n
Nlv4o2ip lv4o2 lv4o2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o2in lv4o2 lv4o2b vss vss nmos_lvt nfin=1 l=21n
Nlv4a2pa lv4a2b band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a2pb lv4a2b lv3o2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a2na lv4a2b band3 lv4a2x vss nmos_lvt nfin=1 l=21n
Nlv4a2nb lv4a2x lv3o2 vss vss nmos_lvt nfin=1 l=21n
Nlv4a2ip lv4a2 lv4a2b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a2in lv4a2 lv4a2b vss vss nmos_lvt nfin=1 l=21n
Nlv4o3pa lv4o3x band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o3pb lv4o3b lv3o3 lv4o3x vdd pmos_lvt nfin=1 l=21n
Nlv4o3na lv4o3b band3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o3nb lv4o3b lv3o3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o3ip lv4o3 lv4o3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o3in lv4o3 lv4o3b vss vss nmos_lvt nfin=1 l=21n
Nlv4a3pa lv4a3b band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a3pb lv4a3b lv3o3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a3na lv4a3b band3 lv4a3x vss nmos_lvt nfin=1 l=21n
Nlv4a3nb lv4a3x lv3o3 vss vss nmos_lvt nfin=1 l=21n
Nlv4a3ip lv4a3 lv4a3b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a3in lv4a3 lv4a3b vss vss nmos_lvt nfin=1 l=21n
Nlv4o4pa lv4o4x band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o4pb lv4o4b band2 lv4o4x vdd pmos_lvt nfin=1 l=21n
Nlv4o4na lv4o4b band3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o4nb lv4o4b band2 vss vss nmos_lvt nfin=1 l=21n
Nlv4o4ip lv4o4 lv4o4b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o4in lv4o4 lv4o4b vss vss nmos_lvt nfin=1 l=21n
Nlv4a4pa lv4a4b band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a4pb lv4a4b band2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a4na lv4a4b band3 lv4a4x vss nmos_lvt nfin=1 l=21n
Nlv4a4nb lv4a4x band2 vss vss nmos_lvt nfin=1 l=21n
Nlv4a4ip lv4a4 lv4a4b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a4in lv4a4 lv4a4b vss vss nmos_lvt nfin=1 l=21n
Nlv4o5pa lv4o5x band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o5pb lv4o5b lv3a1 lv4o5x vdd pmos_lvt nfin=1 l=21n
Nlv4o5na lv4o5b band3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o5nb lv4o5b lv3a1 vss vss nmos_lvt nfin=1 l=21n
Nlv4o5ip lv4o5 lv4o5b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o5in lv4o5 lv4o5b vss vss nmos_lvt nfin=1 l=21n
Nlv4a5pa lv4a5b band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a5pb lv4a5b lv3a1 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a5na lv4a5b band3 lv4a5x vss nmos_lvt nfin=1 l=21n
Nlv4a5nb lv4a5x lv3a1 vss vss nmos_lvt nfin=1 l=21n
Nlv4a5ip lv4a5 lv4a5b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a5in lv4a5 lv4a5b vss vss nmos_lvt nfin=1 l=21n
Nlv4o6pa lv4o6x band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o6pb lv4o6b lv3a2 lv4o6x vdd pmos_lvt nfin=1 l=21n
Nlv4o6na lv4o6b band3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o6nb lv4o6b lv3a2 vss vss nmos_lvt nfin=1 l=21n
Nlv4o6ip lv4o6 lv4o6b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o6in lv4o6 lv4o6b vss vss nmos_lvt nfin=1 l=21n
Nlv4a6pa lv4a6b band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a6pb lv4a6b lv3a2 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a6na lv4a6b band3 lv4a6x vss nmos_lvt nfin=1 l=21n
Nlv4a6nb lv4a6x lv3a2 vss vss nmos_lvt nfin=1 l=21n
Nlv4a6ip lv4a6 lv4a6b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a6in lv4a6 lv4a6b vss vss nmos_lvt nfin=1 l=21n
Nlv4o7pa lv4o7x band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o7pb lv4o7b lv3a3 lv4o7x vdd pmos_lvt nfin=1 l=21n
Nlv4o7na lv4o7b band3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o7nb lv4o7b lv3a3 vss vss nmos_lvt nfin=1 l=21n
Nlv4o7ip lv4o7 lv4o7b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4o7in lv4o7 lv4o7b vss vss nmos_lvt nfin=1 l=21n
Nlv4a7pa lv4a7b band3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a7pb lv4a7b lv3a3 vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a7na lv4a7b band3 lv4a7x vss nmos_lvt nfin=1 l=21n
Nlv4a7nb lv4a7x lv3a3 vss vss nmos_lvt nfin=1 l=21n
Nlv4a7ip lv4a7 lv4a7b vdd vdd pmos_lvt nfin=1 l=21n
Nlv4a7in lv4a7 lv4a7b vss vss nmos_lvt nfin=1 l=21n

* LEG GATE SWITCHES
* A leg is switched at its gate (vbp or vdd), because a series switch ahead of vring
* would take the headroom of the mirror.
Ntg1 g1 lv4o1b vbp vdd pmos_lvt nfin=1 l=21n
Nof1 g1 lv4o1 vdd vdd pmos_lvt nfin=1 l=21n
Ntg2 g2 lv4o2b vbp vdd pmos_lvt nfin=1 l=21n
Nof2 g2 lv4o2 vdd vdd pmos_lvt nfin=1 l=21n
Ntg3 g3 lv4o3b vbp vdd pmos_lvt nfin=1 l=21n
Nof3 g3 lv4o3 vdd vdd pmos_lvt nfin=1 l=21n
Ntg4 g4 lv4o4b vbp vdd pmos_lvt nfin=1 l=21n
Nof4 g4 lv4o4 vdd vdd pmos_lvt nfin=1 l=21n
Ntg5 g5 lv4o5b vbp vdd pmos_lvt nfin=1 l=21n
Nof5 g5 lv4o5 vdd vdd pmos_lvt nfin=1 l=21n
Ntg6 g6 lv4o6b vbp vdd pmos_lvt nfin=1 l=21n
Nof6 g6 lv4o6 vdd vdd pmos_lvt nfin=1 l=21n
Ntg7 g7 lv4o7b vbp vdd pmos_lvt nfin=1 l=21n
Nof7 g7 lv4o7 vdd vdd pmos_lvt nfin=1 l=21n
Ntg8 g8 band3b vbp vdd pmos_lvt nfin=1 l=21n
Nof8 g8 band3 vdd vdd pmos_lvt nfin=1 l=21n
Ntg9 g9 lv4a1b vbp vdd pmos_lvt nfin=1 l=21n
Nof9 g9 lv4a1 vdd vdd pmos_lvt nfin=1 l=21n
Ntg10 g10 lv4a2b vbp vdd pmos_lvt nfin=1 l=21n
Nof10 g10 lv4a2 vdd vdd pmos_lvt nfin=1 l=21n
Ntg11 g11 lv4a3b vbp vdd pmos_lvt nfin=1 l=21n
Nof11 g11 lv4a3 vdd vdd pmos_lvt nfin=1 l=21n
Ntg12 g12 lv4a4b vbp vdd pmos_lvt nfin=1 l=21n
Nof12 g12 lv4a4 vdd vdd pmos_lvt nfin=1 l=21n
Ntg13 g13 lv4a5b vbp vdd pmos_lvt nfin=1 l=21n
Nof13 g13 lv4a5 vdd vdd pmos_lvt nfin=1 l=21n
Ntg14 g14 lv4a6b vbp vdd pmos_lvt nfin=1 l=21n
Nof14 g14 lv4a6 vdd vdd pmos_lvt nfin=1 l=21n
Ntg15 g15 lv4a7b vbp vdd pmos_lvt nfin=1 l=21n
Nof15 g15 lv4a7 vdd vdd pmos_lvt nfin=1 l=21n

* BAND LEGS
* Fifteen unary legs on a base leg. Each band step is 9.5 % under the DAC span of the
* band below, so the steps fall from 9 % at band 0 to 5 % at band 10 as the span shrinks
* with the ring's falling gain per unit current. Above band 10 the steps shrink to 1.5 %,
* because at ss the DAC and the replica lose headroom there and the DAC span falls to 8 %.
* The legs share vbp's density (67 nA a fin at tt) and length, so the band current
* follows the bias to 1 % or better.
Nlbase vring vbp vdd vdd pmos_lvt nfin=4 l=126n m=438   $ 117 uA at tt, 2.2 GHz
Nl1 vring g1 vdd vdd pmos_lvt nfin=4 l=126n m=53
Nl2 vring g2 vdd vdd pmos_lvt nfin=4 l=126n m=68
Nl3 vring g3 vdd vdd pmos_lvt nfin=4 l=126n m=74
Nl4 vring g4 vdd vdd pmos_lvt nfin=4 l=126n m=80
Nl5 vring g5 vdd vdd pmos_lvt nfin=4 l=126n m=87
Nl6 vring g6 vdd vdd pmos_lvt nfin=4 l=126n m=94
Nl7 vring g7 vdd vdd pmos_lvt nfin=4 l=126n m=101
Nl8 vring g8 vdd vdd pmos_lvt nfin=4 l=126n m=107
Nl9 vring g9 vdd vdd pmos_lvt nfin=4 l=126n m=113
Nl10 vring g10 vdd vdd pmos_lvt nfin=4 l=126n m=122
Nl11 vring g11 vdd vdd pmos_lvt nfin=4 l=126n m=125
Nl12 vring g12 vdd vdd pmos_lvt nfin=4 l=126n m=112
Nl13 vring g13 vdd vdd pmos_lvt nfin=4 l=126n m=94
Nl14 vring g14 vdd vdd pmos_lvt nfin=4 l=126n m=73
Nl15 vring g15 vdd vdd pmos_lvt nfin=4 l=126n m=49

* VBAND REPLICA
* Every leg has a copy of 29 % of its width into the vband diode, so one vband
* unit carries 25 uA near 4.8 GHz at tt and follows the band current.
Nrbase vband vbp vdd vdd pmos_lvt nfin=4 l=126n m=127
Nr1 vband g1 vdd vdd pmos_lvt nfin=4 l=126n m=15
Nr2 vband g2 vdd vdd pmos_lvt nfin=4 l=126n m=20
Nr3 vband g3 vdd vdd pmos_lvt nfin=4 l=126n m=21
Nr4 vband g4 vdd vdd pmos_lvt nfin=4 l=126n m=23
Nr5 vband g5 vdd vdd pmos_lvt nfin=4 l=126n m=25
Nr6 vband g6 vdd vdd pmos_lvt nfin=4 l=126n m=27
Nr7 vband g7 vdd vdd pmos_lvt nfin=4 l=126n m=29
Nr8 vband g8 vdd vdd pmos_lvt nfin=4 l=126n m=31
Nr9 vband g9 vdd vdd pmos_lvt nfin=4 l=126n m=33
Nr10 vband g10 vdd vdd pmos_lvt nfin=4 l=126n m=35
Nr11 vband g11 vdd vdd pmos_lvt nfin=4 l=126n m=36
Nr12 vband g12 vdd vdd pmos_lvt nfin=4 l=126n m=32
Nr13 vband g13 vdd vdd pmos_lvt nfin=4 l=126n m=27
Nr14 vband g14 vdd vdd pmos_lvt nfin=4 l=126n m=21
Nr15 vband g15 vdd vdd pmos_lvt nfin=4 l=126n m=14
Nrd vband vband vss vss nmos_lvt nfin=2 l=42n m=4     $ four vband units share the replica current

* RING CORE
* Copies of 42 nm devices set the current per GHz (about 0.4 mA at 4.8 GHz), so the wire
* load is a small part of each node. The latches have 63 copies of one fin against 42 of
* two fins in the main NMOS, so the static state (both outputs of a stage equal) is
* unstable. With half that latch, the ring stayed in it at ss in band 15.
Na1p n1 n4 vring vdd pmos_lvt nfin=3 l=42n m=42   $ 3 fins to match the 2-fin NMOS, 2x L for flicker
Na1n n1 n4 vss vss nmos_lvt nfin=2 l=42n m=42
Nb1p p1 p4 vring vdd pmos_lvt nfin=3 l=42n m=42
Nb1n p1 p4 vss vss nmos_lvt nfin=2 l=42n m=42
Na2p n2 p1 vring vdd pmos_lvt nfin=3 l=42n m=42
Na2n n2 p1 vss vss nmos_lvt nfin=2 l=42n m=42
Nb2p p2 n1 vring vdd pmos_lvt nfin=3 l=42n m=42
Nb2n p2 n1 vss vss nmos_lvt nfin=2 l=42n m=42
Na3p n3 p2 vring vdd pmos_lvt nfin=3 l=42n m=42
Na3n n3 p2 vss vss nmos_lvt nfin=2 l=42n m=42
Nb3p p3 n2 vring vdd pmos_lvt nfin=3 l=42n m=42
Nb3n p3 n2 vss vss nmos_lvt nfin=2 l=42n m=42
Na4p n4 p3 vring vdd pmos_lvt nfin=3 l=42n m=42
Na4n n4 p3 vss vss nmos_lvt nfin=2 l=42n m=42
Nb4p p4 n3 vring vdd pmos_lvt nfin=3 l=42n m=42
Nb4n p4 n3 vss vss nmos_lvt nfin=2 l=42n m=42

* LATCHES
Nk1ap n1 p1 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk1an n1 p1 vss vss nmos_lvt nfin=1 l=42n m=63
Nk1bp p1 n1 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk1bn p1 n1 vss vss nmos_lvt nfin=1 l=42n m=63
Nk2ap n2 p2 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk2an n2 p2 vss vss nmos_lvt nfin=1 l=42n m=63
Nk2bp p2 n2 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk2bn p2 n2 vss vss nmos_lvt nfin=1 l=42n m=63
Nk3ap n3 p3 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk3an n3 p3 vss vss nmos_lvt nfin=1 l=42n m=63
Nk3bp p3 n3 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk3bn p3 n3 vss vss nmos_lvt nfin=1 l=42n m=63
Nk4ap n4 p4 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk4an n4 p4 vss vss nmos_lvt nfin=1 l=42n m=63
Nk4bp p4 n4 vring vdd pmos_lvt nfin=1 l=42n m=63
Nk4bn p4 n4 vss vss nmos_lvt nfin=1 l=42n m=63

* LEVEL RESTORERS
* The ring swings only from ground to vring (0.27 to 0.38 V), so the restorer inputs are AC
* coupled and held at the trip point of a self-biased replica inverter.
Ntp trip trip vdd vdd pmos_lvt nfin=1 l=21n
Ntn trip trip vss vss nmos_lvt nfin=1 l=21n
Ccp p4 gp {10f*cscale}
Ccn n4 gn {10f*cscale}
Rbp gp trip {100k*rscale}
Rbn gn trip {100k*rscale}
Nip rn gp vdd vdd pmos_lvt nfin=2 l=21n
Nin rn gp vss vss nmos_lvt nfin=2 l=21n
Njp rp gn vdd vdd pmos_lvt nfin=2 l=21n
Njn rp gn vss vss nmos_lvt nfin=2 l=21n
Nxap rn rp vdd vdd pmos_lvt nfin=1 l=21n          $ weak, only aligns the two edges
Nxan rn rp vss vss nmos_lvt nfin=1 l=21n
Nxbp rp rn vdd vdd pmos_lvt nfin=1 l=21n
Nxbn rp rn vss vss nmos_lvt nfin=1 l=21n
Nop ckp rn vdd vdd pmos_lvt nfin=4 l=21n           $ drives div2 and outbuf
Non ckp rn vss vss nmos_lvt nfin=3 l=21n
Nqp ckn rp vdd vdd pmos_lvt nfin=4 l=21n
Nqn ckn rp vss vss nmos_lvt nfin=3 l=21n

* WIRE LOAD
Cwg1 g1 vss {0.15f*wscale}
Cwg2 g2 vss {0.15f*wscale}
Cwg3 g3 vss {0.15f*wscale}
Cwg4 g4 vss {0.15f*wscale}
Cwg5 g5 vss {0.15f*wscale}
Cwg6 g6 vss {0.15f*wscale}
Cwg7 g7 vss {0.15f*wscale}
Cwg8 g8 vss {0.15f*wscale}
Cwg9 g9 vss {0.15f*wscale}
Cwg10 g10 vss {0.15f*wscale}
Cwg11 g11 vss {0.15f*wscale}
Cwg12 g12 vss {0.15f*wscale}
Cwg13 g13 vss {0.15f*wscale}
Cwg14 g14 vss {0.15f*wscale}
Cwg15 g15 vss {0.15f*wscale}
Cwband0b band0b vss {0.15f*wscale}
Cwband1b band1b vss {0.15f*wscale}
Cwband2b band2b vss {0.15f*wscale}
Cwband3b band3b vss {0.15f*wscale}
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
Cwvband vband vss {0.15f*wscale}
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
.ends
