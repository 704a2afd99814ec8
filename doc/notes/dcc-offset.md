# dcc_cmp: offset of the StrongARM

The duty comparator averages clk_out and clk_outb through two RC sections each (10 kΩ with 200 fF, then 5 kΩ with 400 fF, 2 ns a section) and compares the two averages with a StrongARM latch and a NAND SR latch on the rising edge of the reference clock. The offset limit is 3 mV rms, about 0.2 % of duty.

## What failed

The first comparator had a 384-fin input pair and a 32-fin n and 16-fin p latch pair. The offset deck ramps the differential input from −12 mV to +12 mV and back over 400 ns and takes the mean of the two trip points, so the lag of the averaging filter cancels. Over the 8 fixed seeds (25 mV one-fin sigma) at tt it gave 2.73 mV rms, inside the limit with little margin. Seeds 3 and 6 gave +4.4 mV and −4.6 mV.

## Cause

We first suspected the latch pair, whose sigma is large before it is divided by the gain of the input stage. Enlarging it to 96 n and 48 p fins gave 2.82 mV rms, no change within the 0.4 mV resolution of the ramp, and the drawn offsets of seeds 3 and 6 showed input-pair differences of 3.8 mV and 5.5 mV. The input pair sets the offset, and these seeds sit near two sigma.

## Fix

The input pair is now 512 fins a side (1.6 mV rms expected from the pair alone), and the larger latch was kept. The 400 fF second capacitor keeps the kickback of the larger gates small, and the 49 % and 51 % decisions still come out right at every corner.

| Corner | Offset, rms over 8 seeds | Worst seed |
|---|---|---|
| tt | 2.49 mV | +4.2 and −4.2 mV |
| ss | 2.60 mV | +4.6 mV |
| ff | 2.45 mV | +4.2 and −4.2 mV |

The runs are `python3 bench/blocks/run.py dcc_offset --corner <tt|ss|ff>`.
