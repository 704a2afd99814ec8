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

## Still open

The row is missed at tt, 0 °C and at every ff point. gm is the largest part everywhere. Besides Rfp, its degenerated input pairs give about 4kT times Gm on each side, and Gm is fixed by Gm times Rp (1.9), which sets the loop bandwidth. A larger Rfp with less gate capacitance would keep the pole and lower its noise current, but the follower's input capacitance sets how far the capacitance can fall. The other way is a lower Kico, a larger ring carrying more current at 4.8 GHz, which cuts every part in proportion. The loop's gain then falls with Kico unless the pump current rises with it, and the vband unit (22 to 25 µA near 4.8 GHz) is what the pump, the DAC and gm's tails mirror, so that change belongs to the whole loop and was not made here.
