.subckt bias vdd vss vbn vbp

* CORE DIODE
* The core sets the current and its temperature law. The ring takes its current from the
* output stage below, so the core's own noise reaches the legs only through the ring's filter.
Nc vbpc vbpc vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=400   $ 120 uA at tt, 75 nA a fin

* PTAT LOOP
* Weak-inversion pair with degeneration, current as T/R. Half of the diode current is
* fed back, so the logarithm is ln 8 and a mirror error of x % moves the loop by x/2 %.
Np1 nd vbpc vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=200   $ half of the diode, 800 fins for the log's ratio
Nn1 nd nd vss vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=400     $ 1600 fins keep the pair offset under 0.6 mV
Nn2 vbpc nd src vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=1600  $ ratio 4 in density
Rdeg src vss {560*rscale}

* CTAT LOOP
* Nc1 holds its own gate-source voltage across Rvgs through the follower Nc2, so this
* current goes as Vgs/R and falls with temperature. Its share is set so the core current
* rises 9 % from 0 to 105 C, because the ring at a fixed current runs faster hot in the
* low bands and slower hot in the top bands.
Npc cb vbpc vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=50
Nc1 cb ca vss vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=32      $ 128 fins, offset under 1 % of its Vgs
Nc2 vbpc cb ca vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=400    $ wide follower keeps cb under vdd less 0.15 V
Rvgs ca vss {4.2k*rscale}

* VBN OUTPUT BRANCH
Np3 vbn vbpc vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=25   $ 7 uA at tt
Nn3 vbn vbn vss vss nmos_lvt nfin=2 l=168n asej=2916a adej=2916a psej=108n pdej=108n        $ long and narrow, so vbn sits near 0.45 V for the start-up sense

* START-UP LEG
* kick stays high while vbn is near 0 and pulls vbpc down until both loops conduct.
Nsu1 vbpc kick vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nsu2 kick vbn vdd vdd pmos_lvt nfin=1 l=84n asej=1458a adej=1458a psej=54n pdej=54n      $ weak pull-up, under 1 uA once running
Nsu3 kick vbn vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n

* OUTPUT STAGE
* vbp is a diode of its own, eight times the core current and outside both loops, so it
* pulls the ring's 80 pF filter down from vdd and settles it within the bias wait while
* the bypass is closed (86 ns after the supply at ss). The core's loops
* would raise the diode's impedance about 1.7 times. The diode and the ring legs share
* one density and one degeneration (80 mV at tt), so the legs copy it by their fin ratio.
Npx nx vbpc vdd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=400
Rnx nx2 vss {100k/200*rscale}
Nnx nx nx nx2 vss nmos_lvt nfin=4 l=84n asej=5832a adej=5832a psej=216n pdej=216n m=200     $ 55 mV of degeneration for matching
Rny ny2 vss {100k/1600*rscale}
Nny vbp nx ny2 vss nmos_lvt nfin=4 l=84n asej=5832a adej=5832a psej=216n pdej=216n m=1600
Rd vdd sd {261k/3200*rscale}
Nd vbp vbp sd vdd pmos_lvt nfin=4 l=126n asej=5832a adej=5832a psej=216n pdej=216n m=3200   $ 980 uA at tt

* WIRE LOAD
Cwvbn vbn vss {0.15f*wscale}
Cwvbp vbp vss {0.15f*wscale}
Cwvbpc vbpc vss {0.15f*wscale}
Cwnd nd vss {0.15f*wscale}
Cwsrc src vss {0.15f*wscale}
Cwca ca vss {0.15f*wscale}
Cwcb cb vss {0.15f*wscale}
Cwkick kick vss {0.15f*wscale}
Cwnx nx vss {0.15f*wscale}
Cwnx2 nx2 vss {0.15f*wscale}
Cwny2 ny2 vss {0.15f*wscale}
Cwsd sd vss {0.15f*wscale}
.ends
