import re
from pathlib import Path

import numpy as np
import pytest

from hopline import band, corners, stages, tuning_bench

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "vco.toml"
LIMITS = band.limits(CONFIG)
HEADER = ("time", "v(xvco.xp)", "v(xvco.xn)", "v(outp)", "v(outn)", "i(vddc)", "i(vtune)")
VTUNE_V = np.array(tuning_bench.VTUNE_V)

# the post-script's figures are the rows' figures on the bench less those the deck echoes itself
DECK_FIGURES = set(re.findall(r'^echo "(\w+) = ', (ROOT / "benches" / "tuning.sp").read_text(), re.M))
ROW_FIGURES = sorted({row["figure"].split(".", 1)[1] for row in corners.spec_rows(CONFIG).values()
                      if row.get("figure", "").startswith("tuning.")} - DECK_FIGURES)

# 20 ps instead of the bench's 5 ps, still over 25 samples a cycle at 1.95 GHz
STEP_S = 20e-12
BENCH_STEP_S = 5e-12
STOP_NS = 700.0
WINDOW_S = stages.WINDOW_NS * 1e-9
COMMON_V, OUTPUT_V = 0.5, 0.9
I_VTUNE_A = -1e-9

# clear of DC and of every even harmonic of f0, so the common-mode search finds it
CM_GHZ = 0.8

# a rising curve from 1.45 to 1.95 GHz, steepest at the bottom
F_GHZ = 1.45 + 0.5 * np.sin(np.pi / 2 * (VTUNE_V - 0.1))


def synthesise(f_ghz=F_GHZ, core_mvpp=400.0, gain=0.8, i_core_ma=5.0, cm_ratio=0.01, growth_pct=0.0,
               stop_ns=STOP_NS, step_s=STEP_S):
    """The tuning bench's columns, each figure one value for all points or one for each point."""
    each = [np.broadcast_to(np.asarray(x, dtype=float), VTUNE_V.shape)
            for x in (f_ghz, core_mvpp, gain, i_core_ma, cm_ratio, growth_pct)]
    f_ghz, core_mvpp, gain, i_core_ma, cm_ratio, growth_pct = each

    # each sample's point, the one whose hold it lies in
    t = step_s * np.arange(round(stop_ns * 1e-9 / step_s) + 1)
    windows_s = np.array(tuning_bench.windows_ns()) * 1e-9
    point = np.minimum(np.searchsorted(windows_s[:, 1], t, side="right"), len(VTUNE_V) - 1)

    # differential, its phase continuous over the steps
    phase = 2 * np.pi * np.cumsum(f_ghz[point] * 1e9) * step_s
    envelope = (1 + growth_pct[point] / 100) ** ((t - windows_s[point, 0]) / WINDOW_S)
    core_v = core_mvpp[point] * 1e-3 / 2
    diff = core_v * envelope * np.sin(phase)

    # trace.figures takes the common-mode tone of v(xp) + v(xn) over the differential's amplitude
    common = COMMON_V + cm_ratio[point] * core_v / 2 * np.sin(2 * np.pi * CM_GHZ * 1e9 * t)
    out = gain[point] * diff
    return {"time": t, "v(xvco.xp)": common + diff / 2, "v(xvco.xn)": common - diff / 2,
            "v(outp)": OUTPUT_V + out / 2, "v(outn)": OUTPUT_V - out / 2,
            "i(vddc)": -i_core_ma[point] * 1e-3, "i(vtune)": np.full_like(t, I_VTUNE_A)}


def write(folder, columns):
    """The trace as wrdata writes it with wr_vecnames and numdgt=9."""
    path = folder / tuning_bench.TRACE
    np.savetxt(path, np.column_stack([columns[name] for name in HEADER]), fmt="%.9e", header=" ".join(HEADER),
               comments="")
    return path


def judge(folder, **figures):
    found_points = tuning_bench.points(tuning_bench.read(write(folder, synthesise(**figures))))
    return tuning_bench.figures(found_points, LIMITS["band_low_ghz"], LIMITS["band_high_ghz"])


def assert_failed(found):
    for name, value in tuning_bench.FAILED.items():
        assert found[name] == value, name


