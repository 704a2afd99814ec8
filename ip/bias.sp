.subckt bias vdd vss vbn vbp

* VBP DIODE
* Every ring leg mirrors this diode, so its own threshold offset sets most of the ring's
* current spread. 1600 fins in weak inversion keep that near 2 % rms.
Nd vbp vbp vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=400   $ 108 uA at tt, 67 nA a fin

* PTAT LOOP
* Weak-inversion pair with degeneration, current as T/R. Half of the diode current is
* fed back, so the logarithm is ln 8 and a mirror error of x % moves the loop by x/2 %.
Np1 nd vbp vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=200   $ half of the diode, 800 fins for the log's ratio
Nn1 nd nd vss vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=400     $ 1600 fins keep the pair offset under 0.6 mV
Nn2 vbp nd src vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=1600   $ ratio 4 in density
Rdeg src vss {450*rscale}

* CTAT LOOP
* Nc1 holds its own gate-source voltage across Rvgs through the follower Nc2, so this
* current goes as Vgs/R and falls with temperature.
Npc cb vbp vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=50
Nc1 cb ca vss vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=32      $ 128 fins, offset under 1 % of its Vgs
Nc2 vbp cb ca vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=400     $ wide follower keeps cb under vdd less 0.15 V
Rvgs ca vss {6k*rscale}

* VBN OUTPUT BRANCH
Np3 vbn vbp vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=25   $ 7 uA at tt
Nn3 vbn vbn vss vss nmos_lvt nfin=2 l=168n asej=2916a adej=2916a psej=108n pdej=108n        $ long and narrow, so vbn sits near 0.45 V for the start-up sense

* START-UP LEG
* kick stays high while vbn is near 0 and pulls vbp down until both loops conduct.
Nsu1 vbp kick vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nsu2 kick vbn vdd vdd pmos_lvt nfin=1 l=84n asej=1458a adej=1458a psej=54n pdej=54n      $ weak pull-up, under 1 uA once running
Nsu3 kick vbn vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n

* WIRE LOAD
Cwvbn vbn vss {0.15f*wscale}
Cwvbp vbp vss {0.15f*wscale}
Cwnd nd vss {0.15f*wscale}
Cwsrc src vss {0.15f*wscale}
Cwca ca vss {0.15f*wscale}
Cwcb cb vss {0.15f*wscale}
Cwkick kick vss {0.15f*wscale}
.ends
