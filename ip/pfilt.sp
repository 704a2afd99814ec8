.subckt pfilt vp vmid preset vdd vss

* PROPORTIONAL NODE
Rp vp vmid {4k*rscale}
Cp vp vss {0.8p*cscale}

* MID-RAIL REFERENCE
* Pump ripple returns through Rp into vmid, so the divider is decoupled
* heavily to keep vmid within half a millivolt.
Rtop vdd vmid {10k*rscale}
Rbot vmid vss {10k*rscale}
Cmid vmid vss {10p*cscale}

* PRESET SWITCH
Npi1 presetb preset vdd vdd pmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Npi2 presetb preset vss vss nmos_lvt nfin=1 l=21n asej=1458a adej=1458a psej=54n pdej=54n
Ntn vp preset vmid vss nmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ a few hundred ohms beside Rp
Ntp vp presetb vmid vdd pmos_lvt nfin=4 l=21n asej=5832a adej=5832a psej=216n pdej=216n $ a few hundred ohms beside Rp

* WIRE LOAD
Cwvmid vmid vss {0.15f*wscale}
Cwpresetb presetb vss {0.15f*wscale}

.ends pfilt