def printed(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def test_the_row_figures_are_the_ones_the_module_prints():
    assert ROW_FIGURES == sorted(["f_min_ghz", "f_max_ghz", "f_min_pump_ghz", "f_max_pump_ghz", "swing_min_mvpp",
                                  "kvco_ratio", "i_core_max_ma", "cm_ratio_max"])
    assert set(tuning_bench.FAILED) <= set(ROW_FIGURES)


def test_windows_are_the_last_20_ns_of_each_hold():
    windows = tuning_bench.windows_ns()
    assert len(windows) == len(VTUNE_V) == 21
    assert windows[0] == pytest.approx((80.0, 100.0))
    assert windows[1] == pytest.approx((110.0, 130.0))
    assert windows[-1] == pytest.approx((680.0, 700.0))


def test_a_settled_trace_gives_the_figures_put_in(tmp_path):
    core_mvpp = 470 - 60 * np.cos(3 * VTUNE_V)
    gain = 1.2 - 0.4 * (VTUNE_V - 0.1)
    i_core_ma = 5.0 + 1.2 * np.sin(4 * VTUNE_V)
    cm_ratio = 0.02 + 0.015 * np.sin(5 * VTUNE_V)
    found, reasons = judge(tmp_path, core_mvpp=core_mvpp, gain=gain, i_core_ma=i_core_ma, cm_ratio=cm_ratio)
    assert reasons == []

    # band
    pump = (VTUNE_V > 0.299) & (VTUNE_V < 0.901)
    assert found["f_min_ghz"] == pytest.approx(1.45, rel=0.005)
    assert found["f_max_ghz"] == pytest.approx(1.95, rel=0.005)
    assert found["f_min_pump_ghz"] == pytest.approx(F_GHZ[pump].min(), rel=0.005)
    assert found["f_max_pump_ghz"] == pytest.approx(F_GHZ[pump].max(), rel=0.005)

    # swing, current, common mode
    assert found["swing_min_mvpp"] == pytest.approx(np.minimum(core_mvpp, core_mvpp * gain).min(), rel=0.02)
    assert found["i_core_max_ma"] == pytest.approx(i_core_ma.max(), rel=1e-6)
    assert found["cm_ratio_max"] == pytest.approx(cm_ratio.max(), rel=0.02)
    # the 20 ps grid's sampled peaks scatter by up to 0.75% a cycle, which the line through the cycles averages
    assert found["settle_max_pct"] < 0.1


def kvco_curve(ratio, vtune_v=VTUNE_V):
    """f(Vtune) crossing 1.5 GHz at 0.225 V and 1.9 GHz at 0.975 V, its slope there in the given ratio."""
    v_low, v_high = 0.225, 0.975
    slope_low = 2 * 0.4 / ((1 + ratio) * (v_high - v_low))
    curvature = (ratio - 1) * slope_low / (2 * (v_high - v_low))
    vtune_v = np.asarray(vtune_v)
    return 1.5 + slope_low * (vtune_v - v_low) + curvature * (vtune_v - v_low) ** 2


@pytest.mark.parametrize("ratio", [3.3, 2.5])
def test_a_true_kvco_ratio_comes_through_the_bench_grid(tmp_path, ratio):
    # true ratio
    assert kvco_curve(ratio, [0.225, 0.975]) == pytest.approx([1.5, 1.9], abs=1e-12)
    slopes = (kvco_curve(ratio, [0.226, 0.976]) - kvco_curve(ratio, [0.224, 0.974])) / 0.002
    assert slopes[1] / slopes[0] == pytest.approx(ratio, rel=1e-9)

    # A quadratic's chord has the slope of its middle. The segments in the band run from [0.2, 0.25] to
    # [0.95, 1.0], whose middles are the crossings, so the sampled ratio is the true one. With the
    # crossings on grid points, 0.2 and 1.0 V, it would be the slopes 0.025 V inside them, 3.01 for a true 3.3.
    f_ghz = kvco_curve(ratio)
    found, reasons = judge(tmp_path, f_ghz=f_ghz)
    assert reasons == []
    assert found["kvco_ratio"] == pytest.approx(ratio, rel=0.01)
    assert (found["kvco_ratio"] > LIMITS["kvco_ratio"]) == (ratio > 3)


# settle_pct is the change of the cycles' swing across the window, on a line through them
def settle_figures(growth_pct):
    """The bench's figures with every point's swing moving by growth_pct across its window, on the 5 ps grid."""
    # Each window is judged alone, so this is one case at each of 21 places of the peaks in the window.
    # The bench's step keeps the sampled peaks within 0.05% of the envelope, where 20 ps leaves 0.75%.
    columns = synthesise(growth_pct=growth_pct, step_s=BENCH_STEP_S)
    found_points = tuning_bench.points({tuning_bench.NETS.get(name, name): v for name, v in columns.items()})
    return tuning_bench.figures(found_points, LIMITS["band_low_ghz"], LIMITS["band_high_ghz"])


def named_points(reasons):
    return [float(v) for v in re.findall(r"at Vtune (\S+) V", " ".join(reasons))]


@pytest.mark.parametrize("growth_pct", [2.0, -2.0,
                                        4.0, -4.0])
def test_a_moving_swing_fails_the_bench(growth_pct):
    found, reasons = settle_figures(growth_pct)
    assert named_points(reasons) == pytest.approx(list(VTUNE_V))
    assert_failed(found)


def test_a_swing_growing_half_a_pct_across_its_window_passes():
    found, reasons = settle_figures(0.5)
    assert reasons == []
    assert found["swing_min_mvpp"] == pytest.approx(400 * 0.8, rel=0.02)
    assert found["kvco_ratio"] < tuning_bench.FAILED["kvco_ratio"]


# 10% either side of the limit, well clear of the 0.05% that the sampled peaks can miss
@pytest.mark.parametrize("sign", [1, -1], ids=["growing", "shrinking"])
@pytest.mark.parametrize("past, times", [pytest.param(True, 1.1, id="just_past"),
                                         pytest.param(False, 0.9, id="just_inside")])
def test_the_settle_limit_on_each_side(sign, past, times):
    found, reasons = settle_figures(sign * tuning_bench.SETTLE_LIMIT_PCT * times)
    if past:
        assert named_points(reasons) == pytest.approx(list(VTUNE_V))
        assert_failed(found)
    else:
        assert reasons == []
        assert found["settle_max_pct"] < tuning_bench.SETTLE_LIMIT_PCT


def test_a_point_with_no_oscillation_fails_the_bench(tmp_path):
    core_mvpp = np.full(len(VTUNE_V), 400.0)
    core_mvpp[10] = 0.0
    found, reasons = judge(tmp_path, core_mvpp=core_mvpp)
    assert reasons == ["no oscillation at Vtune 0.60 V"]
    assert_failed(found)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_worst_point_is_found_in_either_order(tmp_path, order):
    core_mvpp = np.linspace(360.0, 520.0, len(VTUNE_V))[::order]
    i_core_ma = np.linspace(3.5, 6.5, len(VTUNE_V))[::order]
    cm_ratio = np.linspace(0.005, 0.04, len(VTUNE_V))[::order]
    found, reasons = judge(tmp_path, core_mvpp=core_mvpp, gain=1.1, i_core_ma=i_core_ma, cm_ratio=cm_ratio)
    assert reasons == []
    assert found["swing_min_mvpp"] == pytest.approx(360.0, rel=0.02)
    assert found["i_core_max_ma"] == pytest.approx(6.5, rel=1e-6)
    assert found["cm_ratio_max"] == pytest.approx(0.04, rel=0.02)


# bad traces

@pytest.fixture
def short_lines(tmp_path):
    return write(tmp_path, synthesise(stop_ns=10.0)).read_text().splitlines()


def garble(lines):
    words = lines[100].split()
    words[3] = "0.9x"
    return [*lines[:100], " ".join(words), *lines[101:]]


def drop_value(lines):
    return [*lines[:100], " ".join(lines[100].split()[:-1]), *lines[101:]]


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: [lines[0].replace("v(xvco.xp)", "v(xvco.yp)"), *lines[1:]],
    lambda lines: [lines[0].replace("i(vtune)", "i(vtn)"), *lines[1:]],
    garble,
    drop_value,
], ids=["empty", "no_xp", "no_vtune_current", "garbled_number", "missing_value"])
def test_a_bad_trace_is_a_bench_error(tmp_path, short_lines, edit):
    path = tmp_path / tuning_bench.TRACE
    path.write_text("".join(line + "\n" for line in edit(short_lines)))
    with pytest.raises(tuning_bench.BenchError) as err:
        tuning_bench.read(path)
    assert str(err.value).startswith(str(path))


