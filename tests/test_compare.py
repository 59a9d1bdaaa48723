import io
from pathlib import Path

import numpy as np
import pytest

from hopline import compare, corners, model, netlist, op, sizes as sizes_mod, spice
from hopline.compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco.toml"
# the sizes the extracted gyrator below was drawn from, and the hand solve's 2.4% was measured on
FIRST_SIZES = ROOT / "sizes" / "gyrator_first.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CASE_OP = ROOT / "tests" / "cases" / "op_tt.out"
CASE = compare.Case("rf", "schematic", "tt", 4000, 0.35, 0.35)


def test_a_point_at_20_1_percent_complex_error_is_reported_and_one_at_19_9_is_not():
    assert compare.LIMIT == 0.20

    # Zm off Zs at right angles, so |Zm| / |Zs| - 1 is only 2% at either point
    f_hz = np.array([1.11e9, 2.22e9])
    zs = np.array([30 + 40j, 30 + 40j])
    zm = zs * np.array([1 + 0.201j, 1 + 0.199j])
    error = compare.relative_error(zm, zs)
    assert error == pytest.approx([0.201, 0.199], rel=1e-12)
    assert list(compare.over_limit(error)) == [0]

    out = io.StringIO()
    compare.print_points([compare.Result(CASE, {}, f_hz, zs, zm, 1000.0)], out)
    rows = [line for line in out.getvalue().splitlines() if CASE.label() in line]
    assert len(rows) == 1
    assert " 1.11 " in rows[0] and "0.201" in rows[0]


def test_the_relative_error_stays_finite_where_re_or_im_of_zs_is_zero():
    zs = np.array([0 + 50j, 50 + 0j])
    zm = np.array([5 + 50j, 50 - 10j])
    assert compare.relative_error(zm, zs) == pytest.approx([0.1, 0.2], rel=1e-12)


def test_a_simulated_zin_of_zero_fails():
    with pytest.raises(CompareError, match="zero"):
        compare.relative_error([1 + 1j, 1 + 1j], [50 + 0j, 0j])


def test_a_point_that_is_not_finite_fails():
    with pytest.raises(CompareError, match="not finite"):
        compare.relative_error(np.array([1 + 1j, np.nan]), np.array([1 + 1j, 2 + 2j]))
    with pytest.raises(CompareError, match="not finite"):
        compare.relative_error(np.array([1 + 1j, 2 + 2j]), np.array([1 + 1j, np.inf]))


def test_the_worst_point_is_the_larger_error_in_either_order():
    assert compare.worst([0.3, 0.5]) == 1
    assert compare.worst([0.5, 0.3]) == 0


@pytest.mark.parametrize("error", [[], [0.3, np.nan], [0.3, np.inf]])
def test_a_worst_point_of_no_finite_errors_fails(error):
    with pytest.raises(CompareError):
        compare.worst(error)


def test_disagreements_on_condition_6_are_found_in_either_direction_and_agreements_are_not():
    # (6) holds in the model only, in ngspice only, in both, in neither
    zm = np.array([-1 + 1j, 1 + 1j, -1 + 1j, 1 - 1j])
    zs = np.array([1 + 1j, -1 + 1j, -2 + 3j, -1 - 1j])
    assert list(compare.disagreements(zm, zs)) == [0, 1]


SWEEP_HZ = np.array([0.5e9, 0.6e9, 0.7e9])
SWEEP_TEXT = (" 5.000000000000000e+08  8.421622055552340e-01  2.638387150843646e+01 \n"
              " 6.000000000000000e+08 -1.358799760570240e+00  3.325294380834755e+01 \n"
              " 7.000000000000000e+08 -3.972292566439689e+00  4.116652267260806e+01 \n")


def test_a_good_sweep_reads_back_as_complex(tmp_path):
    path = tmp_path / "zin_0"
    path.write_text(SWEEP_TEXT)
    z = compare.read_sweep(path, SWEEP_HZ)
    assert z.dtype == complex
    assert z == pytest.approx([0.842162205555234 + 26.38387150843646j,
                               -1.35879976057024 + 33.25294380834755j,
                               -3.972292566439689 + 41.16652267260806j], rel=1e-12)


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(CompareError, match="no sweep file"):
        compare.read_sweep(tmp_path / "zin_0", SWEEP_HZ)


@pytest.mark.parametrize("old, new, message", [
    ("8.421622055552340e-01", "ohm", "not three numbers"),
    ("  2.638387150843646e+01", "", "not three numbers"),
    ("3.325294380834755e+01", "nan", "not finite"),
    ("4.116652267260806e+01", "inf", "not finite"),
    (" 7.000000000000000e+08 -3.972292566439689e+00  4.116652267260806e+01 \n", "", "2 points, expected 3"),
    ("6.000000000000000e+08", "6.010000000000000e+08", "not the grid"),
])
def test_a_garbled_sweep_fails(tmp_path, old, new, message):
    path = tmp_path / "zin_0"
    text = SWEEP_TEXT.replace(old, new, 1)
    assert text != SWEEP_TEXT
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.read_sweep(path, SWEEP_HZ)


