# gm: headroom of an NMOS follower at mid-rail

## What failed

The first follower version used NMOS followers with their gates on vp and vmid and NMOS shunts from their sources to vss, with PMOS sources feeding the followers' drains. Its standing current was good (−1.8 to +1.0 LSB over four seeds at tt), but it was not linear. In scratch DC sweeps of gm alone the incremental Gm at −40 and +40 mV of vp − vmid was +43 % and −26 % of its balance value at tt, and +69 % and −50 % at ss.

## Cause

The followers' sources sat only 0.19 V (tt) to 0.21 V (ss) above vss, and the vp side source moves with vp. At −40 mV the shunt on the vp side carries about 1.5 times its balance current while its drain falls 40 mV, so it enters triode and the output device that copies it, whose drain is on vring, carries more than its share. At +40 mV the shunt current falls, its gate falls with it, and the follower's drain-source voltage goes under 0.08 V, so the loop loses its gain. Adding both conditions, the NMOS follower needs its threshold less the shunt's saturation voltage to exceed about 0.16 V plus the shunt's degeneration, which does not hold hot at ss.

## Fix

PMOS followers, whose sources sit near 0.5 V, with the NMOS shunts below them and the follower current held by NMOS sinks on the drain side. The shunt then has 0.3 V or more across it and room for its degeneration. The followers are fed from vdd through resistors. Long followers (336 nm) keep the source high enough at ss and 105 °C, where the source-gate voltage is only about 0.12 V.

## Run that showed the fix

The same sweep on the present gm gives −0.2 % and −3.8 % at tt, −3.8 % and −6.7 % at ss, and 0.0 % and −2.0 % at ff. At ss and 0 °C, a crossing outside CI, the +40 mV side still falls 21.7 %, because the source-gate voltage there rises to 0.2 V and the current fed through Rtp drops to 40 µA.
