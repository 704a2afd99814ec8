.subckt bias vdd vss vbn vbp

* CONSTANT-GM CORE
Nn1 nd nd vss vss nmos_lvt nfin=2 l=42n m=2      $ 5 uA in 4 fins, weak inversion
Nn2 vbp nd src vss nmos_lvt nfin=2 l=42n m=32    $ ratio 32 over the 5 uA side
Rdeg src vss {6.9k*rscale}
Np1 nd vbp vdd vdd pmos_lvt nfin=1 l=42n         $ half unit, 5 uA
Np2 vbp vbp vdd vdd pmos_lvt nfin=2 l=42n        $ vbp unit, 10 uA

* VBN OUTPUT BRANCH
Np3 vbn vbp vdd vdd pmos_lvt nfin=2 l=42n
Nn3 vbn vbn vss vss nmos_lvt nfin=2 l=42n        $ vbn unit, 10 uA

* START-UP LEG
* kick stays high while vbn is near 0 and pulls vbp down until the core conducts.
Nsu1 vbp kick vss vss nmos_lvt nfin=1 l=21n
Nsu2 kick vbn vdd vdd pmos_lvt nfin=1 l=84n      $ weak pull-up, under 1 uA once running
Nsu3 kick vbn vss vss nmos_lvt nfin=2 l=42n

* WIRE LOAD
Cwvbn vbn vss {0.15f*wscale}
Cwvbp vbp vss {0.15f*wscale}
Cwnd nd vss {0.15f*wscale}
Cwsrc src vss {0.15f*wscale}
Cwkick kick vss {0.15f*wscale}
.ends