EXTRACTED = """\
* gyrator, extracted by Magic
.subckt gyrator X Y VDDC VSS
X0 VDDC z X VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 VSS X Y VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X29 Y z VSS rppd l=15u w=0.5u b=0 postsim=1
X30 X z VDDC VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
.ends
"""
RPPD_LINE = "X29 Y z VSS rppd l=15u w=0.5u b=0 postsim=1"


def test_the_extracted_rppd_gets_the_length_asked_for():
    sz = sizes_mod.load(FIRST_SIZES)
    out = compare.extracted_cell(EXTRACTED, sz, 4.505, "gyrator.spice")
    assert out == EXTRACTED.replace(RPPD_LINE, "X29 Y z VSS rppd l=4.505u w=0.5u b=0 postsim=1")


@pytest.mark.parametrize("old, new, message", [
    (RPPD_LINE + "\n", "", "0 rppd lines"),
    (RPPD_LINE, RPPD_LINE + "\n" + RPPD_LINE.replace("X29", "X31"), "2 rppd lines"),
    (".subckt gyrator X Y VDDC VSS\n", "", "no '.subckt gyrator"),
    ("w=0.5u b=0", "w=0.7u b=0", "w=0.7u"),
    ("w=0.5u b=0", "w=0.5u b=1", "b=1"),
    ("l=15u w=0.5u", "l=12u w=0.5u", "extract the layout"),
    ("b=0 postsim", "b=0.0 postsim", "not a whole number"),
    (" postsim=1", "", "no postsim=1"),
])
def test_an_extracted_cell_that_does_not_match_the_sizes_fails(old, new, message):
    sz = sizes_mod.load(FIRST_SIZES)
    text = EXTRACTED.replace(old, new, 1)
    assert text != EXTRACTED
    with pytest.raises(CompareError, match=message):
        compare.extracted_cell(text, sz, 4.505, "gyrator.spice")


BAND_GRID_HZ = np.linspace(1.0e9, 2.4e9, 15)


def band_zin():
    inside = (BAND_GRID_HZ > 1.45e9) & (BAND_GRID_HZ < 1.95e9)
    return np.where(inside, -10 + 50j, 10 - 50j)


def test_condition_6_over_the_whole_band_passes():
    assert compare.band_verdict(BAND_GRID_HZ, band_zin()) == (True, None, None)


def test_one_point_in_the_band_with_re_at_zero_fails_at_that_frequency():
    z = band_zin()
    z[7] = 0 + 50j
    ok, first_re, first_im = compare.band_verdict(BAND_GRID_HZ, z)
    assert not ok
    assert first_re == pytest.approx(1.7e9, rel=1e-12)
    assert first_im is None


def test_a_sweep_with_no_point_in_the_band_fails():
    f_hz = np.array([1.0e9, 1.4e9, 2.0e9])
    with pytest.raises(CompareError, match="no point"):
        compare.band_verdict(f_hz, np.full(3, -10 + 50j))


def zin_by_hand(figures, f_hz):
    t = op.device_terms(figures)
    c1, c2 = t["m1"], t["m2"]
    gm1, gds1 = figures["xm1.gm_s"], figures["xm1.gds_s"]
    gm2, gds2, gmb2 = figures["xm2.gm_s"], figures["xm2.gds_s"], figures["xm2.gmb_s"]
    g = 1 / figures["rf_ohm"]
    s = 2j * np.pi * f_hz

    # currents out of X, Y and Z, with 1 A into X
    # M1 has its source on its bulk, so its gmb carries no current
    # M2's channel current gm2 vgs + gmb2 vbs + gds2 vds flows from VDDC into X
    y = np.array([
        [s * (c1["cin"] + c1["cgd"] + c2["cin"] + c2["cout"]) + gm2 + gmb2 + gds2, -s * c1["cgd"],
         -s * c2["cin"] - gm2],
        [gm1 - s * c1["cgd"], s * (c1["cgd"] + c1["cout"]) + gds1 + g, -g],
        [-s * c2["cin"], -g, s * (c2["cin"] + c2["cgd"]) + g],
    ])
    return np.linalg.solve(y, np.array([1, 0, 0], dtype=complex))[0]


