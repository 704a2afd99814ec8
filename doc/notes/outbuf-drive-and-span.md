# outbuf: output swing at ss and trim span at ff

The output buffer has two identical chains, ckp to clk_out and ckn to clk_outb. Each chain is an input buffer, two skew stages and a driver. A skew stage is an inverter whose pull-up and pull-down are split into a base leg of 32 fins and binary legs of 1 to 16 fins. Each trim bit moves one leg from the pull-up to the pull-down, so a code step speeds one edge and slows the other, and the two stages add. The n chain takes the opposite sense, so clk_outb stays the complement of clk_out.

## What failed

The first cut had a 40-fin driver (n and p) and a `{15f*cscale}` capacitor on each skew node. We ran the outbuf check circuit (4.8 GHz, 47 % input, 100 fF on each output) at codes 0, 16 and 31 on every corner.

| Corner | Duty, code 0 | Duty, code 16 | Duty, code 31 | clk_out high level |
|---|---|---|---|---|
| tt | 36.3 % | 45.4 % | 53.5 % | 0.69 V |
| ss | 20.7 % | 39.7 % | 56.7 % | 0.60 V (vdd 0.665 V) |
| ff | 41.6 % | 47.3 % | 52.6 % | 0.74 V |

Two limits were missed:

- At ss the driver could not slew 100 fF within half a period, so clk_out stopped 65 mV short of vdd at the nominal code.
- At ff the span was only 11 % (about ±5.5 %), against ±8 %.

## Cause

The trim moves an edge by a share of the skew-node delay, so the span follows the delay over corners. The explicit capacitor scales with cscale (1.15 at ss, 0.85 at ff) on top of the transistor spread, which made the ss span 3.3 times the ff span. The driver was sized for tt.

## Fix

- The driver is 64 n and 72 p fins, with a 16-fin predriver. The p side is larger because the pull-up is weaker per fin, and the ratio keeps clk_out and clk_outb complementary (their duties add to 100 % within 0.6 % at every corner).
- The skew-node capacitor is now the gate of an n and a p device of 184 fins each, which does not follow cscale. This cut the ss to ff span ratio to about 1.6 and set the ff span at ±8 %.

The run that showed the fix is `python3 bench/blocks/run.py outbuf --corner <tt|ss|ff>`, with the same 47 % input (46.8 % after the driving inverter).

| Corner | Duty, code 16 | Code 0 less code 16 | Code 31 less code 16 | Mean step | Step at the ends | Power |
|---|---|---|---|---|---|---|
| tt | 47.5 % | −9.6 % | +9.0 % | 0.60 % | 0.69 to 0.70 % | 0.83 mW |
| ss | 47.0 % | −13.5 % | +12.4 % | 0.84 % | 1.00 to 1.01 % | 0.72 mW |
| ff | 47.6 % | −8.2 % | +7.7 % | 0.51 % | 0.58 to 0.59 % | 0.99 mW |

## Open item

The span still follows the corner, so a step of 0.5 % at ff is 0.84 % at ss. A 16 % span at ff with 32 codes cannot give 0.5 % steps at ss while the span depends on device speed. After trim the residual error is half a step, 0.42 % at ss, which the 48 to 52 % duty row can absorb with the comparator offset (about 0.2 % of duty). A span that tracks the period would need a delay referenced to the clock itself, which we have not tried.
