# Start-up bench still over its time with presets, larger steps and earlier stops

## What failed

In the CI run of 2026-12-21 the start-up bench stopped at its 30-minute time-out at every corner, after 5 seeds at tt and ff and 6 at ss, so ramp_start and latch_start gave no value. Its budget is 5 CPU minutes a corner, and it must finish within 15 minutes when run alone. Every start it printed was under 0.6 ns.

## Where the time goes

We took seed 1 at tt apart by hand (build/w_start3/hand), with 6 to 8 other simulations on the machine. A seed is four transients of 36 ns in all with about 10,400 accepted time points, and it took 311 s of CPU.

- Device evaluation is 91 % of the time. The band 15 release (5 ns) took 61.6 s, of which 56.3 s went to loading the 837 devices, for 6356 Newton iterations over 1542 accepted and 300 rejected points. Factor and solve took 2.6 s.
- The quiet parts are cheap. The first 4 ns of a ramp took 14.0 s (2.4 iterations a point) and the first 2 ns of hold before a release 9.7 s. All quiet parts of a seed add up to about a quarter of it.
- The rest is the ring running. In the ramp it starts at about 6 ns at tt and ff, with 0.45 V of supply, and at 3.5 ns at ss, and the 4 ps limit holds the step until the supply is nearly up. After the supply is ready or after the release the stop check waits for ten steady edges, and the ring's edges hold the step near 2.5 ps.

The ramp up to 90 % and the periods after it are the row itself, so at a 4 ps step only the hold and the overshoot of the stop checks can be cut.

## What we tried

Each row is seed 1, run by hand on the cells of the CI run.

| Idea | Result |
|---|---|
| Maximum step 8 ps, chgtol 1e-16 | Band 15 ran at tt and ff with 23 to 26 % fewer points (ff release 0.156 ns against 0.158 ns at 4 ps). Every band 0 case stopped: tt ramp at 11.52 ns and release at 5.26 ns, ff ramp at 9.11 ns and release at 2.20 ns, after singular matrices at vring and at the internal drain node of Nns2pc in outbuf. |
| As above, outbuf left out | tt band 0 ramp stopped at 8.60 ns, singular at the internal drain node of Ncfpn in gm. |
| As above, the twelve MOS capacitors of gm and outbuf as linear capacitors | No singular matrix, but the tt band 0 ramp still stopped at 9.89 ns at vmid, with ckp at 1.09 V. |
| Default chgtol with rshunt of 1 TOhm, 8 ps | Band 15 ramp stopped at 9.06 ns (tt) and 8.15 ns (ff), singular at internal drain nodes. The shunt does not reach the devices' internal nodes. |
| Gear, chgtol 1e-16, 8 ps | The tt band 0 ramp ran through with 3004 points against 3401 at 4 ps with trap, but about 1000 points were rejected and it took 101 s of CPU. At 4 ps with trap the whole seed took 287 s, of which this case is a third by points, so gear saved nothing. |
| trtol 14, chgtol 1e-16, 8 ps | Band 15 ramp stopped at 7.93 ns (tt) and 8.95 ns (ff). |
| Presets from a snapshot | We wrote every node of the held release at 2 ns as .ic and ran on from there with uic. ngspice refuses .ic on the 1252 internal nodes of the devices, which then start at 0 V. vbn fell from 0.428 V to 0.348 V at the restart and was still 0.419 V against 0.430 V after 3 ns, so a restart is not the same circuit. This rules out a shared supply ramp for both bands and a held state found once a seed. |
| Stop after nine rising edges | The band 0 release stopped with seven periods after the release, the measure found no start, and the case ran again to 8.5 ns. |

A step of 8 ps with a retry at 4 ps costs more than it saves, because half of the cases stop and run again.

## Changes

- The ring is released at 2 ns in place of 3 ns. In the release cases of the CI run (seeds 1 to 4 at each corner), vbn at 2 ns was within 0.6 % of its running value at tt and ff and within 1.7 % at ss. A seed whose vbn is more than 5 % off at the release still fails.
- The stop checks come every 0.1 ns in place of 0.25 ns, and the shortest window is 0.9 ns in place of 1.0 ns. Each case still needs ten steady full-swing edges before it stops.
- The start measure, the run lengths and the failure of a ring that never starts are unchanged. The tests now also hold a ring that starts 110 ns after the supply is ready (it reads 110 ns) and a release whose start comes too late for its run (no figure).

