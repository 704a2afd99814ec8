# Whole loop found no operating point

**What failed.** The first run of the `loop` bench on transistors stopped before its transient: ngspice reported "Transient op failed, timestep too small", then "The operating point could not be simulated successfully", with gmin and source stepping both failing. Run: `signoff sim signoff/goovan.toml loop --corner tt`, probe pass.

**Where.** Removing blocks one at a time from a copy of the deck showed that the ring alone made the difference. Every deck with the ring failed, even with only bias, gm and idac beside it, and the same deck without the ring solved. The tuning decks in `ringfit` hold the same ring and solve, but they reach band 12 by `alter` from a solved point at band 0. The loop deck asks for band 12 at code 71 from scratch.

**Cause.** With the stage nodes held by `.ic`, Newton has no path from its zero start to the biased ring at a high band. The constant-gm bias and the vband replica both sit inside that loop.

**Fix.** The loop starts as from a supply step, using `tran ... uic`. It presets the ring stages, vp, vmid, the gm input poles and the duty comparator's averaging nodes to their running values. Both passes of the bench start the same way, so the divider edges of the probe pass still predict those of the locked pass. The same uic run at tt locked with count_error 0, correction_pct 22.6 and spur_dbc −39.7.
