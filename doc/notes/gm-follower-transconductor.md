# gm: follower transconductor

gm turns vp − vmid into ring current. Each input drives a PMOS source follower whose current is held at about 13 µA by its own NMOS sink. An NMOS shunt below the follower's source closes a local loop with it, so the follower's source tracks its gate and the shunt carries every change of current in the resistors at that source. The source of the vp side sees two resistors: Rdeg (2.3 kΩ) to the vmid side and Rtp (2.7 kΩ) from vdd. The shunt currents, about 50 µA each at balance, are copied 1:1 by degenerated NMOS mirrors. The vp side sinks its copy from vring, and the vmid side goes through a PMOS mirror and sources into vring. So

Gm ≈ 2/Rdeg + 1/Rtp,

a ratio of resistors with Rp. The finite gain of the follower loop and the output conductance of the mirrors leave Gm about 5 % under this value at tt and 8 % under at ss, and Rdeg is set for Gm·Rp = 4.7 at tt.

The ripple pole is Rfp (10 kΩ) against gate capacitance on gp, NMOS to vss beside PMOS to vdd. The vmid side has the same network, so common-mode coupling from vdd cancels in the output.

## Ports

| Port | Direction | Use |
|---|---|---|
| vp | in | proportional node |
| vmid | in | mid-rail reference |
| vband | in | band bias, sets the follower sinks through a 64-fin reference device (about 150 µA at tt) |
| vring | out | current into the ring supply node |
| vdd, vss | supply | |

## Why followers

The old pair took its output as the difference of two 75 µA mirror outputs, and at Gm·Rp = 4.7 with gm·Rdeg/2 near 4 that difference would have grown to about 200 µA on each side. Here the standing output of each side is only about twice the current that ±40 mV asks for, because the follower loop, not the input device, sets the linearity. The followers are PMOS so that their sources sit near 0.5 V, which leaves room for the shunt and its degeneration below. See the notes on the standing current and on follower headroom for the steps that led here.

## Results

Scratch DC and AC runs of gm alone with the DAC beside it. vring is held at 0.32 V, vband is set so that a 2-fin unit at 0.35 V drain carries 25 µA, and mismatch comes from the project's draw (25 mV for one fin over the square root of the fins, seeds 1 to 8). The DAC's LSB is measured in the same deck as (I(127) − I(0))/127, on the segmented DAC as it stood during this work. Linearity is the incremental Gm at ±40 mV against its value at balance. The ripple pole is the −3 dB point of vp to the output current.

| Corner | Gm (mS) | Gm·Rp | Gm at −40 / +40 mV | Ripple pole (MHz) | DAC LSB (µA) | Standing current, no mismatch (µA) |
|---|---|---|---|---|---|---|
| tt | 1.177 | 4.71 | −0.2 % / −3.8 % | 119.5 | 0.831 | +0.70 |
| ss | 0.952 | 4.57 | −3.8 % / −6.7 % | 108.5 | 0.822 | +0.76 |
| ff | 1.480 | 4.74 | 0.0 % / −2.0 % | 133.2 | 0.841 | +0.99 |

Gm·Rp spans −2.8 % to +0.6 % of 4.7 over the corners.

Standing current into vring at vp = vmid, per seed (µA):

| Seed | tt | ss | ff |
|---|---|---|---|
| 1 | +1.14 | +1.11 | +1.54 |
| 2 | −0.41 | −0.15 | −0.42 |
| 3 | −0.75 | −0.45 | −0.90 |
| 4 | +3.75 | +3.24 | +4.89 |
| 5 | −2.76 | −2.07 | −3.48 |
| 6 | +0.32 | +0.47 | +0.51 |
| 7 | +1.72 | +1.58 | +2.31 |
| 8 | +0.92 | +0.95 | +1.28 |
| Worst in LSB | +4.5 | +3.9 | +5.8 |

Split by device group at tt, the spread over the seeds is 0.60 µA rms from the followers, 0.87 µA from the shunt mirrors, 0.56 µA from the PMOS mirror and 0.43 µA from the sinks and the bias chain. The systematic part (+0.7 to +1.0 µA) comes from the vring side of the output devices sitting at different drain voltages from their diodes. It falls to +0.2 µA with vring at 0.38 V and rises to +1.5 µA at 0.28 V.

Other checks in the same deck:

- The follower path alone (Rfp shorted) has no peaking in AC and its own −3 dB point sits at 470 to 700 MHz, so it takes a few MHz off the ripple pole.
- With the vband unit at 18 or 32 µA instead of 25 µA, Gm moves under 1 % and the linearity stays within 10 %. The DAC's LSB follows vband and gm's mismatch does not, so at a band with 18 µA units the worst seed at ff is +7.8 LSB (4.75 µA against 0.612 µA).

## Start from initial conditions

From zero on every internal node, with its inputs and vband held, gm settles to within 1 µA of its final output in 3.5 ns at ff. On the way it sources up to 18 µA into vring, because the two sides come up at slightly different rates while the shunts are still off. Decks that start with uic should preset sp and sm (0.57 V at ff, 0.53 V at tt, 0.46 V at ss), xp and xm (0.24 to 0.26 V) and om (0.38 to 0.41 V) beside gp and gn.

## Crossings

The crossings are outside CI and two of them miss:

| Crossing | Ripple pole (MHz) | Gm·Rp | Gm at −40 / +40 mV |
|---|---|---|---|
| ss, R ×0.8, C ×0.85 | 160.5 | 4.59 | −4.5 % / −3.5 % |
| ff, R ×1.2, C ×1.15 | 88.4 | 4.73 | +0.1 % / −3.5 % |
| ss at 0 °C | 106.8 | 4.70 | −0.1 % / −21.7 % |
| ff at 105 °C, 0.665 V | 131.0 | 4.59 | −3.7 % / −3.9 % |

The pole relies on the gate capacitance moving against the resistor, so it misses when the two are crossed. At ss and 0 °C the followers' source-gate voltage rises to 0.2 V, the current in Rtp falls to 40 µA, and the vp side shunt is nearly off at +40 mV.
