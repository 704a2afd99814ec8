.subckt div2 ck q qb vdd vss

* TSPC TOGGLE STAGE
* The stage output d is fed back as its own input, so it toggles from any start.
Np1 x1 d vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np2 x ck x1 vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn1 x d vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np3 y ck vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn2 y x y1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn3 y1 ck vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np4 d y vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn4 d ck d1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn5 d1 y vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* OUTPUT INVERTERS
Np5 q d vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ drives the div58 clock
Nn6 q d vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ drives the div58 clock
Np6 qb q vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nn7 qb q vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* WIRE LOAD
Cwx1 x1 vss {0.15f*wscale}
Cwx x vss {0.15f*wscale}
Cwy y vss {0.15f*wscale}
Cwy1 y1 vss {0.15f*wscale}
Cwd d vss {0.15f*wscale}
Cwd1 d1 vss {0.15f*wscale}
Cwq q vss {0.15f*wscale}
Cwqb qb vss {0.15f*wscale}

.ends div2
