import tomllib
from pathlib import Path

import numpy as np
import pytest

from hopline import trace

ROOT = Path(__file__).resolve().parents[1]
TRACES = tomllib.loads((ROOT / "tests" / "cases" / "traces.toml").read_text())
HEADER = ("time", "v(xp)", "v(xn)", "v(outp)", "v(outn)", "i(vddc)", "v(xcore.yp)")

# the limits the figures are judged against
CM_RATIO_MAX = 0.1
SWING_MIN_MVPP = 300


def tone(spec, elapsed_s):
    amplitude = spec["amplitude_ma" if spec["signal"] == "supply" else "amplitude_mv"] * 1e-3
    wave = amplitude * np.sin(2 * np.pi * spec["frequency_ghz"] * 1e9 * elapsed_s + spec["phase_rad"])
    if "growth" in spec:
        wave *= spec["growth"] ** (elapsed_s / (spec["growth_period_ns"] * 1e-9))
    return wave


def grid(name):
    """The case's grid, its own keys over the shared ones, and the time from the window's start."""
    found = TRACES["grid"] | TRACES["cases"][name].get("grid", {})
    points = round((found["t_stop_ns"] - found["t_start_ns"]) * 1e3 / found["step_ps"]) + 1
    return found, found["step_ps"] * 1e-12 * np.arange(points)


def synthesise(name):
    """Bench columns of one case in traces.toml, each a level and the sum of its tones."""
    levels = TRACES["levels"]
    grid_ns, elapsed_s = grid(name)
    points = len(elapsed_s)
    waves = {signal: np.zeros(points) for signal in ("differential", "output", "common", "supply", "yp")}
    for spec in TRACES["cases"][name]["tones"]:
        waves[spec["signal"]] += tone(spec, elapsed_s)

    common = levels["common_v"] + waves["common"]
    return {
        "time": grid_ns["t_start_ns"] * 1e-9 + elapsed_s,
        "v(xp)": common + waves["differential"] / 2,
        "v(xn)": common - waves["differential"] / 2,
        "v(outp)": levels["output_v"] + waves["output"] / 2,
        "v(outn)": levels["output_v"] - waves["output"] / 2,
        "i(vddc)": levels["supply_ma"] * 1e-3 + waves["supply"],
        "v(xcore.yp)": levels["yp_v"] + waves["yp"],
    }


def write_trace(folder, name):
    """The case as the core bench's wrdata leaves it: a header line of names, then one row a time point."""
    columns = synthesise(name)
    path = folder / f"trace_{name}.dat"
    # six significant digits keep the 5 ps grid exact
    np.savetxt(path, np.column_stack([columns[c] for c in HEADER]), fmt="%.6g", header=" ".join(HEADER),
               comments="")
    return path


def figures(folder, name):
    return trace.figures(trace.read(write_trace(folder, name)))


def expected(name):
    return TRACES["cases"][name]["figures"]


def test_a_trace_reads_as_the_bench_writes_it(tmp_path):
    columns = trace.read(write_trace(tmp_path, "known"))
    assert set(columns) == set(trace.COLUMNS) | {"v(xcore.yp)"}
    t = columns["time"]
    assert len(t) == 8001
    assert t[0] == pytest.approx(120e-9, rel=1e-9, abs=0)
    assert t[-1] == pytest.approx(160e-9, rel=1e-9, abs=0)
    assert np.diff(t) == pytest.approx(5e-12, rel=1e-6, abs=0)


def test_known_trace_gives_its_figures(tmp_path):
    found, want = figures(tmp_path, "known"), expected("known")
    assert found["oscillates"] == want["oscillates"] == 1
    assert found["f0_ghz"] == pytest.approx(want["f0_ghz"], rel=1e-3)
    assert found["swing_core_mvpp"] == pytest.approx(want["swing_core_mvpp"], rel=1e-3)
    assert found["swing_out_mvpp"] == pytest.approx(want["swing_out_mvpp"], rel=1e-3)
    assert found["swing_mvpp"] == found["swing_out_mvpp"]
    assert found["buffer_gain"] == pytest.approx(want["buffer_gain"], rel=0.01)
    assert found["i_core_ma"] == pytest.approx(want["i_core_ma"], rel=1e-3)
    assert found["settle_pct"] == pytest.approx(want["settle_pct"], abs=0.1)


