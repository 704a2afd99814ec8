Design review
=============

The plan was reviewed before any circuit work by readers who had only the
specification and the plan. They worked concrete cases by hand, so every
figure in the first table is an estimate until the named run confirms it. A
second reading of the plan added the cases of the second table. No limit was
eased to close a finding.

Where a run covers a finding, the table names the bench and its result at the
typical corner from the run listed in the README. A finding whose covering
part is not built yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sampler clocked on the rising reference edge reads vp at the bottom of
       its ripple, and the integral path settles with UP at 8 to 11 % duty,
       75 to 196 ps off the design point.
     - serious
     - The sampler decides on the falling reference edge, when the ripple is
       near its mean, and the logic registers the decision on the next rising
       edge.
     - settle.up_width_ps (rows lock_tt_duty and lock_duty): 167.7 ps at tt,
       161 to 180 ps over the three corners.
   * - 2
     - With a bare 7-bit DAC, one LSB is held by 14 ps of static phase and the
       code toggles in a limit cycle of about 20 cycles, 3.4 to 5.3 ps rms.
     - serious
     - First-order delta-sigma on 5 fractional accumulator bits. The gain
       starts at 16/32 code and halves at each sign change down to 1/32.
     - Known-answer tests of the accumulator (tests/test_integ.py). The swept
       jitter run needs the loop model, which is not built yet.
   * - 3
     - A lock rule of a sign change every 8 cycles is never met, because the
       limit cycle holds one sign for 9 to 19 cycles.
     - serious
     - Lock on two window counts of 32 ± 1 and a DAC code within ± 2 for 64
       cycles. The controller takes S1's form of the rule: two windows of
       32 ± 1 and 20 to 44 high decisions over their 64 cycles.
     - Logic bench cases lock_n10 to lock_n16, loop_8mhz and loop_24mhz (Kico
       set for a jitter transfer of 8 and 24 MHz): every window phase locks in
       1.95 µs. The model bench locks at every N in 1.95 µs at tt and ss.
   * - 4
     - A single 2 ns RC in the duty comparator ripples ±1.3 to ±1.9 % of duty,
       always sampled at the same phase, so the trimmed duty can be 2.8 % off.
     - serious
     - Two 2 ns RC sections on each input of dcc_cmp.
     - The dcc_cmp block check (bench/blocks) gives a ripple of 0.016 % of
       duty at tt and 0.044 % at ff. The duty bench with the comparator clock
       stepped over 8 phases is not built yet.
   * - 5
     - With the transconductor tail on vband alone the crossover falls to 6 to
       8 MHz at ff, N = 10, and the jitter transfer reaches 24 to 28 MHz at ss,
       N = 16.
     - serious
     - Source-degenerated Gm, so Gm·Rp is close to a resistor ratio, and
       Icp of 75 µA.
     - The ring bench gives Kv of 2.97 GHz/V at tt, 1.94 at ss and 3.73 at
       ff. The loop's step correction is 73 % at tt, 39 % at ss and 95 % at
       ff. The bandwidth rows need the loop model, which is not built yet.
   * - 6
     - Temperature drift after the band search uses up the DAC's ±7 % after
       about 10 K.
     - serious
     - Band tracking in lock with a HOP shift of the accumulator.
     - Logic bench case drift_hops (one hop each way, at most 32.4 ps). The
       model bench ramps each corner from 0 to 105 °C on its measured band
       map and holds the largest hop excursion to 127 ps (project row
       hop_excursion).
   * - 7
     - A 32-cycle count resolves only ±3.1 %, so bands beyond the DAC's reach
       are accepted and the loop relocks forever without raising no_band.
     - serious
     - Reach check of the kept band at DAC 0 and 127.
     - Logic bench cases top_beyond_1pct, 2pct and 3pct end in NO_BAND at all
       16 window phases with the preset held. top_inside_1pct locks. The
       planted fault that passes a count of 32 at DAC 127 is caught by them.
   * - 8
     - Recounted CI time of about 450 CPU minutes, with the duty bench over
       30 minutes a corner.
     - serious
     - .ic presets, short SAR trials, one or two cycles per pump point.
     - The run of .ci/run on a clean clone took 25 minutes on 8 cores, with
       the loop bench the longest at about 20 minutes a corner. The duty
       bench and the model are not built yet, so the full budget is not
       tested.
   * - 9
     - A sampler offset of 3 mV rms moves the lock point by 43 to 71 ps a
       sigma.
     - serious
     - 4-bit offset trim in the sampler, set while vp is preset to vmid.
     - The sampler's trim spans +9.4 to -7.3 mV at tt, about 1 mV a step
       (sampler sweep in bench/pfd_cp). The trim SAR belongs to the
       controller, which is not built yet.
   * - 10
     - A ripple pole of 1 GHz gives a spur of -29.8 dBc at tt.
     - minor
     - Ripple pole of 100 to 150 MHz inside gm.
     - loop.spur_dbc: -40.9 dBc at tt and -33.6 dBc at ff. The gm input RC
       moves with the passives, to about 176 MHz at ff, which is why ff
       misses the -35 dBc stretch row.
   * - 11
     - The lock-time sum missed the sixth band count and a serial duty SAR.
     - minor
     - Budget of 2.0 µs, lock time taken at the later of lock and the last
       SAR decision.
     - model.lock_us (row lock_time): 1.95 µs at every N, set by the duty SAR,
       which ends 0.8 µs after the release. The logic bench's slowest start
       (reach-check move) takes 2.56 µs.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The first sign change selects the tracking gain while a band 3 % fast
       still slips cycles, so the DAC takes over 600 cycles to arrive.
     - serious
     - The integral gain halves at every sign change, from GAIN_ACQ down to
       GAIN_TRK. A loop that slips cycles still halves its gain at each half
       beat, so the controller must also return the gain to GAIN_ACQ while a
       window count is off by more than one.
     - Gear-shift and restart tests in tests/test_integ.py. The controller
       returns the gain to GAIN_ACQ on a window off by more than one. Logic
       bench case band_fast_3pct (a band 3 % fast from a 1 ns start) locks
       only once the ring is within 0.05 % of the target.
   * - S2
     - No bench shows that the ring and bias start, and a four-stage
       pseudo-differential ring has a static latched state.
     - serious
     - Latches sized so that the equal-output state is unstable, and a
       start-up leg in the bias.
     - The startup bench (rows ramp_start and latch_start): from a 10 ns
       supply ramp and from the equal-output state, at bands 0 and 15 and
       every seed, the ring starts within about 1 ns at every corner.
   * - S3
     - Start-up can stop in NO_BAND although a neighbouring band fits.
     - serious
     - On a failed reach check, move one band towards the failed count and
       check again before NO_BAND.
     - Logic bench case bands_minus5_plus2 locks on the upper band at all 16
       window phases, two of them after the move.
   * - S4
     - The sampler is trimmed while pump current flows through the preset
       switch, moving the lock point by about 55 ps.
     - serious
     - The pump's enable is the inverse of preset, so both the UP source and
       the sink are off while vp is preset.
     - goovan_analog drives the pump's en from preset through an inverter.
       The pfd_cp bench trims the sampler with the PFD running off frequency
       and quiet (row trim_shift, at most one step). Logic bench cases
       sampler_trim_plus4mv and minus3mv trim to codes 22 and 11 with the
       pump off.
   * - S5
     - A band hop in service can shift the clock by almost a reference period
       with lock still high.
     - serious
     - Up and down HOP values per band, landing slow at every corner, and
       GAIN_ACQ until the loop resettles.
     - The hop tables reset to the ring bench's band steps over every corner,
       temperature end and wire load, one code long for a step up and one
       short for a step down. Logic case drift_hops and the model bench's
       ramp (row hop_excursion).

