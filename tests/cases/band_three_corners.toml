# Test input: three corners' tuning points, whose bands, overlaps and KVCO ratios tests/test_band.py
# states as worked arithmetic.
# The full-range overlap covers 1.5 to 1.9 GHz and the pump-range overlap does not. A slow segment that only touches
# 1.5 GHz and a typical one wholly above 1.9 GHz must not count in KVCO.

[slow]
vtune_v = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1]
f_ghz = [1.30, 1.50, 1.62, 1.74, 1.86, 1.94]
swing_mvpp = [310, 330, 350, 360, 350, 320]
i_core_ma = [3.1, 3.9, 4.7, 5.5, 6.3, 7.0]

[typical]
vtune_v = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1]
f_ghz = [1.40, 1.55, 1.70, 1.85, 2.00, 2.10]
swing_mvpp = [380, 400, 420, 430, 420, 400]
i_core_ma = [3.4, 4.2, 5.0, 5.8, 6.6, 7.3]

[fast]
vtune_v = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1]
f_ghz = [1.46, 1.56, 1.76, 2.00, 2.20, 2.30]
swing_mvpp = [420, 440, 460, 470, 460, 440]
i_core_ma = [3.8, 4.6, 5.4, 6.2, 7.0, 7.7]