def test_even_harmonic_of_the_common_mode_is_not_counted(tmp_path):
    # the 2 f0 tone alone would give a ratio of 0.2, the 0.9 GHz tone gives 0.05
    found, want = figures(tmp_path, "known"), expected("known")
    assert found["cm_ratio"] == pytest.approx(want["cm_ratio"], rel=0.05)
    assert found["cm_peak_ghz"] == pytest.approx(want["cm_peak_ghz"], abs=0.025)


def test_a_tone_6_pct_off_2f0_is_counted(tmp_path):
    found, want = figures(tmp_path, "cm_counted"), expected("cm_counted")
    assert want["cm_peak_ghz"] == pytest.approx(2 * 1.7 * 1.06)
    assert found["cm_peak_ghz"] == pytest.approx(want["cm_peak_ghz"], abs=0.025)
    assert found["cm_ratio"] == pytest.approx(want["cm_ratio"], rel=0.05)


def test_a_tone_4_pct_off_2f0_is_not_counted(tmp_path):
    found = figures(tmp_path, "cm_even")
    assert found["cm_ratio"] == pytest.approx(expected("cm_even")["cm_ratio"], abs=0.01)


@pytest.mark.parametrize("name", ["margin_above", "margin_below"])
def test_figures_just_past_their_limits(tmp_path, name):
    found, want = figures(tmp_path, name), expected(name)
    assert found["cm_ratio"] == pytest.approx(want["cm_ratio"], rel=0.01)
    assert (found["cm_ratio"] > CM_RATIO_MAX) == (want["cm_ratio"] > CM_RATIO_MAX)
    assert found["swing_core_mvpp"] == pytest.approx(want["swing_core_mvpp"], abs=0.5)
    assert found["swing_out_mvpp"] == pytest.approx(want["swing_out_mvpp"], abs=0.5)
    smaller = min(want["swing_core_mvpp"], want["swing_out_mvpp"])
    assert found["swing_mvpp"] == pytest.approx(smaller, abs=0.5)
    assert (found["swing_mvpp"] >= SWING_MIN_MVPP) == (smaller >= SWING_MIN_MVPP)


def test_the_margin_cases_lie_either_side_of_the_limits():
    above, below = expected("margin_above"), expected("margin_below")
    assert above["cm_ratio"] > CM_RATIO_MAX > below["cm_ratio"]
    assert above["swing_core_mvpp"] >= SWING_MIN_MVPP and above["swing_out_mvpp"] >= SWING_MIN_MVPP
    assert min(below["swing_core_mvpp"], below["swing_out_mvpp"]) < SWING_MIN_MVPP


def test_a_swing_under_10_mv_is_no_oscillation(tmp_path):
    found, want = figures(tmp_path, "quiet"), expected("quiet")
    assert found["swing_core_mvpp"] == pytest.approx(want["swing_core_mvpp"], rel=1e-3)
    assert found["oscillates"] == want["oscillates"] == 0
    assert found["cm_ratio"] == want["cm_ratio"] == trace.NO_DIFFERENTIAL_RATIO == 1000
    assert "f0_ghz" not in found
    assert "buffer_gain" not in found


def test_a_common_mode_oscillation_is_found(tmp_path):
    found, want = figures(tmp_path, "cm_oscillation"), expected("cm_oscillation")
    assert found["oscillates"] == want["oscillates"] == 0
    assert found["cm_ratio"] == want["cm_ratio"] == 1000
    assert found["cm_peak_ghz"] == pytest.approx(want["cm_peak_ghz"], abs=0.025)
    assert found["swing_cm_mvpp"] == pytest.approx(want["swing_cm_mvpp"], rel=1e-3)
    assert "f0_ghz" not in found


def test_a_growing_envelope_gives_its_growth_across_the_window(tmp_path):
    # the envelope grows by 1.05 every 20 ns, from the first whole cycle to the last
    found, want = figures(tmp_path, "growing"), expected("growing")
    assert want["settle_pct"] == pytest.approx(100 * (1.05 ** (66 / 1.7 / 20) - 1), abs=0.005)
    assert found["oscillates"] == want["oscillates"] == 1
    assert found["settle_pct"] == pytest.approx(want["settle_pct"], abs=0.05)


@pytest.mark.xfail(strict=True, reason="a trace over 10 mVpp with ten crossings counts as oscillating however fast it "
                                       "decays (tests/misses.md)")
