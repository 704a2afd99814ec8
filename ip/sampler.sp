.subckt sampler clk vp vmid trim0 trim1 trim2 trim3 q vdd vss

* CLOCK
* The latch evaluates while clk is low, so it decides on the falling edge.
Nk1 k1 clk vdd vdd pmos_lvt nfin=2 l=21n
Nk2 k1 clk vss vss nmos_lvt nfin=2 l=21n
Nk3 k2 k1 vdd vdd pmos_lvt nfin=4 l=21n
Nk4 k2 k1 vss vss nmos_lvt nfin=4 l=21n
Nk5 ev k2 vdd vdd pmos_lvt nfin=8 l=21n $ drives the tail and four precharge gates
Nk6 ev k2 vss vss nmos_lvt nfin=8 l=21n $ drives the tail and four precharge gates

* STRONGARM LATCH
Nin1 p1 vp tl vss nmos_lvt nfin=16 l=21n m=4 $ 64 fins, offset near 4 mV with little kickback
Nin2 p2 vmid tl vss nmos_lvt nfin=16 l=21n m=4 $ 64 fins, offset near 4 mV with little kickback
Ntl tl ev vss vss nmos_lvt nfin=16 l=21n m=2
Nc1 o1 o2 p1 vss nmos_lvt nfin=4 l=21n
Nc2 o2 o1 p2 vss nmos_lvt nfin=4 l=21n
Nl1 o1 o2 vdd vdd pmos_lvt nfin=4 l=21n
Nl2 o2 o1 vdd vdd pmos_lvt nfin=4 l=21n
Nr1 o1 ev vdd vdd pmos_lvt nfin=4 l=21n
Nr2 o2 ev vdd vdd pmos_lvt nfin=4 l=21n
Nr3 p1 ev vdd vdd pmos_lvt nfin=8 l=21n
Nr4 p2 ev vdd vdd pmos_lvt nfin=8 l=21n

* OFFSET TRIM
* Switched input fingers beside the pair. Bits 0 to 2 add 2, 4 and 8 fins on
* the vp side when set and bit 3 adds 16 fins on the vmid side when clear, so
* code 8 is balanced. An always-off finger evens the drain load of p1 and p2.
Nti0 tb3 trim3 vdd vdd pmos_lvt nfin=1 l=21n
Nti1 tb3 trim3 vss vss nmos_lvt nfin=1 l=21n
Ntr0 p1 vp e0 vss nmos_lvt nfin=2 l=21n $ trim unit
Nte0 e0 trim0 tl vss nmos_lvt nfin=4 l=21n $ twice the finger, small drop
Ntr1 p1 vp e1 vss nmos_lvt nfin=4 l=21n $ two units
Nte1 e1 trim1 tl vss nmos_lvt nfin=8 l=21n $ twice the finger, small drop
Ntr2 p1 vp e2 vss nmos_lvt nfin=8 l=21n $ four units
Nte2 e2 trim2 tl vss nmos_lvt nfin=16 l=21n $ twice the finger, small drop
Ntr4 p1 vp e4 vss nmos_lvt nfin=2 l=21n $ dummy, evens the drain load
Nte4 e4 vss tl vss nmos_lvt nfin=4 l=21n $ dummy, always off
Ntr3 p2 vmid e3 vss nmos_lvt nfin=16 l=21n $ eight units
Nte3 e3 tb3 tl vss nmos_lvt nfin=32 l=21n $ twice the finger, small drop

* OUTPUT LATCH
* o1 and o2 see only inverter inputs whose outputs are low in every precharge,
* so the held decision cannot load one side more than the other.
Nb1 a1 o1 vdd vdd pmos_lvt nfin=2 l=21n
Nb2 a1 o1 vss vss nmos_lvt nfin=2 l=21n
Nb3 a2 o2 vdd vdd pmos_lvt nfin=2 l=21n
Nb4 a2 o2 vss vss nmos_lvt nfin=2 l=21n
Ns1 sa a1 vdd vdd pmos_lvt nfin=4 l=21n $ series pull-up of the NOR
Ns2 qb q sa vdd pmos_lvt nfin=4 l=21n $ series pull-up of the NOR
Ns3 qb a1 vss vss nmos_lvt nfin=2 l=21n
Ns4 qb q vss vss nmos_lvt nfin=2 l=21n
Ns5 sb a2 vdd vdd pmos_lvt nfin=4 l=21n $ series pull-up of the NOR
Ns6 q qb sb vdd pmos_lvt nfin=4 l=21n $ series pull-up of the NOR
Ns7 q a2 vss vss nmos_lvt nfin=2 l=21n
Ns8 q qb vss vss nmos_lvt nfin=2 l=21n

* WIRE LOAD
Cwk1 k1 vss {0.15f*wscale}
Cwk2 k2 vss {0.15f*wscale}
Cwev ev vss {0.15f*wscale}
Cwp1 p1 vss {0.15f*wscale}
Cwp2 p2 vss {0.15f*wscale}
Cwtl tl vss {0.15f*wscale}
Cwo1 o1 vss {0.15f*wscale}
Cwo2 o2 vss {0.15f*wscale}
Cwtb3 tb3 vss {0.15f*wscale}
Cwe0 e0 vss {0.15f*wscale}
Cwe1 e1 vss {0.15f*wscale}
Cwe2 e2 vss {0.15f*wscale}
Cwe3 e3 vss {0.15f*wscale}
Cwe4 e4 vss {0.15f*wscale}
Cwa1 a1 vss {0.15f*wscale}
Cwa2 a2 vss {0.15f*wscale}
Cwq q vss {0.15f*wscale}
Cwqb qb vss {0.15f*wscale}
Cwsa sa vss {0.15f*wscale}
Cwsb sb vss {0.15f*wscale}

.ends sampler
