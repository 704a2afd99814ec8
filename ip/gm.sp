.subckt gm vp vmid vband vring vdd vss

* RIPPLE POLE
* Gate capacitance instead of MIM capacitors. In these models it is larger at ff and smaller
* at ss, against the resistor spread, so the pole moves about 1.2:1 over the corners where
* R and C of the kit would move it 2:1. Only vp carries the pump ripple, so vmid drives its
* follower directly. A matching 16 kohm on vmid gave as much noise as Rfp, 0.7 ps of the
* ring feed's jitter at tt.
Rfp vp gp {16k*rscale}
Ncfpn vss gp vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=148
Ncfpp vdd gp vdd vdd pmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=148   $ PMOS beside NMOS keeps C flat over vp

* BIAS FROM VBAND
Nref pb vband vss vss nmos_lvt nfin=2 l=336n asej=2916a adej=2916a psej=108n pdej=108n m=32   $ 64 fins, about 2.5 % rms, long L keeps it near 150 uA
Npb pb pb spb vdd pmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=64
Rpb vdd spb {1k*rscale}
Npc nb pb spc vdd pmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=16
Rpc vdd spc {4k*rscale}
Nnb nb nb snb vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=384
Rnb snb vss {1.67k*rscale}
Nia xp nb sia vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=512        $ 1024 fins, each 1 % of sink current is 0.4 mV at the input
Ria sia vss {7.5k*rscale}
Nib xm nb sib vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=512
Rib sib vss {7.5k*rscale}

* FOLLOWERS
* Each PMOS follower runs at the fixed current of its sink, so the NMOS shunt below its
* source takes every change of current in Rdeg and Rtp. Gm is then 2/Rdeg + 1/Rtp, a
* resistor ratio with Rp, and the output is a difference of two 50 uA currents.
* The followers are fed by resistors rather than PMOS sources, because less than 0.2 V
* is left above them at ss and a resistor adds no threshold mismatch.
Rtp vdd sp {2.7k*rscale}
Rtm vdd sm {2.7k*rscale}
N1p xp gp sp vdd pmos_lvt nfin=4 l=336n asej=5832a adej=5832a psej=216n pdej=216n m=512       $ 2048 fins for 0.55 mV, long L lifts sp clear of the shunt at ss
N1m xm vmid sm vdd pmos_lvt nfin=4 l=336n asej=5832a adej=5832a psej=216n pdej=216n m=512
N2p sp xp s2p vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=256       $ 1024 fins with 65 mV of degeneration for matching
R2p s2p vss {1.3k*rscale}
N2m sm xm s2m vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=256
R2m s2m vss {1.3k*rscale}
Rdeg sp sm {16k*rscale}                                $ Gm·Rp near 1.9, because the ring's Kico is 2 to 2.5 times the plan's

* OUTPUT
N3p vring xp s3p vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=256       $ copies N2p 1:1
R3p s3p vss {1.3k*rscale}
N3m om xm s3m vss nmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n m=256
R3m s3m vss {1.3k*rscale}
Npd om om spd vdd pmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=256        $ 512 fins, degeneration limited by vring at ss
Rpd vdd spd {2k*rscale}
Npo vring om spo vdd pmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=256
Rpo vdd spo {2k*rscale}

* WIRE LOAD
Cwgp gp vss {0.15f*wscale}
Cwpb pb vss {0.15f*wscale}
Cwspb spb vss {0.15f*wscale}
Cwspc spc vss {0.15f*wscale}
Cwnb nb vss {0.15f*wscale}
Cwsnb snb vss {0.15f*wscale}
Cwsia sia vss {0.15f*wscale}
Cwsib sib vss {0.15f*wscale}
Cwxp xp vss {0.15f*wscale}
Cwxm xm vss {0.15f*wscale}
Cwsp sp vss {0.15f*wscale}
Cwsm sm vss {0.15f*wscale}
Cws2p s2p vss {0.15f*wscale}
Cws2m s2m vss {0.15f*wscale}
Cws3p s3p vss {0.15f*wscale}
Cws3m s3m vss {0.15f*wscale}
Cwom om vss {0.15f*wscale}
Cwspd spd vss {0.15f*wscale}
Cwspo spo vss {0.15f*wscale}
.ends
