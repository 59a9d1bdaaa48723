"""Tests of the ngspice runner: figures read, and runs that fail, hang or print nothing raise."""
import pytest

from hopline import spice

RC_DECK = """* rc divider
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
echo "vb_v = $&vb"
{extra}
.endc
.end
"""


def test_figures_are_read(tmp_path):
    got = spice.run(RC_DECK.format(extra=""), tmp_path, ["vb_v"])
    assert got["vb_v"] == pytest.approx(0.75, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_every_log_stays_in_the_run_folder(tmp_path, monkeypatch):
    caller = tmp_path / "caller"
    caller.mkdir()
    monkeypatch.chdir(caller)
    spice.run(RC_DECK.format(extra=""), tmp_path / "run", ["vb_v"])
    assert list(caller.iterdir()) == []
    assert "Batch mode" in (tmp_path / "run" / "deck.exe.log").read_text()


def test_a_run_that_errors_raises(tmp_path):
    deck = RC_DECK.format(extra="").replace("r2 b 0 3k", "x2 b 0 no_such_cell")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path, ["vb_v"])


def test_a_run_that_prints_nothing_raises(tmp_path):
    deck = RC_DECK.format(extra="").replace('echo "vb_v = $&vb"', "")
    with pytest.raises(spice.SpiceError, match="printed no value for vb_v"):
        spice.run(deck, tmp_path, ["vb_v"])


def test_a_run_that_hangs_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="time-out"):
        spice.run(RC_DECK.format(extra="shell sleep 30"), tmp_path, ["vb_v"], timeout_s=2)


def test_garbled_figure_raises():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures("vb_v = 0.7x5\n", ["vb_v"])
    with pytest.raises(spice.SpiceError, match="printed no figure"):
        spice.figures("", [])


def test_run_many_keeps_order_and_one_folder_a_worker(tmp_path):
    jobs = [(RC_DECK.format(extra="").replace("r2 b 0 3k", f"r2 b 0 {k}k"), ["vb_v"], None) for k in (1, 3, 9)]
    got = spice.run_many(jobs, tmp_path, workers=2)
    assert [g["vb_v"] for g in got] == pytest.approx([0.5, 0.75, 0.9], rel=1e-6)
    folders = [p for p in tmp_path.iterdir() if p.name.startswith("worker_")]
    assert 1 <= len(folders) <= 2
