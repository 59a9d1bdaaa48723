import math

import numpy as np
import pytest

from hopline import cmkick_bench

VX_OP_V = 0.32
STEP_S = 10e-12
RUN_S = 80e-9
KICK_V = 5e-3


def write(folder, common_v, differential_v=None, log=f"vx_op_v = {VX_OP_V}\n", header="time v(xvco.xp) v(xvco.xn)",
          trace_name=cmkick_bench.TRACE):
    t = np.arange(0, RUN_S + STEP_S / 2, STEP_S)
    common = common_v(t)
    differential = np.zeros_like(t) if differential_v is None else differential_v(t)
    rows = np.column_stack([t, common + differential / 2, common - differential / 2])
    np.savetxt(folder / trace_name, rows, fmt="%.9e", header=header, comments="")
    (folder / cmkick_bench.LOG).write_text(log)
    return folder


def decaying(tau_s, ring_ghz=2.0):
    return lambda t: VX_OP_V + KICK_V * np.exp(-t / tau_s) * np.cos(2 * np.pi * ring_ghz * 1e9 * t) ** 2


def run(folder, capsys):
    assert cmkick_bench.main([str(folder)]) == 0
    out = capsys.readouterr().out
    return float(out.split("t_decay_ns =")[1])


@pytest.mark.parametrize("t_decay_ns", [29.9, 30.1])
def test_a_decay_on_each_side_of_30_ns_reads_its_time(tmp_path, capsys, t_decay_ns):
    tau_s = t_decay_ns * 1e-9 / math.log(10)
    assert run(write(tmp_path, lambda t: VX_OP_V + KICK_V * np.exp(-t / tau_s)), capsys) == pytest.approx(
        t_decay_ns, abs=0.02)


def test_a_ringing_decay_is_read_by_its_envelope(tmp_path, capsys):
    # cos^2 touches zero each half period, so only the envelope's last crossing counts
    tau_s = 20e-9 / math.log(10)
    assert run(write(tmp_path, decaying(tau_s)), capsys) == pytest.approx(20.0, abs=0.3)


def test_a_growing_common_mode_reads_1000(tmp_path, capsys):
    assert run(write(tmp_path, lambda t: VX_OP_V + KICK_V * np.exp(t / 50e-9)), capsys) == cmkick_bench.NO_DECAY_NS


def test_a_common_mode_still_over_the_tenth_near_the_end_reads_1000(tmp_path, capsys):
    tau_s = 78e-9 / math.log(10)
    assert run(write(tmp_path, lambda t: VX_OP_V + KICK_V * np.exp(-t / tau_s)), capsys) == cmkick_bench.NO_DECAY_NS


def test_the_read_stops_where_the_differential_mode_grows(tmp_path, capsys):
    # The decay is done by 25 ns. The differential mode then grows, passes its limit about 63 ns and rings the
    # common mode at 2 f0 with 0.1 mV at the limit, which grows as its square past it.
    tau_s = 25e-9 / math.log(10)
    limit_v = cmkick_bench.DIFFERENTIAL_LIMIT_V
    differential = lambda t: 1e-6 * np.exp(np.maximum(t - 40e-9, 0) / 2.5e-9) * np.sin(2 * np.pi * 1.7e9 * t)
    common = lambda t: (VX_OP_V + KICK_V * np.exp(-t / tau_s)
                        + 1e-4 * (differential(t) / limit_v) ** 2 * np.cos(2 * np.pi * 3.4e9 * t))
    assert run(write(tmp_path, common, differential), capsys) == pytest.approx(25.0, abs=0.05)


def test_a_differential_over_its_limit_from_the_start_fails(tmp_path, capsys):
    write(tmp_path, decaying(5e-9), lambda t: np.full_like(t, 2 * cmkick_bench.DIFFERENTIAL_LIMIT_V))
    assert cmkick_bench.main([str(tmp_path)]) == 2


def test_no_kick_fails(tmp_path, capsys):
    write(tmp_path, lambda t: np.full_like(t, VX_OP_V))
    assert cmkick_bench.main([str(tmp_path)]) == 2
    assert "no kick" in capsys.readouterr().err


@pytest.mark.parametrize("log", ["", "vx_op_v = 0.3\nvx_op_v = 0.3\n", "vx_op_v = high\n"])
def test_a_log_without_one_operating_point_fails(tmp_path, log):
    write(tmp_path, decaying(5e-9), log=log)
    assert cmkick_bench.main([str(tmp_path)]) == 2


@pytest.mark.parametrize("missing", [cmkick_bench.TRACE, cmkick_bench.LOG])
def test_a_missing_file_fails(tmp_path, missing):
    write(tmp_path, decaying(5e-9))
    (tmp_path / missing).unlink()
    assert cmkick_bench.main([str(tmp_path)]) == 2


def test_a_garbled_trace_fails(tmp_path):
    write(tmp_path, decaying(5e-9))
    path = tmp_path / cmkick_bench.TRACE
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert cmkick_bench.main([str(tmp_path)]) == 2


def test_a_trace_without_xn_fails(tmp_path):
    write(tmp_path, decaying(5e-9), header="time v(xvco.xp) v(xn)")
    assert cmkick_bench.main([str(tmp_path)]) == 2


def test_signoff_dir_names_the_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path, lambda t: VX_OP_V + KICK_V * np.exp(-t / 5e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmkick_bench.main([]) == 0
    assert "t_decay_ns =" in capsys.readouterr().out


def test_the_tied_bench_s_trace_is_read_under_its_own_name(tmp_path, capsys):
    tau_s = 12e-9 / math.log(10)
    write(tmp_path, lambda t: VX_OP_V + KICK_V * np.exp(-t / tau_s), trace_name="cmtied.dat")
    assert cmkick_bench.main([str(tmp_path), "--trace", "cmtied.dat"]) == 0
    assert float(capsys.readouterr().out.split("t_decay_ns =")[1]) == pytest.approx(12.0, abs=0.02)


def test_a_trace_under_another_name_than_the_one_asked_fails(tmp_path, capsys):
    write(tmp_path, decaying(5e-9))
    assert cmkick_bench.main([str(tmp_path), "--trace", "cmtied.dat"]) == 2
    assert "cmtied.dat" in capsys.readouterr().err
