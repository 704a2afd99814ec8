.subckt gm vp vmid vband vring vdd vss

* RIPPLE POLE
Rfp vp gp {10k*rscale}
Rfm vmid gn {10k*rscale}
Cfp gp vss {133f*cscale}                            $ 120 MHz with 10 kOhm at tt
Cfm gn vss {133f*cscale}

* TAIL BIAS FROM VBAND
Nref pd vband vss vss nmos_lvt nfin=2 l=42n          $ one vband unit
Npd pd pd vdd vdd pmos_lvt nfin=2 l=42n m=2
Npt tb pd vdd vdd pmos_lvt nfin=2 l=42n m=2
Ntb tb tb vss vss nmos_lvt nfin=2 l=42n m=32     $ low density, tails need under 100 mV
Nt1 s1 tb vss vss nmos_lvt nfin=2 l=42n m=32
Nt2 s2 tb vss vss nmos_lvt nfin=2 l=42n m=32

* DEGENERATED PAIR
* NMOS input because a PMOS pair near mid-rail would leave its tail under 50 mV at 0.665 V.
N1 d1 gp s1 vss nmos_lvt nfin=4 l=42n m=64         $ weak inversion lifts the sources for the tails
N2 d2 gn s2 vss nmos_lvt nfin=4 l=42n m=64
Rdeg s1 s2 {12k*rscale}

* OUTPUT
* The input side sources three times its current into vring and the reference side sinks
* the same, so gm adds no standing current to vring and the frequency plan rests on the
* band legs alone.
Nd1 d1 d1 vdd vdd pmos_lvt nfin=2 l=42n m=8
Nd2 d2 d2 vdd vdd pmos_lvt nfin=2 l=42n m=8
Nout vring d1 vdd vdd pmos_lvt nfin=2 l=42n m=24
Nq e d2 vdd vdd pmos_lvt nfin=2 l=42n m=24
Ne e e vss vss nmos_lvt nfin=2 l=42n m=6
Nsink vring e vss vss nmos_lvt nfin=2 l=42n m=6

* WIRE LOAD
Cwgp gp vss {0.15f*wscale}
Cwgn gn vss {0.15f*wscale}
Cwpd pd vss {0.15f*wscale}
Cwtb tb vss {0.15f*wscale}
Cws1 s1 vss {0.15f*wscale}
Cws2 s2 vss {0.15f*wscale}
Cwd1 d1 vss {0.15f*wscale}
Cwd2 d2 vss {0.15f*wscale}
Cwe e vss {0.15f*wscale}
.ends