def test_a_dying_kick_is_no_oscillation(tmp_path):
    found = figures(tmp_path, "dying")
    assert found["swing_core_mvpp"] > 1e3 * trace.LEAST_SWING_V
    assert found["settle_pct"] < -50
    assert found["oscillates"] == expected("dying")["oscillates"] == 0


# common-mode tones that hold or decay across the window

HOLD_CASES = ("cm_ringing", "cm_steady_above", "cm_steady_below", "cm_growing", "cm_ringing_over_steady",
              "cm_steady_over_ringing", "cm_held_above", "cm_held_below")


def common_tones(name):
    """The case's common-mode tones off 2 f0, and the fundamental's amplitude in mV."""
    tones = TRACES["cases"][name]["tones"]
    fundamental = next(t for t in tones if t["signal"] == "differential")
    return [t for t in tones if t["signal"] == "common"
            and abs(t["frequency_ghz"] - 2 * fundamental["frequency_ghz"]) > 0.01], fundamental["amplitude_mv"]


def share(spec):
    """The tone's second half over its first: its growth over half the 20 ns window."""
    return spec["growth"] ** (10.0 / spec["growth_period_ns"]) if "growth" in spec else 1.0


@pytest.mark.parametrize("name", HOLD_CASES)
def test_a_hold_case_has_the_loop_s_window_and_2f0_beside_its_tones(name):
    grid_ns, _ = grid(name)
    assert grid_ns["t_stop_ns"] - grid_ns["t_start_ns"] == 20.0
    common = [t for t in TRACES["cases"][name]["tones"] if t["signal"] == "common"]
    assert common[0]["frequency_ghz"] == pytest.approx(2 * 1.4915, abs=0.001)
    assert len(common_tones(name)[0]) == len(common) - 1 >= 1


def test_the_ringing_alone_would_fail_the_row_on_the_whole_window():
    # the ringing's own lobe, as the window's spectrum reads it with no hold rule
    (ringing,), fundamental_mv = common_tones("cm_ringing")
    grid_ns, elapsed_s = grid("cm_ringing")
    freq, power, scale = trace.spectrum(2 * tone(ringing, elapsed_s), grid_ns["step_ps"] * 1e-12)
    ratio = trace.amplitude(power, scale, int(np.argmax(power))) / (fundamental_mv * 1e-3)
    assert ratio == pytest.approx(0.124, abs=0.001)
    assert ratio > CM_RATIO_MAX


@pytest.mark.parametrize("name", HOLD_CASES)
def test_the_halves_read_each_tone_s_growth_over_10_ns(tmp_path, name):
    columns = trace.read(write_trace(tmp_path, name))
    found = trace.figures(columns)
    common = columns["v(xp)"] + columns["v(xn)"]
    for spec in common_tones(name)[0]:
        first, second = trace.half_amplitudes(columns["time"], common, spec["frequency_ghz"] * 1e9,
                                              found["f0_ghz"] * 1e9)
        assert second / first == pytest.approx(share(spec), abs=0.01), spec["frequency_ghz"]


def test_a_ringing_common_mode_is_not_counted(tmp_path):
    found = figures(tmp_path, "cm_ringing")
    assert found["oscillates"] == 1
    assert found["cm_ratio"] == pytest.approx(expected("cm_ringing")["cm_ratio"], abs=0.01)


@pytest.mark.parametrize("name", ["cm_steady_above", "cm_steady_below"])
def test_a_steady_common_mode_tone_beside_2f0_is_counted_whole(tmp_path, name):
    found, want = figures(tmp_path, name), expected(name)
    assert found["cm_peak_ghz"] == pytest.approx(want["cm_peak_ghz"], abs=0.025)
    assert found["cm_ratio"] == pytest.approx(want["cm_ratio"], rel=0.01)
    assert (found["cm_ratio"] > CM_RATIO_MAX) == (want["cm_ratio"] > CM_RATIO_MAX)


def test_the_steady_cases_lie_either_side_of_the_limit():
    assert expected("cm_steady_above")["cm_ratio"] > CM_RATIO_MAX > expected("cm_steady_below")["cm_ratio"]