def test_a_missing_trace_is_a_bench_error(tmp_path):
    with pytest.raises(tuning_bench.BenchError, match="no trace"):
        tuning_bench.read(tmp_path / tuning_bench.TRACE)


def test_a_trace_that_stops_before_the_last_window_is_a_bench_error(tmp_path):
    columns = tuning_bench.read(write(tmp_path, synthesise(stop_ns=650.0)))
    with pytest.raises(tuning_bench.BenchError, match="650.0 ns"):
        tuning_bench.points(columns)


# main

def test_main_prints_every_row_figure(tmp_path, capsys):
    write(tmp_path, synthesise())
    assert tuning_bench.main([str(tmp_path), "--config", str(CONFIG)]) == 0
    found = printed(capsys.readouterr().out)
    assert set(ROW_FIGURES) <= set(found)
    assert found["f_min_ghz"] == pytest.approx(1.45, rel=0.005)
    assert found["swing_min_mvpp"] == pytest.approx(400 * 0.8, rel=0.02)


def test_main_exits_2_on_a_missing_trace(tmp_path, capsys):
    assert tuning_bench.main([str(tmp_path), "--config", str(CONFIG)]) == 2
    out, err = capsys.readouterr()
    assert printed(out) == {}
    assert str(tmp_path / tuning_bench.TRACE) in err


def test_main_reads_signoff_dir_with_no_folder(tmp_path, capsys, monkeypatch):
    # sign-off starts the post-script in the project's root, where the default configuration lies
    write(tmp_path, synthesise())
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tuning_bench.main([]) == 0
    found = printed(capsys.readouterr().out)
    assert set(ROW_FIGURES) <= set(found)
    assert found["f_max_ghz"] == pytest.approx(1.95, rel=0.005)
