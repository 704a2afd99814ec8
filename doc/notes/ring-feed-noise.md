# Ring: noise of the current feed

The ring's frequency follows the current into vring, so every noise current of the bias, the legs, the DAC and gm becomes phase noise through Kico. The ring bench measures it without the ring core: vring is held at its running level of the 4.8 GHz setting, `.noise` (sparse solver) gives the current into the holding source, and the bench integrates the phase noise from 100 kHz to 150 MHz through a first-order 10 MHz high-pass. The row feed_jitter holds it to 1.2 ps.

## What failed

- The first filter on vbp (200 kohm and 5 pF, a corner near 160 kHz) gave 7.1 ps at tt, 0 °C. With the corner inside the band, the filter only trims white noise by the square root of the corner over the corner plus the band, and its own kT/C lands on vbpf, where the legs' transconductance (about 450 times Rf back into vring) turns it into current. A 20 kohm resistor still cost 0.9 ps from the kT/C alone.
- gm's two 16 kohm ripple resistors gave 11 pA/sqrt(Hz), the largest single source. The one on vmid gave as much as the one on vp, 0.7 ps of jitter at tt.
- With plain mirrors the legs' own devices and the bias diode were the next largest.

## Fix

- The filter is 100 kohm and 40 pF to vdd, a 4 µs time constant, so its corner (40 kHz) and most of its kT/C sit under the band. The bypass switch closes from reset through the bias wait. Its time constant with the bypass closed is 10.7 ns at ss, 105 °C (10.1 ns at 0 °C, 7.1 ns at tt, 4.5 ns at ff, 0 °C), so five of them fit in the 107 ns wait.
- Every leg and the bias diode have a source resistor of about 80 mV (two n Vt). That cuts the legs' noise to about 0.6 of a plain mirror's and their gain from vbpf three times, and the ratio of legs to diode stays one of fins.
- The bias output stage is a diode of its own at eight times the core current (980 µA at tt), so the core's noise reaches the legs only through the filter.
- gm keeps the ripple resistor on vp only, and vmid drives its follower directly, since vmid carries no pump ripple. The ripple pole stays on vp, and the idac bench's gm_balance row reads -2.3 to +1.2 LSB at tt, ss and ff.

## Runs

Ring bench, `signoff sim signoff/goovan.toml ring --corner C`, schematic, nominal point, with the DAC of cells of 48 fins an LSB and its dump holder. The blocks are root-sum-square parts of the total.

| Corner, temperature, wire load | feed_jitter_ps | gm | legs | bias | DAC | Largest device |
|---|---|---|---|---|---|---|
| tt, 0 °C, x1 | 1.292 | 0.989 | 0.704 | 0.341 | 0.282 | gm Rfp 0.654 |
| tt, 105 °C, x1 | 1.131 | 0.894 | 0.594 | 0.277 | 0.225 | gm Rfp 0.578 |
| ss, 0 °C, x1 | 1.175 | 0.822 | 0.632 | 0.426 | 0.352 | gm Rfp 0.552 |
| ss, 105 °C, x2 | 0.895 | 0.684 | 0.495 | 0.195 | 0.221 | gm Rfp 0.449 |
| ff, 0 °C, x2 | 1.516 | 1.137 | 0.768 | 0.486 | 0.425 | gm Rfp 0.736 |
| ff, 105 °C, x1 | 1.342 | 1.073 | 0.661 | 0.354 | 0.296 | gm Rfp 0.682 |

## Second attempt: the ring at twice the current

The row was still missed at tt, 0 °C and at every ff point. gm was the largest part everywhere, and besides Rfp its degenerated input pairs give about 4kT times Gm on each side, with Gm fixed by Gm times Rp (1.9), which sets the loop bandwidth. Every part of the feed reaches the ring's phase through Kico, so we halved Kico instead.

- The ring core, the legs and their switches, the vband replica and its diode are twice as wide, so the ring runs at about 1 mA at 4.8 GHz and Kico falls to 2.3 to 3.4 GHz/mA. Each vband unit keeps its current.
- The pump, the DAC and the DAC's dump holder take twice the vband units, so the proportional gain (Icp times Rp times Gm times Kico) and the DAC's step in hertz stay as they were. The model bench reads a pump of 152 µA and Kico of 3.0 GHz/mA at N = 16 at ss, with bandwidths of 13.9 to 16.4 MHz over N, against 13.9 to 16.1 MHz before.
- gm is unchanged, so its noise current is the same and its share of the jitter halves. The legs' and the DAC's noise currents grow by √2 and their shares fall by √2. The bias output diode is unchanged, so the bias share stays.
- The filter is 50 kohm and 80 pF, the same 4 µs, so the legs' gain from vbpf (gm times Rf) stays near 450 with twice the legs.

## Runs of the second attempt

Ring bench, `signoff sim signoff/goovan.toml ring --corner C` on 2026-12-22, schematic, with the legs' dummies at 1.5 times the on switch and the DAC cells at 42 nm (note on the charge of a band step). feed_jitter_ps over the four points (0 and 105 °C, wire load x1 and x2):

| Corner | feed_jitter_ps | Worst point | gm | legs | bias | DAC | Largest device |
|---|---|---|---|---|---|---|---|
| tt | 0.677 to 0.761 | 105 °C, x1 | 0.429 | 0.401 | 0.422 | 0.237 | gm Rfp 0.276 |
| ss | 0.540 to 0.692 | 0 °C, x2 | 0.367 | 0.398 | 0.372 | 0.218 | gm Rfp 0.247 |
| ff | 0.799 to 0.885 | 0 °C, x2 | 0.537 | 0.506 | 0.414 | 0.261 | gm Rfp 0.348 |

The blocks are given at the worst point, as root-sum-square parts of the total.

The row is met at every point with at least 26 % margin. The cost is power: ring_power_mw reads 1.15 to 2.10 mW over the corners.