def test_the_ac_bench_at_1_ghz_against_a_hand_solve_of_the_operating_point(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = op.run("tt", tmp_path / "op", FIRST_SIZES, LIMITS)
    sz = sizes_mod.load(FIRST_SIZES)
    sweep = (0.5e9, 1.5e9, 3)
    gyrator = netlist.gyrator(sz, "sizes/gyrator_first.toml")
    deck, names, files = compare._ac_job(corners.get("tt", LIMITS), sz, gyrator, sweep, 0, 0)
    ac = spice.run(deck, tmp_path / "ac", names, files)
    assert ac["points"] == 3
    assert ac["rf_ohm"] == pytest.approx(figures["rf_ohm"], rel=1e-9)
    f_hz = compare.grid(sweep)
    zs = compare.read_sweep(tmp_path / "ac" / "zin_0", f_hz)[1]

    hand = zin_by_hand(figures, 1e9)
    assert model.zin(op.to_params(figures), [1e9])[0] == pytest.approx(hand, rel=1e-9)

    # 5% holds the measured 2.4%, most of it the rppd's capacitance to VSS that the hand solve leaves out,
    # and catches a factor of 2 (49%) or a flipped Im (200%)
    assert abs(zs - hand) / abs(hand) < 0.05


def test_shared_capacitances_are_the_means_and_change_zin_only_for_unequal_devices():
    equal = model.GyratorParams.equal(5e-3, 7e-3, 2e-4, 4e-4, 70e-15, 25e-15, 45e-15, 8000.0)
    f_hz = np.array([1e9, 2e9])
    assert compare.zin_shared(equal, f_hz) == pytest.approx(model.zin(equal, f_hz), rel=1e-12)
    unequal = model.GyratorParams(5e-3, 7e-3, 2e-4, 4e-4, 110e-15, 30e-15, 20e-15, 30e-15, 40e-15, 50e-15, 8000.0)
    means = model.GyratorParams.equal(5e-3, 7e-3, 2e-4, 4e-4, 70e-15, 25e-15, 45e-15, 8000.0)
    assert compare.zin_shared(unequal, f_hz) == pytest.approx(model.zin(means, f_hz), rel=1e-12)
    assert not np.allclose(compare.zin_shared(unequal, f_hz), model.zin(unequal, f_hz), rtol=1e-2)


@pytest.mark.parametrize("sizes_name", ["vco.toml", "vco_window_map_refined.toml"])
def test_the_charge_matrix_solve_against_the_ac_bench(tmp_path, monkeypatch, sizes_name):
    """The nodal solve with PSP's whole charge matrix, a second simulation beside the model, at the core's sizes."""
    monkeypatch.chdir(ROOT)
    sizes = ROOT / "sizes" / sizes_name
    figures = op.run("tt", tmp_path / "op", sizes, LIMITS)
    sz = sizes_mod.load(sizes)
    sweep = (1e9, 2e9, 3)
    deck, names, files = compare._ac_job(corners.get("tt", LIMITS), sz, netlist.gyrator(sz, "sizes"), sweep, 0, 0)
    spice.run(deck, tmp_path / "ac", names, files)
    f_hz = compare.grid(sweep)
    zs = compare.read_sweep(tmp_path / "ac" / "zin_0", f_hz)
    zc = compare.zin_charges(figures, f_hz)
    # at 1 and 2 GHz 1.1 and 2.7% at vco.toml, 0.9 and 2.0% in the isolbox when this test was written; a factor
    # of 2 or a flipped Re is far past 5%
    assert np.all(np.abs(zc - zs) / np.abs(zs) < 0.05)
    assert np.all(np.sign(zc.real) == np.sign(zs.real))


def test_a_charge_matrix_with_an_entry_missing_fails():
    figures = op.parse(CASE_OP.read_text())
    with pytest.raises(CompareError, match="no value for xm1.cdd_f"):
        compare.zin_charges(figures, [1e9])


def test_wiring_capacitance_is_summed_by_net_pair_in_either_order():
    text = EXTRACTED + "Cw0 X__label0xn1 VSS 2e-15\nCw1 VSS X__label0xt3 1e-15\nCw2 Y__a VSS 4e-15\n"
    pairs = compare.wiring_caps(text, "gyrator.spice")
    assert pairs == {("VSS", "Y"): pytest.approx(4e-15, rel=1e-9, abs=0),
                     ("VSS", "X"): pytest.approx(3e-15, rel=1e-9, abs=0)}
    assert list(pairs) == [("VSS", "Y"), ("VSS", "X")]


def test_a_garbled_capacitor_line_fails():
    with pytest.raises(CompareError, match="not a capacitor line"):
        compare.wiring_caps(EXTRACTED + "Cw0 X VSS 2f\n", "gyrator.spice")


def test_the_band_margin_is_the_lesser_reach_past_either_end():
    f_hz = np.linspace(1.0e9, 2.4e9, 141)
    for lo_hz, hi_hz in ((1.45e9, 2.1e9), (1.3e9, 1.95e9)):
        inside = (f_hz > lo_hz) & (f_hz < hi_hz)
        re = np.where(inside, -5.0, 5.0)
        re[(f_hz > 1.6e9) & (f_hz < 1.7e9)] = -1.0
        reach_hz, re_max = compare.band_margin(f_hz, re + 50j)
        assert reach_hz == pytest.approx(0.05e9, abs=0.011e9)
        assert re_max == -1.0


def test_a_band_that_misses_an_end_has_no_margin():
    f_hz = np.linspace(1.0e9, 2.4e9, 141)
    re = np.where((f_hz > 1.55e9) & (f_hz < 2.1e9), -5.0, 5.0)
    assert compare.band_margin(f_hz, re + 50j) is None