## Runs

Seed 1 by hand, before and after, on the same cells. CPU depends on the machine's load and is compared only within a row.

| Run | Points | Ends (ns), ramp 15, release 15, ramp 0, release 0 | Figures (ns) |
|---|---|---|---|
| tt before | 10,374 | 11.0, 5.0, 12.5, 7.5 | 0, 0.183, 0, 0.408 |
| tt after | 9,811 | 10.8, 4.1, 12.4, 6.3 | 0, 0.189, 0, 0.408 |
| ff after | 10,277 | 10.8, 3.8, 12.0, 6.1 | 0, 0.163, 0.114, 0.358 |

At ff the CI run printed 0, 0.158, 0.114 and 0.358 ns for seed 1. Run side by side at tt, the earlier bench took 287 s for seed 1 and this one 278 s.

Bench run `signoff sim signoff/goovan.toml startup --corner tt --out build/w_start3/tt`, beside 6 to 8 other simulations. It stopped at the 30-minute time-out after 7 seeds, with 1738 s of ngspice CPU (196 to 278 s a seed). Before is the CI run for seeds 1 to 5 and the earlier bench run outside signoff (in the note on the start-up bench's time in CI) for seeds 6 and 7.

| Seed | Band 15 release (ns), before, after | Band 0 release (ns), before, after | Ramps (ns), before, after |
|---|---|---|---|
| 1 | 0.183, 0.189 | 0.408, 0.408 | 0, 0 |
| 2 | 0.092, 0.097 | 0.216, 0.220 | 0, 0 |
| 3 | 0.134, 0.139 | 0.291, 0.294 | 0, 0 |
| 4 | 0.178, 0.185 | 0.398, 0.399 | 0, 0 |
| 5 | 0.122, 0.128 | 0.255, 0.260 | 0, 0 |
| 6 | 0.143, 0.149 | 0.314, 0.316 | 0 and 0.043, 0 and 0.044 |
| 7 | 0.199, 0.207 | 0.457, 0.456 | 0, 0 |

The band 15 releases start 5 to 8 ps later from the earlier release, and the band 0 releases within 4 ps.

The same run at ff (build/w_start3/ff) stopped at its time-out after 6 seeds, with 1495 s of CPU for the first 5 (227 to 409 s a seed). Against the CI run, seed for seed (1 to 5), the band 15 releases read 0.163, 0.080, 0.121, 0.161 and 0.106 ns (3 to 5 ps later), the band 0 releases 0.358, 0.189, 0.271, 0.360 and 0.580 ns (within 3 ps), and the ramps 0 except band 0 of seeds 1 and 3 (0.114 and 0.059 ns, as before). Seed 6 read 0, 0.129, 0.004 and 0.291 ns. The band 0 release of seed 3 stopped at 4.16 ns at 4 ps (trouble with the branch of Vholdb, 2.2 ns after the release) and ran through at 2 ps, which cost that seed 409 s. It had run through at 4 ps with the release at 3 ns, so the collapses moved again.

At ss (build/w_start3/ss) the bench finished all 8 seeds within its time-out, with 1754 s of CPU (196 to 237 s a seed), and both rows were met: ramp starts 0 to 0.111 ns and release starts 0.114 to 0.501 ns. Against the CI run for seeds 1 to 6, the band 15 releases read 1 to 6 ps later, the band 0 releases within 8 ps, and the ramps the same.

## Still open

The changes save about 5 % of the points of a seed and 3 % of its CPU. Beside 6 to 8 other simulations a corner still needs 29 to 33 CPU minutes, so tt and ff stop at the 30-minute time-out and ss only just finishes. The bench cannot come near its budget while the step is held at 4 ps and each iteration loads 821 devices (837 with the hold gates). Two things would change that:

- A step of 8 ps in every case. It needs the step collapses at vring, vmid and the MOS capacitors of gm and outbuf understood and removed.
- Fewer device evaluations. The DAC is 384 of the 821 devices and holds one code through the whole run.
