.subckt ring band0 band1 band2 band3 vring ckp ckn vband vbp vdd vss

* BAND DECODE
Nbi0p bandb0 band0 vdd vdd pmos_lvt nfin=1 l=21n
Nbi0n bandb0 band0 vss vss nmos_lvt nfin=1 l=21n
Nbi1p bandb1 band1 vdd vdd pmos_lvt nfin=1 l=21n
Nbi1n bandb1 band1 vss vss nmos_lvt nfin=1 l=21n
Nbi2p bandb2 band2 vdd vdd pmos_lvt nfin=1 l=21n
Nbi2n bandb2 band2 vss vss nmos_lvt nfin=1 l=21n
Nbi3p bandb3 band3 vdd vdd pmos_lvt nfin=1 l=21n
Nbi3n bandb3 band3 vss vss nmos_lvt nfin=1 l=21n

* BAND LEGS
* Weights 31 (base), 3, 6, 13 and 27 units of 5 uA. The radix above 2 keeps every band step
* under 7 % although the ring frequency rises only as the 0.65 power of its current.
* A leg is switched at its gate (vbp or vdd), because a series switch ahead of vring
* would take the headroom of the mirror.
Nlbase vring vbp vdd vdd pmos_lvt nfin=1 l=42n m=31   $ 2x L for flicker and matching
Nl0 vring g0 vdd vdd pmos_lvt nfin=1 l=42n m=3
Nl1 vring g1 vdd vdd pmos_lvt nfin=1 l=42n m=6
Nl2 vring g2 vdd vdd pmos_lvt nfin=1 l=42n m=13
Nl3 vring g3 vdd vdd pmos_lvt nfin=1 l=42n m=27

* LEG GATE SWITCHES
Ntg0n g0 band0 vbp vss nmos_lvt nfin=1 l=21n
Ntg0p g0 bandb0 vbp vdd pmos_lvt nfin=1 l=21n
Nof0 g0 band0 vdd vdd pmos_lvt nfin=1 l=21n
Ntg1n g1 band1 vbp vss nmos_lvt nfin=1 l=21n
Ntg1p g1 bandb1 vbp vdd pmos_lvt nfin=1 l=21n
Nof1 g1 band1 vdd vdd pmos_lvt nfin=1 l=21n
Ntg2n g2 band2 vbp vss nmos_lvt nfin=1 l=21n
Ntg2p g2 bandb2 vbp vdd pmos_lvt nfin=1 l=21n
Nof2 g2 band2 vdd vdd pmos_lvt nfin=1 l=21n
Ntg3n g3 band3 vbp vss nmos_lvt nfin=1 l=21n
Ntg3p g3 bandb3 vbp vdd pmos_lvt nfin=1 l=21n
Nof3 g3 band3 vdd vdd pmos_lvt nfin=1 l=21n

* VBAND REPLICA
* Same weights in devices of four times the length, so the replica draws about a third
* of the band current.
Nrbase vband vbp vdd vdd pmos_lvt nfin=1 l=168n m=31   $ long L cuts the replica current
Nr0 vband g0 vdd vdd pmos_lvt nfin=1 l=168n m=3
Nr1 vband g1 vdd vdd pmos_lvt nfin=1 l=168n m=6
Nr2 vband g2 vdd vdd pmos_lvt nfin=1 l=168n m=13
Nr3 vband g3 vdd vdd pmos_lvt nfin=1 l=168n m=27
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
Cwg0 g0 vss {0.15f*wscale}
Cwg1 g1 vss {0.15f*wscale}
Cwg2 g2 vss {0.15f*wscale}
Cwg3 g3 vss {0.15f*wscale}
Cwbandb0 bandb0 vss {0.15f*wscale}
Cwbandb1 bandb1 vss {0.15f*wscale}
Cwbandb2 bandb2 vss {0.15f*wscale}
Cwbandb3 bandb3 vss {0.15f*wscale}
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
