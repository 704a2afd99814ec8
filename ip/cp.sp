.subckt cp up upb vp vband en vdd vss

* ENABLE
Nei1 enb en vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nei2 enb en vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Neo1 pg en vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ parks the source mirror off
Neo2 ng enb vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ parks the sink mirror off

* REFERENCE LEG
* A stack of six band devices with 36 in parallel carries six band units
* (150 uA at the 4.8 GHz band), and its 432 fins hold Icp to about 1.1 % rms.
Nrf1 nr vband r1 vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=36
Nrf2 r1 vband r2 vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=36
Nrf3 r2 vband r3 vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=36
Nrf4 r3 vband r4 vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=36
Nrf5 r4 vband r5 vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=36
Nrf6 r5 vband vss vss nmos_lvt nfin=2 l=42n asej=2916a adej=2916a psej=108n pdej=108n m=36
Nen pg en nr vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n m=4 $ wide so nr stays near 0.35 V
Npd pg pg spd vdd pmos_lvt nfin=8 l=42n asej=11664a adej=11664a psej=432n pdej=432n m=64 $ 512 fins for matching
Rpd vdd spd {0.55k*rscale}
Cpg pg vdd {400f*cscale}

* UP SOURCE AND STEERING
Npu tail pg spu vdd pmos_lvt nfin=8 l=42n asej=11664a adej=11664a psej=432n pdej=432n m=64 $ matches Npr
Rpu vdd spu {0.55k*rscale}
Nsu vp upb tail vdd pmos_lvt nfin=24 l=21n asej=34992a adej=34992a psej=1296n pdej=1296n $ low drop at 150 uA
Nsd dump up tail vdd pmos_lvt nfin=24 l=21n asej=34992a adej=34992a psej=1296n pdej=1296n $ same as Nsu

* SINK REPLICA
* The 20:1 step is taken in the sink mirror so the small device sits on a
* DC node and the switched tail keeps one large source.
Npr rd pg spr vdd pmos_lvt nfin=8 l=42n asej=11664a adej=11664a psej=432n pdej=432n m=64 $ replica of Npu
Rpr vdd spr {0.55k*rscale}
Nrs ng vss rd vdd pmos_lvt nfin=24 l=21n asej=34992a adej=34992a psej=1296n pdej=1296n $ replica of Nsu, so Npr sees the tail voltage
Nnd ng ng snd vss nmos_lvt nfin=8 l=42n asej=11664a adej=11664a psej=432n pdej=432n m=320 $ 20 times Nns
Rnd snd vss {0.75k*rscale}
Nns vp ng sns vss nmos_lvt nfin=8 l=42n asej=11664a adej=11664a psej=432n pdej=432n m=16 $ 128 fins for matching
Rns sns vss {15k*rscale}

* DUMP BUFFER
* The dump node only has to be back at vp before the next UP pulse, so it is
* held by a capacitor through the pulse and the amplifier can stay slow.
Nb1 o1 dump bt vss nmos_lvt nfin=16 l=42n asej=23328a adej=23328a psej=864n pdej=864n m=2 $ 32 fins, about 6 mV of offset
Nb2 o2 vp bt vss nmos_lvt nfin=16 l=42n asej=23328a adej=23328a psej=864n pdej=864n m=2 $ 32 fins, about 6 mV of offset
Rbt bt vss {6k*rscale}
Nb3 o1 o1 vdd vdd pmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n
Nb4 o2 o1 vdd vdd pmos_lvt nfin=4 l=42n asej=5832a adej=5832a psej=216n pdej=216n
Nb5 dump o2 vss vss nmos_lvt nfin=16 l=21n asej=23328a adej=23328a psej=864n pdej=864n $ sinks the whole dumped current
Nb6 dump pg sb vdd pmos_lvt nfin=8 l=42n asej=11664a adej=11664a psej=432n pdej=432n m=8 $ one eighth of Icp keeps Nb5 on
Rb6 vdd sb {4.4k*rscale}
Cc o2 dump {200f*cscale}
Cdump dump vss {1000f*cscale}

* PUMP OFF
* With en low the dump buffer loses its pull-up, so its output is parked off
* and the dump node is tied to vp instead. The PFD keeps running while the
* sampler is trimmed, and a dump node left far from vp would share its 500 fF
* with vp at every UP edge. The parked output keeps the tie from drawing the
* buffer's offset current out of vp through the preset switch.
Neo3 o2 enb vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n $ parks the dump buffer's output off
Nof1 dump enb vp vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ carries no current once settled, so it can be small
Nof2 dump en vp vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n

* WIRE LOAD
Cwvp vp vss {0.15f*wscale}
Cwenb enb vss {0.15f*wscale}
Cwpg pg vss {0.15f*wscale}
Cwng ng vss {0.15f*wscale}
Cwnr nr vss {0.15f*wscale}
Cwr1 r1 vss {0.15f*wscale}
Cwr2 r2 vss {0.15f*wscale}
Cwr3 r3 vss {0.15f*wscale}
Cwr4 r4 vss {0.15f*wscale}
Cwr5 r5 vss {0.15f*wscale}
Cwspd spd vss {0.15f*wscale}
Cwspu spu vss {0.15f*wscale}
Cwtail tail vss {0.15f*wscale}
Cwdump dump vss {0.15f*wscale}
Cwspr spr vss {0.15f*wscale}
Cwrd rd vss {0.15f*wscale}
Cwsnd snd vss {0.15f*wscale}
Cwsns sns vss {0.15f*wscale}
Cwo1 o1 vss {0.15f*wscale}
Cwo2 o2 vss {0.15f*wscale}
Cwbt bt vss {0.15f*wscale}
Cwsb sb vss {0.15f*wscale}

.ends cp
