import numpy as np
import pytest

from hopline import pin_bench

STEP_S = 5e-12
RUN_S = 602e-9
F_HZ = 1.7e9


def write(folder, amplitude_v, f_hz=F_HZ, run_s=RUN_S, header="time v(xvco.xp) v(xvco.xn) v(outp) v(outn)"):
    t = np.arange(0, run_s + STEP_S / 2, STEP_S)
    differential = amplitude_v(t) * np.sin(2 * np.pi * f_hz * t)
    rows = np.column_stack([t, 0.5 + differential / 2, 0.5 - differential / 2,
                            0.6 + 0.45 * differential, 0.6 - 0.45 * differential])
    np.savetxt(folder / pin_bench.TRACE, rows, fmt="%.9e", header=header, comments="")
    return folder


def run(folder, capsys):
    assert pin_bench.main([str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def dip(at_ns, depth):
    """An amplitude of 0.4 V with one 10 ns dip to depth times it."""
    return lambda t: 0.4 * np.where(np.abs(t * 1e9 - at_ns) < 5, depth, 1.0)


@pytest.mark.parametrize("amplitude_mv", [333.0, 334.0])
def test_the_least_swing_is_the_buffers_where_they_are_smaller(tmp_path, capsys, amplitude_mv):
    # the buffers carry 0.9 of the core's differential, so 333 mV of core amplitude reads 299.7 mVpp, just past 300
    found = run(write(tmp_path, lambda t: np.full_like(t, amplitude_mv / 2e3)), capsys)
    assert found["swing_min_mvpp"] == pytest.approx(0.9 * amplitude_mv, rel=2e-3)
    assert (found["swing_min_mvpp"] < 300) == (amplitude_mv == 333.0)


@pytest.mark.parametrize("first_ns, second_ns", [(250, 500), (500, 250)])
def test_the_deeper_of_two_dips_counts_in_either_order(tmp_path, capsys, first_ns, second_ns):
    deep, shallow = dip(first_ns, 0.4), dip(second_ns, 0.7)
    found = run(write(tmp_path, lambda t: np.minimum(deep(t), shallow(t))), capsys)
    assert found["swing_min_mvpp"] == pytest.approx(0.9 * 0.4 * 0.4 * 2e3, rel=5e-3)


def test_a_dip_before_200_ns_after_en_is_start_up_and_not_read(tmp_path, capsys):
    found = run(write(tmp_path, dip(150, 0.2)), capsys)
    assert found["swing_min_mvpp"] == pytest.approx(0.9 * 0.8e3, rel=5e-3)


@pytest.mark.parametrize("low_first", [True, False])
def test_a_wandering_frequency_reads_its_spread(tmp_path, capsys, low_first):
    low, high = (1.6e9, 1.8e9) if low_first else (1.8e9, 1.6e9)
    # the phase is kept whole at the step so that no window reads a jump
    step_s = 400e-9
    def phase(t):
        return 2 * np.pi * np.where(t < step_s, low * t, low * step_s + high * (t - step_s))
    folder = tmp_path
    t = np.arange(0, RUN_S + STEP_S / 2, STEP_S)
    differential = 0.2 * np.sin(phase(t))
    rows = np.column_stack([t, 0.5 + differential / 2, 0.5 - differential / 2, 0.6 + differential / 2,
                            0.6 - differential / 2])
    np.savetxt(folder / pin_bench.TRACE, rows, fmt="%.9e", header="time v(xvco.xp) v(xvco.xn) v(outp) v(outn)",
               comments="")
    found = run(folder, capsys)
    assert found["f_min_ghz"] == pytest.approx(1.6, rel=0.01)
    assert found["f_max_ghz"] == pytest.approx(1.8, rel=0.01)
    assert found["f_spread_mhz"] == pytest.approx(200, rel=0.06)


def test_a_window_where_the_core_stops_reads_no_frequency(tmp_path, capsys):
    found = run(write(tmp_path, dip(300, 0.0)), capsys)
    assert found["swing_min_mvpp"] < 1
    assert found["f_min_ghz"] == 0.0


def test_a_missing_trace_fails(tmp_path, capsys):
    assert pin_bench.main([str(tmp_path)]) == 2
    assert "no such trace" in capsys.readouterr().err


def test_a_garbled_trace_fails(tmp_path, capsys):
    write(tmp_path, lambda t: np.full_like(t, 0.2))
    path = tmp_path / pin_bench.TRACE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pin_bench.main([str(tmp_path)]) == 2
    assert "not a number" in capsys.readouterr().err


def test_a_trace_without_the_buffers_fails(tmp_path, capsys):
    write(tmp_path, lambda t: np.full_like(t, 0.2), header="time v(xvco.xp) v(xvco.xn) v(outp) v(outm)")
    assert pin_bench.main([str(tmp_path)]) == 2
    assert "no column v(outn)" in capsys.readouterr().err


def test_a_run_that_ends_before_one_window_fails(tmp_path, capsys):
    write(tmp_path, lambda t: np.full_like(t, 0.2), run_s=205e-9)
    assert pin_bench.main([str(tmp_path)]) == 2
    assert "before one 5 ns window" in capsys.readouterr().err


def test_sign_offs_run_folder_is_read_from_its_environment(tmp_path, capsys, monkeypatch):
    write(tmp_path, lambda t: np.full_like(t, 0.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pin_bench.main([]) == 0
    assert "swing_min_mvpp = " in capsys.readouterr().out
