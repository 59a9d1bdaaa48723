# Test inputs

The sizes and limits files here are test inputs, not generated. Each begins with a comment saying what it tests.

`traces.toml` is not generated either. It defines the synthetic traces of the core bench that `tests/test_trace.py`
reads, and the figures `hopline.trace.figures` is expected to give from each. For each case the test adds the case's
tones to the levels, writes the trace into its temporary folder in the form the bench's `wrdata` leaves, and reads it
back with `hopline.trace.read`. That form is a header line of names,
`time v(xp) v(xn) v(outp) v(outn) i(vddc) v(xcore.yp)`, then one row a time point on the grid of the `[grid]` table.

A tone is a sine on one signal. Its amplitude is its peak, in mV or for the supply in mA, and its phase is taken at
the window's start. The envelope of a growing tone is multiplied by `growth` every `growth_period_ns`.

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

`band_three_corners.toml` holds the tuning points of three corners in the form `hopline.band.read` takes, one table a
corner with arrays `vtune_v`, `f_ghz`, `swing_mvpp` and `i_core_ma` of equal length on six Vtune points.
`tests/test_band.py` states their bands, overlaps and KVCO ratios, each worked out in a comment. The full-range
overlap covers 1.5 to 1.9 GHz and the pump-range overlap does not.

| Corner | Holds |
|--------|-------|
| `slow` | The lowest band, with a first segment that only touches 1.5 GHz and so takes no part in KVCO |
| `typical` | One slope throughout the band, and a last segment wholly above 1.9 GHz |
| `fast` | The highest band, whose rising slope gives the worst KVCO ratio |
