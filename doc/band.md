# The band tool

`hopline.band` judges a sizing's tuning curves. It takes each corner's tuning points (Vtune, f, swing,
core current) and gives each corner's band, the overlap of all corners and the KVCO ratio. The
sizing loop will score every trial with it and the tuning bench will print through it. The limits
come from the rows and are never typed in the code. `hopline.corners.spec_bound` reads a row's bound
from signoff/vco.toml and the locked file it includes.

| figure | what | limit, from the row |
|---|---|---|
| f_min_ghz, f_max_ghz | the overlap over Vtune 0.1 to 1.1 V, the greatest corner f_min to the least corner f_max | band_low_ghz, at most 1.5; band_high_ghz, at least 1.9 |
| f_min_pump_ghz, f_max_pump_ghz | the same over Vtune 0.3 to 0.9 V | band_pump_low_ghz, at most 1.5; band_pump_high_ghz, at least 1.9 |
| band_covered, band_pump_covered | 1 where the overlap meets both limits | |
| kvco_ratio | the worst corner's largest over smallest \|df/dVtune\| on the segments between the band edges | kvco_ratio, at most 3 |
| CORNER.f_min_ghz and the rest | each corner's own figures | |

A segment counts for KVCO when some length of it lies between 1.5 and 1.9 GHz. A straight segment
clipped at an interpolated edge keeps its slope, so the edge only decides which segments count. A
sign change or a zero slope among them gives 1000, and so does a curve with no segment in the band.

The points must rise strictly in Vtune and hold a point at each range end (0.1, 0.3, 0.9 and 1.1 V,
within 1 mV). A missing column, arrays of unequal length, a value that is not a finite number or a
frequency that is not positive fails with BandError. `python -m hopline.band POINTS.toml` prints the
figures as `name = number`, one table a corner in the file, and exits 2 on input it cannot read.

## Tests

tests/test_band.py holds them. The worked case is three corners on 0.2 V steps
(tests/cases/band_three_corners.toml), whose figures the test states with the arithmetic in comments.

| corner | band over 0.1 to 1.1 V (GHz) | over 0.3 to 0.9 V (GHz) | KVCO ratio |
|---|---|---|---|
| slow | 1.30 to 1.94 | 1.50 to 1.86 | 1.5 |
| typical | 1.40 to 2.10 | 1.55 to 2.00 | 1.0 |
| fast | 1.46 to 2.30 | 1.56 to 2.20 | 2.4 |
| overlap | 1.46 to 1.94, covered | 1.56 to 1.86, not covered | 2.4 |

The other cases are these.

- A curve whose slope rises smoothly from k at 1.5 GHz to 3.3 k at 1.9 GHz, sampled on the 0.05 V grid
  of 21 points, gives 3.066 and fails. The finite differences of the quadratic are its slopes at the
  midpoints, so the grid under-reports the true 3.3 but stays above 3.
- A straight line from 1.5 GHz at 0.1 V to 1.9 GHz at 1.1 V covers the full range and only 1.58 to
  1.82 GHz over the pump's range.
- The corners in both orders give the same overlaps and the same worst KVCO ratio.
- An overlap edge at 1.5001 GHz fails and one at 1.5 or 1.4999 GHz passes. An upper edge at
  1.8999 GHz fails and one at 1.9001 GHz passes. The pump range is tested the same way.
- Missing, garbled, non-finite and unsorted points fail, as do a missing file and a missing row or
  bound.

The planted fault band_union replaces the overlap by the union of the corner bands. With it the pump
range of the worked case becomes 1.50 to 2.20 GHz and passes, and the worked case fails. Sign-off's
faults check runs the band tests on the patched copy and reports the fault caught.
