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
       cycles.
     - Not built yet (lock detection is part of the controller).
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
     - Not built yet (band tracking is part of the controller).
   * - 7
     - A 32-cycle count resolves only ±3.1 %, so bands beyond the DAC's reach
       are accepted and the loop relocks forever without raising no_band.
     - serious
     - Reach check of the kept band at DAC 0 and 127.
     - Not built yet (band search is part of the controller).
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
     - Not built yet (lock_time comes from the loop model).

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
   * - A1
     - The first sign change selects the tracking gain while a band 3 % fast
       still slips cycles, so the DAC takes over 600 cycles to arrive.
     - serious
     - The integral gain halves at every sign change, from GAIN_ACQ down to
       GAIN_TRK. A loop that slips cycles still halves its gain at each half
       beat, so the controller must also return the gain to GAIN_ACQ while a
       window count is off by more than one.
     - Gear-shift tests in tests/test_integ.py and the settling run. The
       window count is part of the controller, not built yet, so this case
       stays open in the pending list.
   * - A2
     - No bench shows that the ring and bias start, and a four-stage
       pseudo-differential ring has a static latched state.
     - serious
     - Latches sized so that the equal-output state is unstable, and a
       start-up leg in the bias.
     - The startup bench (rows ramp_start and latch_start): from a 10 ns
       supply ramp and from the equal-output state, at bands 0 and 15 and
       every seed, the ring starts within about 1 ns at every corner.
   * - A3
     - Start-up can stop in NO_BAND although a neighbouring band fits.
     - serious
     - On a failed reach check, move one band towards the failed count and
       check again before NO_BAND.
     - Not built yet (band search is part of the controller).
   * - A4
     - The sampler is trimmed while pump current flows through the preset
       switch, moving the lock point by about 55 ps.
     - serious
     - The pump's enable is the inverse of preset, so both the UP source and
       the sink are off while vp is preset.
     - goovan_analog drives the pump's en from preset through an inverter.
       The check of the sampler trim with the PFD off frequency is not
       built yet and stands in the pending list.
   * - A5
     - A band hop in service can shift the clock by almost a reference period
       with lock still high.
     - serious
     - Up and down HOP values per band, landing slow at every corner, and
       GAIN_ACQ until the loop resettles.
     - Not built yet (band tracking is part of the controller).
