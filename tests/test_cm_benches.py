import io
from pathlib import Path

import numpy as np
import pytest

from hopline import bench, cmkick_bench, corners, modes, sizes, spice, trace

ROOT = Path(__file__).resolve().parents[1]
SIZES = "sizes/vco.toml"
VTUNE_V = "0.6"


@pytest.fixture(scope="module")
def tied(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmtied")
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    return folder, bench.run("cmtied", corner, sizes.load(ROOT / SIZES), SIZES, folder, [("vtune", VTUNE_V)])


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(ROOT)


def test_the_tied_bench_keeps_the_differential_at_zero(tied):
    folder, figures = tied
    columns = trace.read(folder / "cmtied.dat", ("time", "v(xvco.xp)", "v(xvco.xn)"))
    assert abs(columns["v(xvco.xp)"] - columns["v(xvco.xn)"]).max() < 1e-6


def test_the_tied_bench_against_the_modes_at_its_vctrl(tied, tmp_path):
    # the modes run the core alone with ideal bias at the block's own VCTRL
    _, figures = tied
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    op, follower_pmos = modes.operating_point(corner, sizes.load(ROOT / SIZES), SIZES, tmp_path,
                                              vctrl_v=figures["vctrl_v"], vvar_v=0.0)
    roots, found, faults = modes.solve(op, bool(follower_pmos))
    out = io.StringIO()
    modes.report(op, roots, found, faults, out=out)
    predicted = spice.figures(out.getvalue())["cm_decay_ns"]
    assert figures["t_decay_ns"] == pytest.approx(predicted, rel=0.05)


@pytest.mark.xfail(strict=True, reason="the differential grows from rounding within 10 to 30 ns of the kick, so the "
                                       "untied kick cannot read a decay near the row's 30 ns; listed in tests/misses.md")
def test_the_untied_kick_can_read_a_decay_up_to_the_row_s_limit(tmp_path):
    # The read must run past the limit over the post-script's last tenth, with the differential under its limit.
    limit_ns = 30
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    bench.run("cmkick", corner, sizes.load(ROOT / SIZES), SIZES, tmp_path, [("vtune", VTUNE_V)])
    t, _, differential, _ = cmkick_bench.read(tmp_path)
    over = np.nonzero(np.abs(differential) >= cmkick_bench.DIFFERENTIAL_LIMIT_V)[0]
    read_ns = t[over[0]] * 1e9 if over.size else t[-1] * 1e9
    assert read_ns > limit_ns / (1 - cmkick_bench.LAST_PART)
