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
Ntail tail clk vss vss nmos_lvt nfin=32 l=21n
Ninp xp avgp tail vss nmos_lvt nfin=512 l=21n $ input pair sets the offset, 1.6 mV rms
Ninn xn avgn tail vss nmos_lvt nfin=512 l=21n $ input pair sets the offset, 1.6 mV rms
Nlnp outn outp xp vss nmos_lvt nfin=96 l=21n $ latch offset divided by the input gain
Nlnn outp outn xn vss nmos_lvt nfin=96 l=21n $ latch offset divided by the input gain
Nlpp outn outp vdd vdd pmos_lvt nfin=48 l=21n $ latch offset divided by the input gain
Nlpn outp outn vdd vdd pmos_lvt nfin=48 l=21n $ latch offset divided by the input gain
Nrop outn clk vdd vdd pmos_lvt nfin=4 l=21n
Nron outp clk vdd vdd pmos_lvt nfin=4 l=21n
Nrxp xp clk vdd vdd pmos_lvt nfin=4 l=21n
Nrxn xn clk vdd vdd pmos_lvt nfin=4 l=21n

* SR LATCH
Nsp1 q outn vdd vdd pmos_lvt nfin=2 l=21n
Nsp2 q qb vdd vdd pmos_lvt nfin=2 l=21n
Nsn1 q outn sq vss nmos_lvt nfin=2 l=21n
Nsn2 sq qb vss vss nmos_lvt nfin=2 l=21n
Nrp1 qb outp vdd vdd pmos_lvt nfin=2 l=21n
Nrp2 qb q vdd vdd pmos_lvt nfin=2 l=21n
Nrn1 qb outp rq vss nmos_lvt nfin=2 l=21n
Nrn2 rq q vss vss nmos_lvt nfin=2 l=21n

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
