# Test input: synthetic traces of the core bench, each with the figures it should give. README.md says how a tone
# is read.

[grid]
t_start_ns = 120.0
t_stop_ns = 160.0
step_ps = 5.0

# levels under the tones
[levels]
common_v = 0.5
output_v = 0.75
supply_ma = -1.3
yp_v = 0.9

[cases.known]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 3.4, amplitude_mv = 20.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 0.9, amplitude_mv = 5.0, phase_rad = 0.7 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]

[cases.known.figures]
oscillates = 1
f0_ghz = 1.7
swing_core_mvpp = 400.0
swing_out_mvpp = 320.0
buffer_gain = 0.8
i_core_ma = 1.3
settle_pct = 0.0
cm_ratio = 0.05
cm_peak_ghz = 0.9

[cases.cm_counted]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 3.604, amplitude_mv = 20.0, phase_rad = 0.7 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]
figures = { cm_ratio = 0.2, cm_peak_ghz = 3.604 }

# the common-mode tone lies inside the even-harmonic band, so it counts for nothing
[cases.cm_even]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 3.536, amplitude_mv = 20.0, phase_rad = 0.7 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]
figures = { cm_ratio = 0.0 }

[cases.margin_above]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 151.5, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 165.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 0.9, amplitude_mv = 7.95375, phase_rad = 0.7 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]
figures = { cm_ratio = 0.105, swing_core_mvpp = 303.0, swing_out_mvpp = 330.0 }

[cases.margin_below]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 148.5, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 0.9, amplitude_mv = 7.6, phase_rad = 0.7 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]
figures = { cm_ratio = 0.095, swing_core_mvpp = 320.0, swing_out_mvpp = 297.0 }

[cases.quiet]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 4.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 3.2, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 3.4, amplitude_mv = 2.0, phase_rad = 0.3 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]
figures = { swing_core_mvpp = 8.0, oscillates = 0, cm_ratio = 1000.0 }

[cases.cm_oscillation]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 0.5, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 0.4, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.6, amplitude_mv = 100.0, phase_rad = 0.3 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]
figures = { oscillates = 0, cm_ratio = 1000.0, cm_peak_ghz = 2.6, swing_cm_mvpp = 200.0 }

# 34 whole cycles in each half of the window, so the last half is the first one times the growth
[cases.growing]
tones = [
    { signal = "differential", frequency_ghz = 1.7, amplitude_mv = 200.0, phase_rad = 0.3, growth = 1.05, growth_period_ns = 20.0 },
    { signal = "output", frequency_ghz = 1.7, amplitude_mv = 160.0, phase_rad = 0.3, growth = 1.05, growth_period_ns = 20.0 },
    { signal = "supply", frequency_ghz = 3.4, amplitude_ma = 0.1, phase_rad = 0.3 },
    { signal = "yp", frequency_ghz = 1.7, amplitude_mv = 50.0, phase_rad = 1.3 },
]
# the first and the last whole cycle are 66 periods apart, 38.82 ns, so the swing grows 1.05^1.941
figures = { oscillates = 1, settle_pct = 9.93 }

# a kick dying away, 20 mV at the window's start and a quarter of that 40 ns later, as a point below the
# gyrator's start-up edge leaves it
[cases.dying]
tones = [
    { signal = "differential", frequency_ghz = 2.1, amplitude_mv = 20.0, phase_rad = 0.3, growth = 0.25, growth_period_ns = 40.0 },
    { signal = "output", frequency_ghz = 2.1, amplitude_mv = 16.0, phase_rad = 0.3, growth = 0.25, growth_period_ns = 40.0 },
]
figures = { oscillates = 0 }

# the common-mode hold cases, on the sizing loop's 20 ns window, each with 2 f0 in the common mode (README.md)

# a Vtune step's ringing
[cases.cm_ringing]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 2.75, amplitude_mv = 100.0, phase_rad = 0.7, growth = 0.1, growth_period_ns = 10.0 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_ratio = 0.0 }

[cases.cm_steady_above]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 2.75, amplitude_mv = 11.0, phase_rad = 0.7 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_ratio = 0.11, cm_peak_ghz = 2.75 }

[cases.cm_steady_below]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 2.75, amplitude_mv = 9.0, phase_rad = 0.7 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_ratio = 0.09, cm_peak_ghz = 2.75 }

[cases.cm_growing]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 2.75, amplitude_mv = 8.0, phase_rad = 0.7, growth = 2.0, growth_period_ns = 10.0 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_peak_ghz = 2.75 }

# the ringing the largest peak, beside a smaller steady tone
[cases.cm_ringing_over_steady]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 3.3, amplitude_mv = 100.0, phase_rad = 0.7, growth = 0.1, growth_period_ns = 10.0 },
    { signal = "common", frequency_ghz = 2.75, amplitude_mv = 5.0, phase_rad = 0.2 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_ratio = 0.05, cm_peak_ghz = 2.75 }

# the steady tone the largest peak, beside a smaller ringing
[cases.cm_steady_over_ringing]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 3.3, amplitude_mv = 7.0, phase_rad = 0.7 },
    { signal = "common", frequency_ghz = 2.75, amplitude_mv = 12.0, phase_rad = 0.2, growth = 0.1, growth_period_ns = 10.0 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_ratio = 0.07, cm_peak_ghz = 3.3 }

# tones falling to just over and just under trace.HELD_SHARE in 10 ns, 0.4 of a bin off the window's grid
[cases.cm_held_above]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 3.32, amplitude_mv = 20.0, phase_rad = 0.7, growth = 0.52, growth_period_ns = 10.0 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_ratio = 0.106, cm_peak_ghz = 3.32 }

[cases.cm_held_below]
grid = { t_stop_ns = 140.0 }
tones = [
    { signal = "differential", frequency_ghz = 1.4915, amplitude_mv = 200.0, phase_rad = 0.3 },
    { signal = "output", frequency_ghz = 1.4915, amplitude_mv = 160.0, phase_rad = 0.3 },
    { signal = "common", frequency_ghz = 2.983, amplitude_mv = 30.0, phase_rad = 1.1 },
    { signal = "common", frequency_ghz = 3.32, amplitude_mv = 20.0, phase_rad = 0.7, growth = 0.48, growth_period_ns = 10.0 },
    { signal = "supply", frequency_ghz = 2.983, amplitude_ma = 0.1, phase_rad = 0.3 },
]
figures = { cm_ratio = 0.0 }
