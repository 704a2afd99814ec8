# Bias: a ring current flat over temperature

The bias is now two loops that share one PMOS diode (vbp). A weak-inversion pair with degeneration draws a current that goes as T/R, and a follower holds the gate-source voltage of an NMOS across a second resistor, which draws Vgs/R and falls with temperature. The diode carries the sum, about two thirds PTAT, and every ring leg mirrors it directly.

## What failed

The constant-gm core alone gave a current that goes as T/R. At a fixed current the ring itself runs about 7 % faster at 0 °C than at 105 °C, so the bias would have to rise by about 11 % over that range for a flat frequency, not the 38 % of T/R. At the locked corners the temperature and the resistor cancel, but at the crossings they add: with the first bias the band 0 point at code 0 moved by 1.64:1 over the conditions.

We measured the spread from scratch decks of the bias alone (0 to vdd in 100 ns, read at 299 ns, unit load at the vbp density with its drain at 0.35 V), and turned each current into a frequency through the ring's own f(I) at that condition (f goes as about the 0.65 power of its current, measured with a fixed current into vring).

| Condition | Unit current (µA) | Frequency against tt |
|---|---|---|
| tt, 25 °C | 110.0 | 1.000 |
| ss, 0 °C, R and C high | 89.0 | 0.897 |
| ss, 105 °C, R and C high | 102.1 | 0.911 |
| ff, 0 °C, R and C low | 134.1 | 1.130 |
| ff, 105 °C, R and C low | 154.4 | 1.172 |
| ff, 105 °C, 0.665 V, R and C low | 149.8 | 1.149 |
| ss, 0 °C, R and C low | 135.8 | 1.181 |
| ss, 105 °C, R and C low | 155.3 | 1.197 |
| ff, 0 °C, R and C high | 88.3 | 0.861 |

The spread S at a fixed code is now 1.39 (0.861 to 1.197), against 1.64 before. What is left is mostly the resistor's ±20 %, which any current of the form V/R keeps, and the threshold in the Vgs/R half, which makes ss slightly faster than ff at the same resistor.

## Mismatch

Every device that sets the current is in weak inversion, where a current mirror's error is about 30 to 38 per volt of threshold offset whatever its current, so only fins help. With 25 mV for one fin, the vbp diode needs about 1600 fins for 2 % rms, and it then carries 108 µA at tt (67 nA a fin). Over 8 seeds at tt (seeds 0 to 7, bias alone, ideal unit load) the unit current spread by 3.2 % rms, with one seed 8 % low from a 2-sigma draw in the diode and a 2.5-sigma draw in the PTAT mirror. The earlier core of 1 to 4 fins spread by tens of percent (design review R1).

The bias now draws 129 µW at tt instead of about 20 µW. The architecture's figure of 30 µW cannot hold with a 2 % mirror at this mismatch, because the diode's current is set by its fin count and density.
