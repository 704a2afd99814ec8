# Ring: thermometer band legs

Each band now adds one leg, through a 4-bit thermometer decoder inside the ring, so the sixteen band currents are free and the frequency steps can follow the DAC span band by band.

## What failed

With four binary-weighted legs on a base leg, the band current is a sum of four weights. We fitted the best weights for a given total span with the ring frequency going as the 0.65 power of its current: for a band-to-band ratio of 2.3 the largest step could not go below 9.3 %, against a geometric 5.7 %. Splitting the bits into two thermometer pairs whose legs still add gave 8.3 % at the same span. The range budget needs the span at 1.84 times the spread S and every step 6.25 % inside the DAC span, and neither could meet both.

## Fix

Fifteen unary legs, each switched at its gate as before. The DAC span in frequency shrinks from about 19 % at band 0 to 12 % at band 15 at tt, because the ring's frequency rises more slowly with current at the top, so each step up to band 11 is sized 9.5 % under the span of the band below it, from 9 % at band 0 to 5 %. Above band 11 the steps fall to about 1.5 %, for the span at ss (see the note on the reach at ss). The vband replica has the same fifteen legs at 29 % of the width.

The legs run at vbp's density in weak inversion (67 nA a fin at tt, 126 nm), so the ring's current follows the bias diode and the legs' own offsets move a band by under 0.3 %. At band 15 the legs hold about 7200 fins on vring.

## Cost

The decoder, the leg switches and the segmented DAC raise the device count of the oscillator blocks from about 110 to 430. A transient of bias, ring, DAC, gm and the ring's loads runs about three times slower than before (17 ms of CPU a time step on this machine, under load). Every bench that holds these blocks pays this.

## Band switching disturbs vbp

A leg whose gate moves from vdd to vbp dumps its gate charge into vbp, and the bias loops take over 1 ns to recover. In a transient that steps the band, the frequency was still drifting by 1 % after 1.5 ns. This matters only at band changes (search and hops), and the ring bench starts every point from its own operating point.
