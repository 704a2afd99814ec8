.subckt div58 ck nsel0 nsel1 q vdd vss

* SELECT COMPLEMENTS
Npsel0 n0b nsel0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnsel0 n0b nsel0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npsel1 n1b nsel1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnsel1 n1b nsel1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* STATE FLIP-FLOPS
* The counter runs up from 3 - nsel to 7 and reloads, so every state reaches the loop and no
* reset is needed. Each TSPC stage inverts, so s0 to s2 hold the complement of the state.
Np0a x0p d0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np0b x0 ck x0p vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn0a x0 d0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np0c y0 ck vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn0b y0 x0 y0n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn0c y0n ck vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np0d s0 y0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn0d s0 ck s0n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn0e s0n y0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np1a x1p d1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np1b x1 ck x1p vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn1a x1 d1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np1c y1 ck vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn1b y1 x1 y1n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn1c y1n ck vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np1d s1 y1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn1d s1 ck s1n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn1e s1n y1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np2a x2p d2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np2b x2 ck x2p vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn2a x2 d2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np2c y2 ck vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn2b y2 x2 y2n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn2c y2n ck vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Np2d s2 y2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn2d s2 ck s2n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nn2e s2n y2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* TRUE STATE
Npb0 b0 s0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnb0 b0 s0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npb1 b1 s1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnb1 b1 s1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npb2 b2 s2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnb2 b2 s2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* BIT 0 NEXT STATE
Npt00 t0 b1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npt01 t0 b2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npt02 t0 n0b vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnt00 t0 b1 t0_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnt01 t0_1 b2 t0_2 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnt02 t0_2 n0b vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npd00 d0 b0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npd01 d0 t0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnd00 d0 b0 d0_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnd01 d0_1 t0 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* BIT 1 NEXT STATE
Npu1a0 u1a b2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npu1a1 u1a n1b vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnu1a0 u1a b2 u1a_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnu1a1 u1a_1 n1b vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npu10 u1 b1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npu11 u1 u1a vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnu10 u1 b1 u1_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnu11 u1_1 u1a vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npm10 m1 b0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npm11 m1 u1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnm10 m1 b0 m1_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnm11 m1_1 u1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npm20 m2 s0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npm21 m2 b1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnm20 m2 s0 m2_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnm21 m2_1 b1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npd10 d1 m1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npd11 d1 m2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnd10 d1 m1 d1_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnd11 d1_1 m2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* BIT 2 NEXT STATE
Npa20 a2 b0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npa21 a2 b1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nna20 a2 b0 a2_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nna21 a2_1 b1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nph20 h2 b2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nph21 h2 a2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnh20 h2 b2 h2_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnh21 h2_1 a2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npk20 k2 s2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npk21 k2 b0 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npk22 k2 b1 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnk20 k2 s2 k2_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnk21 k2_1 b0 k2_2 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnk22 k2_2 b1 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npd20 d2 h2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npd21 d2 k2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnd20 d2 h2 d2_1 vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nnd21 d2_1 k2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* OUTPUT
* q is bit 2, high for states 4 to 7, so it rises once per loop.
Npq q s2 vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ drives the PFD and a logic input
Nnq q s2 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ drives the PFD and a logic input

* WIRE LOAD
Cwn0b n0b vss {0.15f*wscale}
Cwn1b n1b vss {0.15f*wscale}
Cwx0p x0p vss {0.15f*wscale}
Cwx0 x0 vss {0.15f*wscale}
Cwy0 y0 vss {0.15f*wscale}
Cwy0n y0n vss {0.15f*wscale}
Cws0 s0 vss {0.15f*wscale}
Cws0n s0n vss {0.15f*wscale}
Cwx1p x1p vss {0.15f*wscale}
Cwx1 x1 vss {0.15f*wscale}
Cwy1 y1 vss {0.15f*wscale}
Cwy1n y1n vss {0.15f*wscale}
Cws1 s1 vss {0.15f*wscale}
Cws1n s1n vss {0.15f*wscale}
Cwx2p x2p vss {0.15f*wscale}
Cwx2 x2 vss {0.15f*wscale}
Cwy2 y2 vss {0.15f*wscale}
Cwy2n y2n vss {0.15f*wscale}
Cws2 s2 vss {0.15f*wscale}
Cws2n s2n vss {0.15f*wscale}
Cwb0 b0 vss {0.15f*wscale}
Cwb1 b1 vss {0.15f*wscale}
Cwb2 b2 vss {0.15f*wscale}
Cwt0 t0 vss {0.15f*wscale}
Cwt0_1 t0_1 vss {0.15f*wscale}
Cwt0_2 t0_2 vss {0.15f*wscale}
Cwd0 d0 vss {0.15f*wscale}
Cwd0_1 d0_1 vss {0.15f*wscale}
Cwu1a u1a vss {0.15f*wscale}
Cwu1a_1 u1a_1 vss {0.15f*wscale}
Cwu1 u1 vss {0.15f*wscale}
Cwu1_1 u1_1 vss {0.15f*wscale}
Cwm1 m1 vss {0.15f*wscale}
Cwm1_1 m1_1 vss {0.15f*wscale}
Cwm2 m2 vss {0.15f*wscale}
Cwm2_1 m2_1 vss {0.15f*wscale}
Cwd1 d1 vss {0.15f*wscale}
Cwd1_1 d1_1 vss {0.15f*wscale}
Cwa2 a2 vss {0.15f*wscale}
Cwa2_1 a2_1 vss {0.15f*wscale}
Cwh2 h2 vss {0.15f*wscale}
Cwh2_1 h2_1 vss {0.15f*wscale}
Cwk2 k2 vss {0.15f*wscale}
Cwk2_1 k2_1 vss {0.15f*wscale}
Cwk2_2 k2_2 vss {0.15f*wscale}
Cwd2 d2 vss {0.15f*wscale}
Cwd2_1 d2_1 vss {0.15f*wscale}
Cwq q vss {0.15f*wscale}

.ends div58
