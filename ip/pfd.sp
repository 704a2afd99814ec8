.subckt pfd ref div up upb dn dnb vdd vss

* REF SIDE
* Node xr is armed while ref is low and the reset is released. The half keeper
* holds it low after a reset until ref falls. upb falls before up rises and up
* falls before upb rises, so the two steering switches of the pump overlap and
* the pump tail never floats.
Nrp1 ra ref vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrp2 xr rst ra vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrn1 xr rst vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrk1 xrk xr vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nrk2 xrk xr vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nrk3 xr xrk vss vss nmos_lvt nfin=1 l=84n asej=1458a adej=1458a psej=54n pdej=54n $ weak keeper, loses to the arming stack
Nrp3 yr ref vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrp4 yr xr vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrn2 yr ref rm vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n $ stacked pull-down
Nrn3 rm xr vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n $ stacked pull-down
Nrp5 ur yr vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrn4 ur yr vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nrp6 upb ur vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ drives the 24-fin UP switch
Nrn5 upb ur vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ drives the 24-fin UP switch
Nrp7 ua yr vdd vdd pmos_lvt nfin=6 l=21n asej=8748a adej=8748a psej=324n pdej=324n $ series pull-up of the NOR
Nrp8 up upb ua vdd pmos_lvt nfin=6 l=21n asej=8748a adej=8748a psej=324n pdej=324n $ series pull-up of the NOR
Nrn6 up yr vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Nrn7 up upb vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n

* DIV SIDE
Ndp1 da div vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ndp2 xd rst da vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ndn1 xd rst vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ndk1 xdk xd vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ndk2 xdk xd vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ndk3 xd xdk vss vss nmos_lvt nfin=1 l=84n asej=1458a adej=1458a psej=54n pdej=54n $ weak keeper, loses to the arming stack
Ndp3 yd div vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ndp4 yd xd vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ndn2 yd div dm vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n $ stacked pull-down
Ndn3 dm xd vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n $ stacked pull-down
Ndp5 dr yd vdd vdd pmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ndn4 dr yd vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Ndp6 dnb dr vdd vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ same drive as upb
Ndn5 dnb dr vss vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ same drive as upb
Ndp7 dna yd vdd vdd pmos_lvt nfin=6 l=21n asej=8748a adej=8748a psej=324n pdej=324n $ series pull-up of the NOR
Ndp8 dn dnb dna vdd pmos_lvt nfin=6 l=21n asej=8748a adej=8748a psej=324n pdej=324n $ series pull-up of the NOR
Ndn6 dn yd vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n
Ndn7 dn dnb vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n

* RESET
* Both outputs high clear the two armed nodes. The junction loads of the
* stages alone hold the UP pulse at zero phase error near 40 ps, so the reset
* path has no delay stage.
Nsp1 rb up vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nsp2 rb dn vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Nsn1 rb up sm vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nsn2 sm dn vss vss nmos_lvt nfin=2 l=21n asej=2916a adej=2916a psej=108n pdej=108n
Nri1 rst rb vdd vdd pmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n $ drives four reset gates
Nri2 rst rb vss vss nmos_lvt nfin=3 l=21n asej=4374a adej=4374a psej=162n pdej=162n $ drives four reset gates

* WIRE LOAD
Cwra ra vss {0.15f*wscale}
Cwxr xr vss {0.15f*wscale}
Cwxrk xrk vss {0.15f*wscale}
Cwyr yr vss {0.15f*wscale}
Cwrm rm vss {0.15f*wscale}
Cwur ur vss {0.15f*wscale}
Cwua ua vss {0.15f*wscale}
Cwup up vss {0.15f*wscale}
Cwupb upb vss {0.15f*wscale}
Cwda da vss {0.15f*wscale}
Cwxd xd vss {0.15f*wscale}
Cwxdk xdk vss {0.15f*wscale}
Cwyd yd vss {0.15f*wscale}
Cwdm dm vss {0.15f*wscale}
Cwdr dr vss {0.15f*wscale}
Cwdna dna vss {0.15f*wscale}
Cwdn dn vss {0.15f*wscale}
Cwdnb dnb vss {0.15f*wscale}
Cwrb rb vss {0.15f*wscale}
Cwsm sm vss {0.15f*wscale}
Cwrst rst vss {0.15f*wscale}

.ends pfd
