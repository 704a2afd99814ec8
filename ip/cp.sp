.subckt cp up upb vp vband en vdd vss

* ENABLE
Nei1 enb en vdd vdd pmos_lvt nfin=1 l=21n
Nei2 enb en vss vss nmos_lvt nfin=1 l=21n
Neo1 pg en vdd vdd pmos_lvt nfin=2 l=21n $ parks the source mirror off
Neo2 ng enb vss vss nmos_lvt nfin=2 l=21n $ parks the sink mirror off

* REFERENCE LEG
Nref nr vband vss vss nmos_lvt nfin=2 l=42n m=3 $ three band units set Icp
Nen pg en nr vss nmos_lvt nfin=16 l=21n m=2 $ wide so nr stays near 0.35 V
Npd pg pg spd vdd pmos_lvt nfin=8 l=42n m=32 $ 256 fins for matching
Rpd vdd spd {1.1k*rscale}
Cpg pg vdd {200f*cscale}

* UP SOURCE AND STEERING
Npu tail pg spu vdd pmos_lvt nfin=8 l=42n m=32 $ matches Npr
Rpu vdd spu {1.1k*rscale}
Nsu vp upb tail vdd pmos_lvt nfin=24 l=21n $ low drop at 75 uA
Nsd dump up tail vdd pmos_lvt nfin=24 l=21n $ same as Nsu

* SINK REPLICA
* The 20:1 step is taken in the sink mirror so the small device sits on a
* DC node and the switched tail keeps one large source.
Npr rd pg spr vdd pmos_lvt nfin=8 l=42n m=32 $ replica of Npu
Rpr vdd spr {1.1k*rscale}
Nrs ng vss rd vdd pmos_lvt nfin=24 l=21n $ replica of Nsu, so Npr sees the tail voltage
Nnd ng ng snd vss nmos_lvt nfin=8 l=42n m=160 $ 20 times Nns
Rnd snd vss {1.5k*rscale}
Nns vp ng sns vss nmos_lvt nfin=8 l=42n m=8 $ 64 fins for matching
Rns sns vss {30k*rscale}

* DUMP BUFFER
* The dump node only has to be back at vp before the next UP pulse, so it is
* held by a capacitor through the pulse and the amplifier can stay slow.
Nb1 o1 dump bt vss nmos_lvt nfin=16 l=42n m=2 $ 32 fins, about 6 mV of offset
Nb2 o2 vp bt vss nmos_lvt nfin=16 l=42n m=2 $ 32 fins, about 6 mV of offset
Rbt bt vss {6k*rscale}
Nb3 o1 o1 vdd vdd pmos_lvt nfin=4 l=42n
Nb4 o2 o1 vdd vdd pmos_lvt nfin=4 l=42n
Nb5 dump o2 vss vss nmos_lvt nfin=8 l=21n $ sinks the whole dumped current
Nb6 dump pg sb vdd pmos_lvt nfin=8 l=42n m=4 $ one eighth of Icp keeps Nb5 on
Rb6 vdd sb {8.8k*rscale}
Cc o2 dump {200f*cscale}
Cdump dump vss {500f*cscale}

* WIRE LOAD
Cwvp vp vss {0.15f*wscale}
Cwenb enb vss {0.15f*wscale}
Cwpg pg vss {0.15f*wscale}
Cwng ng vss {0.15f*wscale}
Cwnr nr vss {0.15f*wscale}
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
