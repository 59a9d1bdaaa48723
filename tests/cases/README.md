# Test inputs

The sizes and limits files here are test inputs, not generated. Each begins with a comment saying what it tests.

`traces.toml` is not generated either. It defines the synthetic traces of the core bench that `tests/test_trace.py`
reads, and the figures `hopline.trace.figures` is expected to give from each. For each case the test adds the case's
tones to the levels, writes the trace into its temporary folder in the form the bench's `wrdata` leaves, and reads it
back with `hopline.trace.read`. That form is a header line of names,
`time v(xp) v(xn) v(outp) v(outn) i(vddc) v(xcore.yp)`, then one row a time point on the grid of the `[grid]` table.
A case's own `grid` table replaces the keys it names, as the common-mode hold cases do to take the sizing loop's
20 ns window.

A tone is a sine on one signal. Its amplitude is its peak, in mV or for the supply in mA, and its phase is taken at
the window's start. A tone with `growth` has its envelope multiplied by `growth` every `growth_period_ns`, so that a
growth under 1 makes a decaying tone.

| Signal | Where the tone goes |
|--------|---------------------|
| `differential` | `v(xp) - v(xn)`, half on each side |
| `output` | `v(outp) - v(outn)`, half on each side |
| `common` | `v(xp)` and `v(xn)` alike |
| `supply` | `i(vddc)` |
| `yp` | `v(xcore.yp)` |

cm_ratio compares the common-mode tone on `v(xp) + v(xn)` with the differential one, so a `common` tone of 20 mV
beside a `differential` tone of 200 mV gives 0.2.

| Case | Holds |
|------|-------|
| `known` | A steady oscillation with a common-mode tone on 2 f0 and a smaller one at 0.9 GHz |
| `cm_counted` | A common-mode tone 6% above 2 f0, outside the even-harmonic band |
| `cm_even` | A common-mode tone 4% above 2 f0, inside the even-harmonic band |
| `margin_above` | cm_ratio just above its limit, the core swing just above its limit and the smaller of the two |
| `margin_below` | cm_ratio just below its limit, the output swing just below its limit and the smaller of the two |
| `quiet` | A differential swing too small to count as oscillation |
| `cm_oscillation` | A common-mode oscillation at 2.6 GHz with next to no differential |
| `growing` | An envelope that grows by the same factor in each half of the window |
| `dying` | A differential kick falling to a quarter across the window |

The common-mode hold cases put a differential of 200 mV at 1.4915 GHz, and its 2 f0 in the common mode at 0.3 of
it, beside the tones below. A common-mode tone counts only where its amplitude over the second half of the window
is at least `hopline.trace.HELD_SHARE` (0.5) of that over the first, and for these tones that share is the growth
over 10 ns.

| Case | Common-mode tones | cm_ratio |
|------|-------------------|----------|
| `cm_ringing` | 2.75 GHz falling tenfold in 10 ns from 1.0, whose lobe alone reads 0.124 on the whole window | under 0.01 |
| `cm_steady_above` | 2.75 GHz steady at 0.11 | 0.11 |
| `cm_steady_below` | 2.75 GHz steady at 0.09 | 0.09 |
| `cm_growing` | 2.75 GHz growing from 0.08 to 0.32 | between the two |
| `cm_ringing_over_steady` | The ringing of `cm_ringing` at 3.3 GHz, and 2.75 GHz steady at 0.05 | 0.05 |
| `cm_steady_over_ringing` | 3.3 GHz steady at 0.07, and a smaller ringing at 2.75 GHz | 0.07 |
| `cm_held_above` | 3.32 GHz from 0.2, falling to 0.52 in 10 ns | 0.106 |
| `cm_held_below` | 3.32 GHz from 0.2, falling to 0.48 in 10 ns | under 0.01 |

`band_three_corners.toml` holds the tuning points of three corners in the form `hopline.band.read` takes, one table a
corner with arrays `vtune_v`, `f_ghz`, `swing_mvpp` and `i_core_ma` of equal length on six Vtune points.
`tests/test_band.py` states their bands, overlaps and KVCO ratios, each worked out in a comment. The full-range
overlap covers 1.5 to 1.9 GHz and the pump-range overlap does not.

| Corner | Holds |
|--------|-------|
| `slow` | The lowest band, with a first segment that only touches 1.5 GHz and so takes no part in KVCO |
| `typical` | One slope throughout the band, and a last segment wholly above 1.9 GHz |
| `fast` | The highest band, whose rising slope gives the worst KVCO ratio |
