.subckt dcc_cmp clk_out clk_outb clk q vdd vss

* AVERAGING FILTERS
Rp1 clk_out ap1 {10k*rscale}
Cp1 ap1 vss {200f*cscale}
Rp2 ap1 avgp {5k*rscale}
Cp2 avgp vss {400f*cscale} $ large against the input pair kickback
Rn1 clk_outb an1 {10k*rscale}
Cn1 an1 vss {200f*cscale}
Rn2 an1 avgn {5k*rscale}
Cn2 avgn vss {400f*cscale} $ large against the input pair kickback

* STRONGARM LATCH
Ntail tail clk vss vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n
Ninp xp avgp tail vss nmos_lvt nfin=512 l=21n asej=746496a adej=746496a psej=27648n pdej=27648n $ input pair sets the offset, 1.6 mV rms
Ninn xn avgn tail vss nmos_lvt nfin=512 l=21n asej=746496a adej=746496a psej=27648n pdej=27648n $ input pair sets the offset, 1.6 mV rms
Nlnp outn outp xp vss nmos_lvt nfin=96 l=21n asej=139968a adej=139968a psej=5184n pdej=5184n $ latch offset divided by the input gain
Nlnn outp outn xn vss nmos_lvt nfin=96 l=21n asej=139968a adej=139968a psej=5184n pdej=5184n $ latch offset divided by the input gain
Nlpp outn outp vdd vdd pmos_lvt nfin=48 l=21n asej=69984a adej=69984a psej=2592n pdej=2592n $ latch offset divided by the input gain
Nlpn outp outn vdd vdd pmos_lvt nfin=48 l=21n asej=69984a adej=69984a psej=2592n pdej=2592n $ latch offset divided by the input gain
Nrop outn clk vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nron outp clk vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nrxp xp clk vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nrxn xn clk vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n

* SR LATCH
Nsp1 q outn vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nsp2 q qb vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nsn1 q outn sq vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nsn2 sq qb vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrp1 qb outp vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrp2 qb q vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrn1 qb outp rq vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrn2 rq q vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* WIRE LOAD
Cwap1 ap1 vss {0.15f*wscale}
Cwavgp avgp vss {0.15f*wscale}
Cwan1 an1 vss {0.15f*wscale}
Cwavgn avgn vss {0.15f*wscale}
Cwtail tail vss {0.15f*wscale}
Cwxp xp vss {0.15f*wscale}
Cwxn xn vss {0.15f*wscale}
Cwoutp outp vss {0.15f*wscale}
Cwoutn outn vss {0.15f*wscale}
Cwsq sq vss {0.15f*wscale}
Cwrq rq vss {0.15f*wscale}
Cwq q vss {0.15f*wscale}
Cwqb qb vss {0.15f*wscale}

.ends dcc_cmp
