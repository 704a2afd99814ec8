.subckt sampler clk vp vmid trim0 trim1 trim2 trim3 trim4 q vdd vss

* CLOCK
* The latch evaluates while clk is low, so it decides on the falling edge.
Nk1 k1 clk vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nk2 k1 clk vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nk3 k2 k1 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nk4 k2 k1 vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nk5 ev k2 vdd vdd pmos_lvt nfin=12 l=21n asej=17496a adej=17496a psej=648n pdej=648n $ drives the tail and four precharge gates
Nk6 ev k2 vss vss nmos_lvt nfin=12 l=21n asej=17496a adej=17496a psej=648n pdej=648n $ drives the tail and four precharge gates

* STRONGARM LATCH
Nin1 p1 vp tl vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n m=12 $ 192 fins, so a 4-fin unit moves the threshold about 0.66 mV
Nin2 p2 vmid tl vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n m=12 $ 192 fins, so a 4-fin unit moves the threshold about 0.66 mV
Ntl tl ev vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n m=4 $ scaled with the pair
Nc1 o1 o2 p1 vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nc2 o2 o1 p2 vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nl1 o1 o2 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nl2 o2 o1 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr1 o1 ev vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr2 o2 ev vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n
Nr3 p1 ev vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n
Nr4 p2 ev vdd vdd pmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n

* TRIM DECODER
* Bits 2 to 4 become seven thermometer lines. g1, g2, g3 and nb4 turn on the
* vmid-side segments below codes 4, 8, 12 and 16, and g5, g6 and g7 the vp-side
* segments from codes 20, 24 and 28. The widest exchange at any code step is
* then one segment against three units, not sixteen units against fifteen.

* bit inverters
Nv2p nb2 trim2 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nv2n nb2 trim2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nv3p nb3 trim3 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nv3n nb3 trim3 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nv4p nb4 trim4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nv4n nb4 trim4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* g1, below code 4
Ng1a x1a trim4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng1b x1b trim3 x1a vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng1c g1 trim2 x1b vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng1d g1 trim4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng1e g1 trim3 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng1f g1 trim2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* g2, below code 8
Ng2a x2 trim4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng2b g2 trim3 x2 vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng2c g2 trim4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng2d g2 trim3 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* g3, below code 12
Ng3a x3p trim4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng3b g3 trim3 x3p vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng3c g3 trim2 x3p vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng3d g3 trim4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng3e g3 trim3 x3n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng3f x3n trim2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* g5, from code 20
Ng5a x5p nb4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng5b g5 nb3 x5p vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng5c g5 nb2 x5p vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng5d g5 nb4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng5e g5 nb3 x5n vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng5f x5n nb2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* g6, from code 24
Ng6a x6 nb4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng6b g6 nb3 x6 vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng6c g6 nb4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng6d g6 nb3 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* g7, from code 28
Ng7a x7a nb4 vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng7b x7b nb3 x7a vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng7c g7 nb2 x7b vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng7d g7 nb4 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng7e g7 nb3 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ng7f g7 nb2 vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n

* OFFSET TRIM
* Switched input fingers beside the pair, each with its own series switch to
* the tail. Bits 0 and 1 add one and two units on the vp side and every segment
* is four units, so code 16 leaves both sides bare and is balanced. A one-unit
* finger that is always off gives each p node sixteen units of finger drain.
Ntr0 p1 vp e0 vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ trim unit
Nte0 e0 trim0 tl vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ twice the finger, small drop
Ntr1 p1 vp e1 vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ two units
Nte1 e1 trim1 tl vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ twice the finger, small drop
Ntd p1 vp ed vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ dummy unit
Nsd ed vss tl vss nmos_lvt nfin=8 l=21n asej=11664a adej=11664a psej=432n pdej=432n $ dummy, always off
Nf1 p2 vmid s1 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ segment of four units
Nh1 s1 g1 tl vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ twice the segment, small drop
Nf2 p2 vmid s2 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ segment of four units
Nh2 s2 g2 tl vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ twice the segment, small drop
Nf3 p2 vmid s3 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ segment of four units
Nh3 s3 g3 tl vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ twice the segment, small drop
Nf4 p2 vmid s4 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ segment of four units
Nh4 s4 nb4 tl vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ twice the segment, small drop
Nf5 p1 vp s5 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ segment of four units
Nh5 s5 g5 tl vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ twice the segment, small drop
Nf6 p1 vp s6 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ segment of four units
Nh6 s6 g6 tl vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ twice the segment, small drop
Nf7 p1 vp s7 vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ segment of four units
Nh7 s7 g7 tl vss nmos_lvt nfin=32 l=21n asej=46656a adej=46656a psej=1728n pdej=1728n $ twice the segment, small drop

* OUTPUT LATCH
* o1 and o2 see only inverter inputs whose outputs are low in every precharge,
* so the held decision cannot load one side more than the other.
Nb1 a1 o1 vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nb2 a1 o1 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nb3 a2 o2 vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nb4 a2 o2 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ns1 sa a1 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ series pull-up of the NOR
Ns2 qb q sa vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ series pull-up of the NOR
Ns3 qb a1 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ns4 qb q vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ns5 sb a2 vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ series pull-up of the NOR
Ns6 q qb sb vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ series pull-up of the NOR
Ns7 q a2 vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ns8 q qb vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n

* WIRE LOAD
Cwk1 k1 vss {0.15f*wscale}
Cwk2 k2 vss {0.15f*wscale}
Cwev ev vss {0.15f*wscale}
Cwp1 p1 vss {0.15f*wscale}
Cwp2 p2 vss {0.15f*wscale}
Cwtl tl vss {0.15f*wscale}
Cwo1 o1 vss {0.15f*wscale}
Cwo2 o2 vss {0.15f*wscale}
Cwnb2 nb2 vss {0.15f*wscale}
Cwnb3 nb3 vss {0.15f*wscale}
Cwnb4 nb4 vss {0.15f*wscale}
Cwx1a x1a vss {0.15f*wscale}
Cwx1b x1b vss {0.15f*wscale}
Cwg1 g1 vss {0.15f*wscale}
Cwx2 x2 vss {0.15f*wscale}
Cwg2 g2 vss {0.15f*wscale}
Cwx3p x3p vss {0.15f*wscale}
Cwx3n x3n vss {0.15f*wscale}
Cwg3 g3 vss {0.15f*wscale}
Cwx5p x5p vss {0.15f*wscale}
Cwx5n x5n vss {0.15f*wscale}
Cwg5 g5 vss {0.15f*wscale}
Cwx6 x6 vss {0.15f*wscale}
Cwg6 g6 vss {0.15f*wscale}
Cwx7a x7a vss {0.15f*wscale}
Cwx7b x7b vss {0.15f*wscale}
Cwg7 g7 vss {0.15f*wscale}
Cwe0 e0 vss {0.15f*wscale}
Cwe1 e1 vss {0.15f*wscale}
Cwed ed vss {0.15f*wscale}
Cws1 s1 vss {0.15f*wscale}
Cws2 s2 vss {0.15f*wscale}
Cws3 s3 vss {0.15f*wscale}
Cws4 s4 vss {0.15f*wscale}
Cws5 s5 vss {0.15f*wscale}
Cws6 s6 vss {0.15f*wscale}
Cws7 s7 vss {0.15f*wscale}
Cwa1 a1 vss {0.15f*wscale}
Cwa2 a2 vss {0.15f*wscale}
Cwq q vss {0.15f*wscale}
Cwqb qb vss {0.15f*wscale}
Cwsa sa vss {0.15f*wscale}
Cwsb sb vss {0.15f*wscale}

.ends sampler