def test_a_growing_common_mode_tone_is_counted(tmp_path):
    found, want = figures(tmp_path, "cm_growing"), expected("cm_growing")
    (growing,), fundamental_mv = common_tones("cm_growing")
    start = 2 * growing["amplitude_mv"] / fundamental_mv
    end = start * growing["growth"] ** (20.0 / growing["growth_period_ns"])
    assert found["cm_peak_ghz"] == pytest.approx(want["cm_peak_ghz"], abs=0.025)
    assert start < found["cm_ratio"] < end
    assert found["cm_ratio"] > CM_RATIO_MAX


@pytest.mark.parametrize("name", ["cm_ringing_over_steady", "cm_steady_over_ringing"])
def test_the_steady_tone_beside_a_ringing_is_the_figure(tmp_path, name):
    found, want = figures(tmp_path, name), expected(name)
    assert found["cm_peak_ghz"] == pytest.approx(want["cm_peak_ghz"], abs=0.025)
    assert found["cm_ratio"] == pytest.approx(want["cm_ratio"], rel=0.01)


def test_tones_just_either_side_of_the_held_share(tmp_path):
    (above,), _ = common_tones("cm_held_above")
    (below,), _ = common_tones("cm_held_below")
    assert share(above) > trace.HELD_SHARE > share(below)
    assert share(above) == pytest.approx(trace.HELD_SHARE, abs=0.021)
    assert share(below) == pytest.approx(trace.HELD_SHARE, abs=0.021)

    counted = figures(tmp_path, "cm_held_above")
    assert counted["cm_peak_ghz"] == pytest.approx(expected("cm_held_above")["cm_peak_ghz"], abs=0.025)
    assert counted["cm_ratio"] == pytest.approx(expected("cm_held_above")["cm_ratio"], abs=0.001)
    left_out = figures(tmp_path, "cm_held_below")
    assert left_out["cm_ratio"] == pytest.approx(expected("cm_held_below")["cm_ratio"], abs=0.01)


# bad traces, made from the known one

@pytest.fixture
def known_lines(tmp_path):
    return write_trace(tmp_path, "known").read_text().splitlines()


def _write(tmp_path, lines):
    path = tmp_path / "bad.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def _set_word(line, column, word):
    words = line.split()
    words[column] = word
    return " ".join(words)


def test_no_trace_file_fails(tmp_path):
    with pytest.raises(trace.TraceError, match=r"none\.dat: no such trace"):
        trace.read(tmp_path / "none.dat")


def test_an_empty_trace_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("")
    with pytest.raises(trace.TraceError, match=r"bad\.dat: empty trace"):
        trace.read(path)


def test_a_missing_column_fails_naming_it(tmp_path, known_lines):
    column = known_lines[0].split().index("i(vddc)")
    lines = [" ".join(w for i, w in enumerate(line.split()) if i != column) for line in known_lines]
    with pytest.raises(trace.TraceError, match=r"bad\.dat: no column i\(vddc\) in the header"):
        trace.read(_write(tmp_path, lines))


def test_a_row_with_a_missing_value_fails_naming_its_line(tmp_path, known_lines):
    known_lines[100] = " ".join(known_lines[100].split()[:-1])
    with pytest.raises(trace.TraceError, match=r"bad\.dat:101: 6 values, the header names 7"):
        trace.read(_write(tmp_path, known_lines))


def test_a_value_that_is_not_a_number_fails_naming_its_line(tmp_path, known_lines):
    known_lines[200] = _set_word(known_lines[200], 2, "0.4x")
    with pytest.raises(trace.TraceError, match=r"bad\.dat:201: not a number"):
        trace.read(_write(tmp_path, known_lines))


def test_a_nan_fails(tmp_path, known_lines):
    known_lines[300] = _set_word(known_lines[300], 5, "nan")
    with pytest.raises(trace.TraceError, match=r"bad\.dat: a value is not finite"):
        trace.read(_write(tmp_path, known_lines))


def test_a_time_off_the_even_grid_fails(tmp_path, known_lines):
    # one sample 1 ps late
    t = float(known_lines[400].split()[0])
    known_lines[400] = _set_word(known_lines[400], 0, f"{t + 1e-12:.6g}")
    with pytest.raises(trace.TraceError, match=r"bad\.dat: time is not on an even, rising grid"):
        trace.read(_write(tmp_path, known_lines))


def test_fewer_than_64_points_fail(tmp_path, known_lines):
    with pytest.raises(trace.TraceError, match=r"bad\.dat: 63 points, too few"):
        trace.read(_write(tmp_path, known_lines[:64]))
