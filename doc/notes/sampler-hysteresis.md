# Sampler: hysteresis from the output latch

The sampler is a StrongARM latch followed by an SR latch that holds the decision until the next falling edge of clk.

## What failed

In the first sampler the NAND SR latch was driven straight from o1 and o2. Its input capacitance on each side depended on the held decision, so the side that had lost the last decision was loaded more than the other. The characterization deck at tt with no mismatch ramped vp upward through vmid and gave a threshold of +3.5 mV at trim code 8, also with vp driven from an ideal source, which ruled out kickback as the cause. A bang-bang loop would see that as a dead band.

## Fix

o1 and o2 now drive one inverter each, and the inverters drive a NOR SR latch. In every precharge both inverter outputs are low, so o1 and o2 see the same load whatever the held decision. The deck now ramps vp up and then down, and gives thresholds of +0.5 mV and +0.4 mV at code 8, a hysteresis of 0.1 mV, within the 0.5 mV step of the ramp.
