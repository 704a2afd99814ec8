# outbuf: trim step with junction areas

Each skew stage of the output buffer moves trim legs between its pull-up and its pull-down, so a code step speeds one edge of the skew node and slows the other. The duty step is therefore a share of the skew node's delay, and the span follows the speed of the devices while the period stays at 4.8 GHz.

## What failed

With junction areas on every device, the outbuf block check (4.8 GHz, 47 % input, 100 fF on each output, schematic, wire load x1, no mismatch) gave these spans and steps.

| Corner | Code 0 less code 16 | Code 31 less code 16 | Mean step | Steps at the ends | Mean step before the junctions |
|---|---|---|---|---|---|
| tt | -10.6 % | +9.9 % | 0.66 % | 0.77 and 0.77 % | 0.60 % |
| ss | -15.8 % | +14.2 % | 0.97 % | 1.24 and 1.14 % | 0.84 % |
| ff | -8.9 % | +8.3 % | 0.56 % | 0.64 and 0.65 % | 0.51 % |

The range of ±8 % holds at every corner. The step of about 0.5 % is missed at tt and ss, as it was before the junctions, and the miss at ss has grown from 0.84 to 0.97 %. Both outputs swing fully into 100 fF at every corner, and the buffer draws 0.89 mW at tt.

## Cause

Each skew node carries 126 fins of leg drains (the 32-fin base legs and the 1- to 16-fin trim legs, n and p), and their junctions add to the gate capacitance of the 184-fin devices that set the span. The span grew by 8 % at ff and by 15 % at ss, so its ratio between ss and ff went from 1.63 to 1.74.

## Why the sizes were kept

The span at ff sets the smallest step that still covers ±8 %: 31 steps need at least 0.52 % each there, which at the ss to ff ratio of 1.74 is 0.90 % at ss. The high side at ff has 4 % of margin (+8.34 %), so a smaller skew capacitor would cut every step by 4 % at most and take that margin away. We left the stage as it is.

A step near 0.5 % at every corner needs a span that follows the period rather than the speed of the devices, for example skew stages starved by a current mirrored from the ring's vband, which sets the ring's own stage delay at the locked frequency. That adds a port to outbuf and a load on vband and has not been tried. The residual duty after trim is half a step, up to 0.62 % at ss, and the duty row (50 ± 2 % after trim) is judged by the duty bench, which is not built yet.

## Runs

`make blocks CORNER=<tt|ss|ff>`, which runs `python3 bench/blocks/run.py div2 div58 outbuf dcc_cmp dcc_offset` at that corner.
