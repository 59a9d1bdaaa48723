from pathlib import Path

import numpy as np
import pytest

from hopline import band, corners

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vco.toml"
CASES = ROOT / "tests" / "cases"
LIMITS = band.limits(CONFIG)
VTUNE_FIVE_V = [0.1, 0.3, 0.6, 0.9, 1.1]


def curve(f_ghz, vtune_v=VTUNE_FIVE_V):
    n = len(f_ghz)
    return band.check("test", {"vtune_v": vtune_v, "f_ghz": f_ghz, "swing_mvpp": [400.0] * n, "i_core_ma": [5.0] * n})


def write_points(folder, body):
    path = folder / "points.toml"
    path.write_text(body)
    return path


def test_three_corners_worked_out():
    found = band.figures(band.read(CASES / "band_three_corners.toml"), LIMITS)
    each = found["corners"]

    # bands: least and greatest f over all points, and over the points at 0.3 to 0.9 V
    assert (each["slow"]["f_min_ghz"], each["slow"]["f_max_ghz"]) == (1.30, 1.94)
    assert (each["slow"]["f_min_pump_ghz"], each["slow"]["f_max_pump_ghz"]) == (1.50, 1.86)
    assert (each["typical"]["f_min_ghz"], each["typical"]["f_max_ghz"]) == (1.40, 2.10)
    assert (each["typical"]["f_min_pump_ghz"], each["typical"]["f_max_pump_ghz"]) == (1.55, 2.00)
    assert (each["fast"]["f_min_ghz"], each["fast"]["f_max_ghz"]) == (1.46, 2.30)
    assert (each["fast"]["f_min_pump_ghz"], each["fast"]["f_max_pump_ghz"]) == (1.56, 2.20)

    # overlap: max of the three f_min to min of the three f_max
    assert (found["f_min_ghz"], found["f_max_ghz"]) == (1.46, 1.94)
    assert found["band_covered"]
    # 1.56 is above 1.5 and 1.86 below 1.9, so the pump range is not covered
    assert (found["f_min_pump_ghz"], found["f_max_pump_ghz"]) == (1.56, 1.86)
    assert not found["band_pump_covered"]

    # KVCO on 0.2 V steps. slow: 1.30 to 1.50 only touches the edge, then 0.6, 0.6, 0.6 and 0.4 GHz/V
    # across 1.9, so 0.6/0.4. typical: 0.75 four times, 2.00 to 2.10 lies above the band. fast: 0.5, 1.0
    # and 1.2 across 1.9, so 1.2/0.5.
    assert each["slow"]["kvco_ratio"] == pytest.approx(1.5, rel=1e-9)
    assert each["typical"]["kvco_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert each["fast"]["kvco_ratio"] == pytest.approx(2.4, rel=1e-9)
    assert found["kvco_ratio"] == pytest.approx(2.4, rel=1e-9)


def test_curve_of_true_ratio_3_3_fails_on_the_bench_grid():
    # slope k (1 + 2.3 (v - 0.1)), from k at 0.1 V (1.5 GHz) to 3.3 k at 1.1 V (1.9 GHz). Finite differences
    # of a quadratic are its slopes at the midpoints, so 21 points give 3.2425 / 1.0575 = 3.0662.
    k = 0.4 / 2.15
    v = 0.1 + 0.05 * np.arange(21)
    f = 1.5 + k * ((v - 0.1) + 1.15 * (v - 0.1) ** 2)
    ratio = band.kvco_ratio(curve(f, v), LIMITS["band_low_ghz"], LIMITS["band_high_ghz"])
    assert ratio == pytest.approx(3.2425 / 1.0575, rel=1e-9)
    assert ratio > LIMITS["kvco_ratio"]


def test_straight_line_over_the_full_range_misses_the_pump_range():
    # 0.4 GHz/V from 1.5 GHz at 0.1 V, so 1.5 + 0.4 (0.3 - 0.1) = 1.58 and 1.5 + 0.4 (0.9 - 0.1) = 1.82
    v = 0.1 + 0.05 * np.arange(21)
    found = band.figures({"tt": curve(1.5 + 0.4 * (v - 0.1), v)}, LIMITS)
    assert found["band_covered"]
    assert (found["f_min_pump_ghz"], found["f_max_pump_ghz"]) == pytest.approx((1.58, 1.82), rel=1e-9)
    assert not found["band_pump_covered"]
    assert found["kvco_ratio"] == pytest.approx(1.0, rel=1e-9)


def test_corner_order_changes_nothing():
    curves = band.read(CASES / "band_three_corners.toml")
    forward = band.figures(curves, LIMITS)
    backward = band.figures(dict(reversed(list(curves.items()))), LIMITS)
    for key in ("f_min_ghz", "f_max_ghz", "f_min_pump_ghz", "f_max_pump_ghz", "kvco_ratio"):
        assert forward[key] == backward[key]


EDGE_CURVES_GHZ = {
    "f_min_ghz": lambda x: [x, 1.6, 1.7, 1.8, 2.0],
    "f_max_ghz": lambda x: [1.4, 1.6, 1.7, 1.8, x],
    "f_min_pump_ghz": lambda x: [1.3, x, 1.7, 1.95, 2.0],
    "f_max_pump_ghz": lambda x: [1.3, 1.4, 1.7, x, 2.0],
}


@pytest.mark.parametrize("figure, value, passes", [
    ("f_min_ghz", 1.5001, False), ("f_min_ghz", 1.5, True), ("f_min_ghz", 1.4999, True),
    ("f_max_ghz", 1.8999, False), ("f_max_ghz", 1.9001, True),
    ("f_min_pump_ghz", 1.5001, False), ("f_min_pump_ghz", 1.5, True), ("f_min_pump_ghz", 1.4999, True),
    ("f_max_pump_ghz", 1.8999, False), ("f_max_pump_ghz", 1.9001, True),
])
def test_band_just_past_an_edge_fails_and_just_inside_passes(figure, value, passes):
    # a wider corner beside it, so that the overlap is the edge corner's band
    wide = curve([1.2, 1.3, 1.7, 2.1, 2.2])
    found = band.figures({"wide": wide, "edge": curve(EDGE_CURVES_GHZ[figure](value))}, LIMITS)
    assert found[figure] == value
    assert found["band_pump_covered" if "pump" in figure else "band_covered"] == passes


@pytest.mark.parametrize("body, message", [
    ("[tt]\nvtune_v = [0.1, 0.3, 0.9]\nf_ghz = [1.4, 1.6, 1.9]\nswing_mvpp = [400, 400, 400]\n"
     "i_core_ma = [5, 5, 5]\n", r"no point at Vtune 1\.1 V"),
    ("[tt]\nvtune_v = [0.1, 0.3, 0.6, 1.1]\nf_ghz = [1.4, 1.6, 1.7, 1.9]\nswing_mvpp = [400, 400, 400, 400]\n"
     "i_core_ma = [5, 5, 5, 5]\n", r"no point at Vtune 0\.9 V"),
    ("[tt]\nvtune_v = [0.1, 0.3, 0.9, 1.1]\nf_ghz = [1.4, 1.6, 1.9]\nswing_mvpp = [400, 400, 400, 400]\n"
     "i_core_ma = [5, 5, 5, 5]\n", "unequal length"),
    ("[tt]\nvtune_v = [0.1, 0.3, 0.9, 1.1]\nf_ghz = [1.4, \"1.6\", 1.9, 2.0]\nswing_mvpp = [400, 400, 400, 400]\n"
     "i_core_ma = [5, 5, 5, 5]\n", "f_ghz: not a number"),
    ("[tt]\nvtune_v = [0.1, 0.3, 0.9, 1.1]\nf_ghz = [1.4, nan, 1.9, 2.0]\nswing_mvpp = [400, 400, 400, 400]\n"
     "i_core_ma = [5, 5, 5, 5]\n", "f_ghz: a value is not finite"),
    ("[tt]\nvtune_v = [0.1, 0.3, 0.9, 1.1]\nf_ghz = [1.4, 0, 1.9, 2.0]\nswing_mvpp = [400, 400, 400, 400]\n"
     "i_core_ma = [5, 5, 5, 5]\n", "not positive"),
    ("[tt]\nvtune_v = [0.1, 0.9, 0.3, 1.1]\nf_ghz = [1.4, 1.6, 1.9, 2.0]\nswing_mvpp = [400, 400, 400, 400]\n"
     "i_core_ma = [5, 5, 5, 5]\n", "does not rise strictly"),
    ("[tt]\nvtune_v = [0.1, 0.3, 0.9, 1.1]\nf_ghz = [1.4, 1.6, 1.9, 2.0]\nswing_mvpp = [400, 400, 400, 400]\n",
     "i_core_ma: missing"),
    ("[tt]\nvtune_v = []\nf_ghz = []\nswing_mvpp = []\ni_core_ma = []\n", "no points"),
    ("# nothing\n", "no corners"),
    ("[tt\nvtune_v = [0.1]\n", "not readable as TOML"),
])
def test_bad_points_fail(tmp_path, body, message):
    with pytest.raises(band.BandError, match=message):
        band.read(write_points(tmp_path, body))


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(band.BandError, match="no such points file"):
        band.read(tmp_path / "none.toml")


def test_sign_change_or_zero_slope_gives_1000():
    low, high = LIMITS["band_low_ghz"], LIMITS["band_high_ghz"]
    assert band.kvco_ratio(curve([1.4, 1.6, 1.8, 1.7, 1.95]), low, high) == 1000
    assert band.kvco_ratio(curve([1.4, 1.6, 1.6, 1.8, 1.95]), low, high) == 1000
    # the same turn below the band does not count: 1.0 GHz/V over 0.2/0.3
    assert band.kvco_ratio(curve([1.4, 1.3, 1.6, 1.8, 1.95]), low, high) == pytest.approx(1.5, rel=1e-9)


def test_main_prints_figures(capsys):
    assert band.main([str(CASES / "band_three_corners.toml"), "--config", str(CONFIG)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "fast.kvco_ratio = 2.4" in lines
    assert "f_min_pump_ghz = 1.56" in lines
    assert "band_pump_covered = 0" in lines
    assert "kvco_ratio = 2.4" in lines


def test_limit_reader_finds_own_and_locked_rows():
    assert corners.spec_bound("band_pump_high_ghz", "min", CONFIG) == 1.9
    assert corners.spec_bound("kvco_ratio", "max", CONFIG) == 3


def test_limit_reader_fails_on_a_missing_row_or_bound():
    with pytest.raises(corners.CornerError, match="no spec row named 'band_middle_ghz'"):
        corners.spec_bound("band_middle_ghz", "max", CONFIG)
    with pytest.raises(corners.CornerError, match="spec 'band_low_ghz' has no min"):
        corners.spec_bound("band_low_ghz", "min", CONFIG)
