# Bias: no operating point for one seed at ss, 0 °C

## What failed

In the ring bench at ss, 0 °C (wire load x1) and at ff with R and C high, 0 °C, the first mismatch seed at band 0, code 0 found no operating point. Source stepping failed, and the transient's own operating point stopped with a time step too small at xbias.nd. The nominal deck of the same run found its operating points at every band, and the hot runs found them for all 8 seeds.

## Attempts

- Gmin stepping allowed before source stepping: both failed.
- 40 source steps: failed, at xbias.nd.
- The bias nodes preset near their tt values (nd, src, ca, cb, vbn, kick): failed, at vbp.
- No start level on vring: failed.

## Cause and fix

Not found yet. The two loops of the bias share vbp, and at ss cold the follower's gate (cb) sits closest to vdd, so the CTAT loop has the least headroom there. The next step is the bias alone with this seed's offsets at ss, 0 °C, swept by a supply ramp, to see whether the loop has a solution at all or only a hard one to find.