Review of the first loop on transistors
---------------------------------------

The first loop was read once it locked at every corner, with short block
decks over 8 mismatch seeds and the ring bench at the crossings. The plan was
then changed, read again, and its range budget set against the measured
spread. The rows below keep the findings of those readings. Figures named
"scratch" come from hand decks of one block, the rest from the named bench
run with ``signoff sim`` at one corner, as listed in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bias core and the mirrors to the ring legs, pump and DAC were one
       to four fins, so band 0 at code 0 ran from 1.32 to 3.43 GHz over 8
       seeds at tt, and the ring bench had no mismatch run.
     - serious
     - The ring bench prints the range end points for every seed. The bias,
       ring legs, vband replica, pump reference and DAC cells were sized for
       matching.
     - ring bench per seed (rows osc_low and osc_high). At tt, 105 °C and the
       two hot crossings every seed gave 2.59 to 2.84 GHz and 6.00 to
       6.87 GHz. At 0 °C every seed gave 1.74 to 2.18 GHz and 5.28 to
       6.29 GHz at ss and tt, and 2.26 to 2.51 GHz and 6.55 to 7.04 GHz at
       ff, at both wire loads. The bias unit still spreads 3.2 % rms against
       2 %, listed as bias-mismatch.
   * - R2
     - A DAC of one-fin binary legs in weak inversion had steps from -9.1
       to +11.9 LSB and up to 40 negative steps a seed.
     - serious
     - Segmented DAC, 15 unary segments and 3 binary bits, cells of 24 fins
       at 84 nm with 90 mV of degeneration.
     - idac bench (rows dac_dnl and dac_negative_steps). Over 8 seeds the
       steps were -0.39 to +0.42 LSB at ff, -0.38 to +0.41 at tt and -0.33
       to +0.35 at ss, with no negative step, in bench runs. Each code's
       operating point is found with the logic nodes held (note on the DAC
       bench's operating point at ff). At ss and 0 °C seed 1 still finds no
       operating point at five codes, which is listed under crossings.
   * - R3
     - gm's standing current at balance added -67 to +16 LSB over 8 seeds.
     - minor
     - Follower transconductor whose output is a difference of two 50 µA
       degenerated mirrors.
     - idac bench (row gm_balance). Over 8 seeds -1.2 to +2.7 LSB at ff,
       -1.5 to +2.4 at tt and -1.5 to +2.0 at ss, in bench runs.
   * - R4
     - The sampler's trim reached only 2.3 sigma of its offset downward.
     - minor
     - 5-bit trim of about 0.66 mV a step, with thermometer segments for the
       upper three bits.
     - pfd_cp (rows lock_point and trim_shift). Lock point after trim within
       -8.1 to +8.6 ps over 8 seeds at tt, ss and ff.
   * - R5
     - The ring ran faster hot and its bias followed the resistor, so the
       range failed at three crossings.
     - serious
     - A bias of one current as T/R and one as Vgs/R, which holds the ring
       flat over temperature, and 15 unary band legs.
     - The locked range rows now hold at 0 and 105 °C. The spread at band 8,
       code 64 fell from 1.64 to 1.36, and the ring bench met the range at
       all four crossings without mismatch (note on the range crossings).
   * - H1
     - The start-up bench read a ring that never starts as a start at 30 ns.
     - serious
     - A ring that does not start gives no figure and the bench exits 1.
     - tests/test_startup_bench.py.
   * - H2
     - The pump offset formula, the edge analysis and the benches' band
       search had no test, and a negative power would pass.
     - serious
     - Known-answer tests on both sides of the design value, and a power
       that is not positive raises.
     - tests/test_pfd_cp.py, test_loop_analysis.py, test_band_search.py.
   * - H3
     - A fit file could be read from a previous point after a failed write.
     - minor
     - Every output is deleted before the run that writes it.
     - bench support code and its tests.
   * - H4
     - Machine paths, a HOME set by CI and a bench's own corner table.
     - minor
     - The kit from $PDK_ROOT, HOME left as given, corners from signoff.
     - .ci/run with an empty HOME on a clean clone.
   * - H5
     - The settling run drove vband from an ideal source and the start-up
       bench held ring nodes through ideal switches.
     - minor
     - vband is an output of the behavioural ring, and the ring is held
       through kit transmission gates.
     - settle and startup decks.
   * - H6
     - The README left out the start-up bench, and the stretch rows' state
       was not written down.
     - minor
     - Every bench is named, and an unmet stretch row stands in the pending
       list under a key with no colon.
     - README and signoff/pending.
   * - P1
     - Range ends of 2.9 and 5.0 GHz left 3.4 and 4.2 % of margin.
     - serious
     - Band 0 at code 0 at most 2.80 GHz and band 15 at code 127 at least
       5.15 GHz at every condition without mismatch.
     - ring bench at the crossings: 1.815 to 2.764 GHz and 5.406 to
       6.779 GHz.
   * - P2
     - At band 0 or 15 the reach check has no band to move to, and a band
       just inside reach counts 32 at half the window phases.
     - serious
     - The failed end of an end band is counted again over 128 cycles. It
       passes on 128 edges too, because the recount resolves 0.8 %, and
       acquisition ends a band still short of reach in NO_BAND once its
       window counts at the rail add up to two edges (notes on the end-band
       recount and on the rail).
     - Logic bench cases band0_inside_0p5pct and band15_inside_0p5pct lock
       at all 8 window phases, in at most 2.56 µs.
   * - P3
     - The 1/32 tracking gain wandered 4 to 13 ps peak to peak.
     - serious
     - 14-bit accumulator with 7 fractional bits and GAIN_TRK of 1/128.
     - settle (row settle_wander): with the run lengthened to 130 cycles so
       that its last 30 hold the loop at lock, 3.58 ps at tt, 4.69 ps at ff
       and 7.83 ps at ss in the CI run of 2026-12-21. At ss the window
       still holds the tail of the pull-in from 1 ns, so the row is missed
       there and listed (note on the settling run's band choice).
   * - P4
     - A 4-bit trim of 1.36 mV steps left up to 32 ps of lock point at ff.
     - serious
     - 5-bit trim of about 0.66 mV a step.
     - pfd_cp row lock_point, as R4.
   * - P5
     - A band step over the DAC span less 6.25 % can leave both neighbours
       failing the reach check.
     - minor
     - Band step held inside the DAC span less 6.25 % at every condition.
     - ring bench row band_reach: 1.49 % of margin at worst over the
       crossings (ss, R and C low, 105 °C).
   * - Q1
     - The span of the first ring could not cover its spread S of 1.64.
     - serious
     - S cut to 1.36 by the flat bias, and a span ratio of 2.45 to 2.98.
     - ring bench figures f_mid_ghz and span_ratio at every corner.
   * - W1
     - A stretch row or a crossing miss listed under a passing row fails
       signoff.
     - serious
     - Unmet stretch rows and crossing misses stand under keys with no
       colon.
     - signoff/pending.
   * - W2
     - A fault that leaves the reset delay out does not move the offset
       figure.
     - serious
     - The pump's sink at twice its ratio, tried on a copy: offset error of
       159 to 179 ps at tt against ±25 ps.
     - [[fault]] on phase_offset.
   * - W3
     - The transistor-loop decks start from preset codes, which a controller
       that only starts from reset cannot give.
     - serious
     - CTRL.manual and CTRL.track, and force bits on BAND, DAC, TRIM and
       SAMP_TRIM.
     - The loop and settling decks co-simulate goovan_ctrl and write BAND,
       DAC, TRIM, SAMP_TRIM and then CTRL over APB before the release. Logic
       bench cases registers_read_back, registers_force and manual_start.
   * - W5
     - The temperature ramp with hops, the logic around 8 and 24 MHz loops and
       the dividers at the crossings were in no planned work.
     - serious
     - A model ramp from 0 to 105 °C with a 127 ps row, logic cases at 8 and
       24 MHz, and the divider bench among the crossings.
     - model.hop_excursion_ps at every corner; logic cases loop_8mhz and
       loop_24mhz. The crossings of the divider bench are not run yet.
   * - W6
     - gm's ripple pole sat at 176 MHz at ff.
     - serious
     - The pole is set by gate capacitance, which moves against the resistor
       spread, and the input resistors are 16 kΩ.
     - Scratch AC runs of gm: 113 MHz at tt, 108 at ss, 120 at ff. The
       crossings of gm have not been run.
   * - W7
     - Benches rewritten as decks after the rows are met would leave figures
       naming decks no longer in the tree.
     - minor
     - Every bench changed here is a plain deck under bench/NAME/ with its
       parameters at the top.
     - ring, idac, pfd_cp, settle, loop, startup and the model's block
       decks.

The loop gain was also found 2 to 2.5 times the plan's, because the ring's
gain in current is higher than the bandwidth budget assumed. Gm·Rp was cut
from 4.7 to 1.9 through gm's degeneration. The model bench later read the
ring's gain from a settled run at each setting, where its short search runs had
read it up to a third high at the upper bands (note on the ring's gain read
before the ring had settled). In the CI run of 2026-12-21 it gave 17.0 to
17.4 MHz and 1.58 dB at tt, 15.4 to 17.5 MHz and 1.72 dB at ss and 13.5 to
17.4 MHz and 1.51 dB at ff over N.

Review of the controller landing
--------------------------------

The controller landing was read with the loop locked at every corner. The
readers found circuits short of what the specification and the jitter row
need: no junction areas, a noisy ring feed, DAC cells and band legs that kick
the ring when they switch, transistor decoders that were a third of the IP's
devices, and a CI close to its limit on the slower machine. The rows below
give what was built against each finding and the runs that cover it. Figures
come from ``signoff sim`` runs of 2026-12-22 at one corner each, on the
schematic, as listed in the design notes named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ring's current feed carried 58 pA/√Hz at tt, about 5 ps of
       jitter on its own, mostly from the bias and the legs' gate switches.
     - serious
     - Legs with static gates and sources and steered drains, vbp filtered
       inside the ring (50 kΩ and 80 pF, bypassed through the bias wait),
       degenerated legs and bias diode, and the ring at twice the current,
       so Kico is 2.3 to 3.4 GHz/mA (notes on the ring feed's noise).
     - ring bench, row feed_jitter (at most 1.2 ps): 0.68 to 0.76 ps at tt,
       0.54 to 0.69 ps at ss and 0.80 to 0.89 ps at ff over both
       temperature ends and both wire loads.
   * - C2
     - No device carried junction areas, and a conservative rule slowed the
       top band by 13.5 %.
     - serious
     - One per-fin rule for every device in ip/ and the bench drivers (27 nm
       by 54 nm of area and 54 nm of perimeter a fin, stated in the README),
       and the bands re-centred.
     - tests/test_junction.py on every device; ring bench rows osc_low,
       osc_high, band_overlap and band_reach at every corner, both
       temperature ends and both wire loads: band 0 at code 0 at most
       2.75 GHz, band 15 at code 127 at least 5.29 GHz, overlap at least
       50 % and reach margin at least 3.1 % (ss, 105 °C), for every seed.
   * - C3
     - DAC cells switched on and off put about 2 fC into vring at every
       segment boundary.
     - serious
     - Cells steered between vring and a dump node that an amplifier holds
       on vring, driven from the controller's registered lines.
     - idac bench, row dac_glitch (at most 0.5 fC, every line switching on
       one edge, across every segment boundary both ways): 0.12 to 0.13 fC
       at every corner.
   * - C4
     - A band step up kicked 40 fC into vring through the legs' gate
       switches, and the model's hop row had no kick and ramped only upward.
     - serious
     - Steered legs (D2), a dummy on vring beside each on switch, and the
       filter's gain halved (note on the charge of a band step). The model
       moves the ring's phase by Kico times 2.5 fC at every band step, ramps
       the temperature both ways, and runs a reference round trip at N = 16
       that hops down and up at every corner (note on the reference round
       trip).
     - ring bench, row hop_charge (at most 2.5 fC over five filter time
       constants): 0.86 to 1.89 fC at tt, 0.05 to 1.67 fC at ss and 0.34 to
       1.76 fC at ff. model bench, row hop_excursion at every corner.
   * - C5
     - The band and DAC decoders were 286 of the IP's 883 devices and raced
       at the DAC's major carry.
     - serious
     - goovan_ctrl registers 15 leg lines, 15 segment lines and the 3 lower
       DAC bits on ref_clk, and drives filter_bypass. No decoder is left in
       ip/.
     - tests/test_ctrl_rtl.py compares the lines with the binary codes on
       every cycle of an Icarus run that forces all 16 bands and 128 codes;
       the logic bench passes 24 of 24 cases with the new hop tables.
   * - C13
     - On the slower machine CI took 115 of its 120 minutes.
     - serious
     - Decoding in the logic, the agreement bench removed (its row waits for
       the loop bench's own pair of runs), the settling run's first try at
       12 ps, and every bench printing its CPU seconds.
     - .ci/run prints each bench's CPU line; the times of the last CI run
       are in the README.
   * - D1
     - A filtered vbp with a 1 MHz corner left half of a leg's step after
       the bias wait, and the search climbed to the top bands.
     - serious
     - filter_bypass closes the filter's resistor from reset through the
       bias wait.
     - start-up bench with the lines at their reset values: the ring's
       current settles within 1 % 85 to 87 ns after the supply at ss,
       inside the 107 ns wait. The model's lock time includes the wait.
   * - D2
     - Legs switched at their sources would couple about 1.5 fC a leg onto
       the filtered vbp.
     - serious
     - Each leg's gate and source are static and its drain is steered
       between vring and the dump node.
     - ring bench, row hop_charge, as in C4. The logic case of a middle band
       whose DAC stays at a rail in acquisition is not built yet.
   * - D5
     - A spot reading of the feed at 20 MHz hid the filtered bias noise, and
       the jitter coefficient was understated.
     - serious
     - The feed is judged by its integrated jitter from 100 kHz to 150 MHz
       through a first-order 10 MHz high-pass, with its three largest
       devices in the log. A known-answer test checks the integration
       against the formula for a white density.
     - ring bench, row feed_jitter, as in C1; the known-answer tests in
       tests/test_ring_bench.py.
   * - C14
     - The pfd_cp rows' Run cell did not say that vband comes from the
       bench's own fixture, which runs the pump above goovan_analog's current.
     - minor
     - The Run cell and the fixture's comment say so; no circuit changed.
     - README results table; pfd_cp deck.
