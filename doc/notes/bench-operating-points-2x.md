# Benches: operating points with the ring at twice the current

Doubling the ring, the pump and the DAC (note on the ring feed's noise) left several decks without an operating point at one corner or point, where they had found one before. Each failure stopped its bench with "Transient op failed, timestep too small" or a transient of NaN. No deck found every point with a single setting, so each takes the one that worked for it, and the map retries.

| Deck | Where it failed | What it does now |
|---|---|---|
| ring bench, feed deck | ss, 0 °C, wire load x2, third operating point | a 1 Tohm shunt on every node (`rshunt`), whose noise of 0.13 fA/√Hz a node is far below the feed's |
| ring bench, start points of the mismatch runs | tt, 0 °C and ss, 105 °C, band 0 at code 0 | a point whose operating point fails runs again with the default current tolerance and vring 1 mV lower, as the other points already did |
| loop deck | ff, source stepping failed | a 1 Tohm shunt on every node |
| model bench, ring deck | tt, band 3 at code 64, gmin and source stepping both failed | source stepping alone (`gminsteps=0`) over a 1 Tohm shunt |
| model bench, band map at a temperature end | tt, 0 °C, band 0 at code 0 started at the nominal map's vring | the map runs again with its first point started 10 mV higher, then with a shunt |

A shunt is not a cure everywhere. On the band map it stopped band 15 at code 127 at ss and 0 °C with a transient of NaN, where the deck without it ran, so the map tries it last. With the first point of the map started 10 mV above or below the nominal vring, band 0 at code 0 at tt and 0 °C ran to 2.132 GHz and 0.324 V both ways, in scratch runs of the failed deck.
