# LOOP
# tt figures of the model bench's block decks: pump, sink, node, transconductor and
# delays as fitted there. Kico is 6.88 GHz/mA at N = 16 from the settled ring runs and
# 9.72 GHz/mA at N = 10 from the short runs, which read it right at the low bands. N = 12
# and 14 get Kico for the same 10.6 MHz crossover.

[loop]
reset_delay = 39.1e-12
rp = 3980.0
cp = 0.894e-12
gm = 0.483e-3
div_delay = 43.0e-12
sampler_delay = 55.6e-12
charge_offset = 0.46e-15
sink_ratio = 0.0502

[loop.n10]
icp = 35.4e-6
kico = 9.72e12
ripple_pole = 80.0e6

[loop.n12]
icp = 49.7e-6
kico = 8.36e12
ripple_pole = 82.5e6

[loop.n14]
icp = 61.2e-6
kico = 7.92e12
ripple_pole = 83.8e6

[loop.n16]
icp = 80.9e-6
kico = 6.88e12
ripple_pole = 85.4e6

# BAND MAP
# Equal band steps, each band spanning the DAC, with vp at vmid. The 20 % span is the
# ring bench's at tt, and the 6.6 % step puts N = 10 on band 3 at code 49 as the model
# bench found at tt. A case may anchor its map: anchor = [band, code, ratio] puts that
# band and code at ratio times the case's target frequency. Cycles count from reset
# release.

[map]
f_low = 2.30e9
band_step = 0.066
dac_span = 0.20

# LOCK AT EACH N

[[case]]
name = "lock_n10"
n_div = 10
phases = 4
expect = "lock"
lock_within_us = 3.0

[[case]]
name = "lock_n12"
n_div = 12
phases = 4
expect = "lock"
lock_within_us = 3.0

[[case]]
name = "lock_n14"
n_div = 14
phases = 4
expect = "lock"
lock_within_us = 3.0

[[case]]
name = "lock_n16"
n_div = 16
phases = 4
expect = "lock"
lock_within_us = 3.0

# TOP BAND BEYOND REACH
# Band 15 at code 127 short of 4.8 GHz: every window phase must end in NO_BAND.

[[case]]
name = "top_beyond_1pct"
n_div = 16
phases = 16
map = { anchor = [15, 127, 0.99] }
expect = "no_band"
cycles = 800

[[case]]
name = "top_beyond_2pct"
n_div = 16
phases = 16
map = { anchor = [15, 127, 0.98] }
expect = "no_band"
cycles = 800

[[case]]
name = "top_beyond_3pct"
n_div = 16
phases = 16
map = { anchor = [15, 127, 0.97] }
expect = "no_band"
cycles = 800

[[case]]
name = "top_inside_1pct"
n_div = 16
phases = 16
map = { anchor = [15, 127, 1.01] }
expect = "lock"
lock_within_us = 3.0

# END BANDS JUST INSIDE REACH
# The reach check has no band to move to, so the failed end is counted again over 128 cycles.

[[case]]
name = "band0_inside_0p5pct"
n_div = 10
phases = 8
map = { anchor = [0, 0, 0.995] }
expect = "lock"
lock_within_us = 3.0

[[case]]
name = "band15_inside_0p5pct"
n_div = 16
phases = 8
map = { anchor = [15, 127, 1.005] }
expect = "lock"
lock_within_us = 3.0

# KEPT BAND 3 % FAST
# Manual start on a band 3 % fast at code 64, first divider edge 1 ns late; lock must
# wait until the ring is back within 2 %.

[[case]]
name = "band_fast_3pct"
n_div = 16
phases = [1.0e-9]
map = { anchor = [10, 64, 1.03] }
registers = [[0x6, 10], [0x7, 64], [0x8, 16], [0x9, 16]]
ctrl = 0x17
expect = "lock"
after_lock = 400

# BANDS AT -5 % AND +2 %
# In some window phases the search keeps the lower band, which reaches the target at
# code 127 in only some phases. The sequencer must end on the upper band, by the reach
# check's move or by a hop in lock.

[[case]]
name = "bands_minus5_plus2"
n_div = 16
phases = 16
map = { band_step = 0.07368, dac_span = 0.14, anchor = [8, 64, 0.95] }
expect = "lock"
final_band = 9
after_lock = 300

# DAC VALUE BETWEEN CODES
# Band 10 needs code 64.05, so the delta-sigma must carry about once in 20 cycles.

[[case]]
name = "dac_fraction_0p05"
n_div = 16
phases = 2
map = { anchor = [10, 64.05, 1.0] }
expect = "lock"
after_lock = 600
dac_mean = 64.05

# LOOP BANDWIDTH ENDS
# Kico for a jitter transfer whose -3 dB point is 8 or 24 MHz at N = 16, found with the
# model's proportional path alone and the code held (a 10 ps tone, 300 cycles a frequency).

[[case]]
name = "loop_8mhz"
n_div = 16
phases = 4
loop = { kico = 4.11e12 }
expect = "lock"
lock_within_us = 3.0

[[case]]
name = "loop_24mhz"
n_div = 16
phases = 4
loop = { kico = 9.60e12 }
expect = "lock"
lock_within_us = 3.0

# BAND TRACKING
# The ring drifts to 10 % fast of its start and then to 2 % slow, over 40000 cycles each
# way (the map is 12.5 % faster at 105 C than at 25 C), with hop tables written from
# the map.

[[case]]
name = "drift_hops"
n_div = 16
phases = [0.0]
map = { anchor = [10, 64, 1.0], temperature = 25.0, second_temperature = 105.0, second_scale = 1.125 }
temperature = [[0, 25.0], [1000, 25.0], [41000, 89.0], [81000, 12.2]]
hops_from_map = true
expect = "lock"
cycles = 82000
hops_each_way = 1
max_excursion_ps = 127.0

# SAMPLER TRIM WITH THE PUMP OFF
# The trim must cancel the sampler offset while preset holds vp at vmid. Codes 22 and 11
# leave the least of +4 and -3 mV in steps of 0.66 mV.

[[case]]
name = "sampler_trim_plus4mv"
n_div = 16
phases = 2
loop = { sampler_offset = 4.0e-3 }
expect = "lock"
samp_trim = 22

[[case]]
name = "sampler_trim_minus3mv"
n_div = 12
phases = 2
loop = { sampler_offset = -3.0e-3 }
expect = "lock"
samp_trim = 11

# LOSS OF LOCK AND RELOCK
# A 25 % ring step at cycle 1000 (the map's temperature step) loses lock; auto-relock
# searches again, and the sticky flag stays set until it is written with bit 6.

[[case]]
name = "loss_and_relock"
n_div = 16
phases = [0.0]
map = { temperature = 25.0, second_temperature = 105.0, second_scale = 1.25 }
temperature = [[0, 25.0], [1000, 25.0], [1003, 105.0]]
bus = [{ cycle = 2100, read = 0xA }, { cycle = 2110, write = 0xA, data = 0x40 }, { cycle = 2120, read = 0xA }]
expect = "lock"
relock = true
cycles = 2200
