import re
from pathlib import Path

import numpy as np
import pytest

from hopline import corners, sizes, stages

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vco.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
TT = corners.Corner("tt", "tt", 1.2, 27.0)

# at the map's ends, inside the band of 1.5 to 1.9 GHz
LOW_END_GHZ, HIGH_END_GHZ = 1.6, 2.0
MIDDLE_V = 0.6
CM_DECAY_MAX_NS = 30.0


def fake_stage(monkeypatch, cm_sigma_per_ns=-0.5, middle_ghz=1.8, middle_decay_ns=5.0):
    """The cheap stage's simulations and maps replaced: VCTRL and VVAR are Vtune, and the modes at the middle
    have the given common-mode sigma, decay time and frequency."""
    monkeypatch.setattr(stages, "load_current_ma", lambda *args: 0.3)
    monkeypatch.setattr(stages, "sweep", lambda *args: {"vctrl_v": np.array([0.0, 1.2]),
                                                        "vx_v": np.array([0.3, 0.3])})
    monkeypatch.setattr(stages, "map_at", lambda sz, swept, vtune: (list(vtune), list(vtune)))
    monkeypatch.setattr(stages, "op_at", lambda swept, v, w: {"vctrl_v": v, "vvar_v": w})
    monkeypatch.setattr(stages, "margins_v", lambda op: {"m1": 0.1, "m2": 0.1})

    def solve(op, follower_pmos=True):
        middle = abs(op["vctrl_v"] - MIDDLE_V) < 1e-9
        f = middle_ghz if middle else LOW_END_GHZ if op["vctrl_v"] < MIDDLE_V else HIGH_END_GHZ
        sigma = cm_sigma_per_ns if middle else -0.5
        decay_ns = (1000.0 if sigma >= 0 else middle_decay_ns) if middle else 5.0
        found = {"f_predicted_ghz": f, "dm_pair_ghz": f, "dm_pair_sigma_per_ns": 0.5, "cm_sigma_per_ns": sigma,
                 "cm_decay_ns": decay_ns}
        problems = []
        if sigma >= 0:
            problems.append(f"common mode: a root at {sigma * 1e9:.4g} + j0 1/s is not in the left half-plane")
        return None, found, problems

    monkeypatch.setattr(stages.modes, "solve", solve)


def cheap(tmp_path):
    return stages.cheap(TT, sizes.load(SIZES), "sizes/vco.toml", tmp_path, 1.5, 1.9, CM_DECAY_MAX_NS)


def test_a_common_mode_growing_at_the_middle_alone_is_a_fault(tmp_path, monkeypatch):
    fake_stage(monkeypatch, cm_sigma_per_ns=1e-6)
    faults, figures = cheap(tmp_path)
    assert len(faults) == 1
    assert faults[0].startswith("tt, Vtune 0.60 V: common mode: ")
    # the growth itself and the decay time held at one, at one of the grid's points
    assert figures["violation"] == pytest.approx((1 + 1e-6) / len(stages.CHEAP_POINTS_V), rel=1e-9, abs=0)


@pytest.mark.parametrize("decay_ns, fails", [(30.001, True), (29.999, False)])
def test_a_common_mode_decaying_slower_than_the_row_at_the_middle_is_a_fault(tmp_path, monkeypatch, decay_ns,
                                                                              fails):
    fake_stage(monkeypatch, cm_sigma_per_ns=-0.01, middle_decay_ns=decay_ns)
    faults, figures = cheap(tmp_path)
    assert len(faults) == int(fails)
    if fails:
        assert faults[0] == "tt, Vtune 0.60 V: common mode: decays tenfold in 30.0 ns, over 30 ns"
    assert figures["cm_decay_max_ns"] == decay_ns


def test_a_common_mode_decaying_at_the_middle_passes(tmp_path, monkeypatch):
    fake_stage(monkeypatch, cm_sigma_per_ns=-1e-6)
    faults, figures = cheap(tmp_path)
    assert faults == []
    assert figures["violation"] == 0.0


@pytest.mark.parametrize("middle_ghz", [1.2, 1.85])
def test_a_frequency_at_the_middle_is_not_checked(tmp_path, monkeypatch, middle_ghz):
    fake_stage(monkeypatch, middle_ghz=middle_ghz)
    faults, figures = cheap(tmp_path)
    assert faults == []
    assert figures["violation"] == 0.0


def test_the_cheap_stage_judges_every_point_of_the_0_05_v_grid():
    assert [v for _, v in stages.CHEAP_POINTS_V] == pytest.approx(np.arange(0.3, 0.9001, 0.05), rel=1e-12)
    assert stages.CHEAP_POINTS_V[0][0] == "low end" and stages.CHEAP_POINTS_V[-1][0] == "high end"


def test_the_transient_steps_through_the_grid_and_the_held_ends():
    assert stages.TRAN_VTUNE_V == pytest.approx([0.1] + list(np.arange(0.35, 0.8501, 0.05)) + [1.1], rel=1e-12)


def pwl(deck, source):
    """(times in ns, levels in V) of a source's PWL in the deck."""
    line = next(x for x in deck.splitlines() if x.startswith(f"{source} {source} 0 pwl("))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [0.0 if t == "0" else float(t.rstrip("n")) for t in words[0::2]]
    return times, [float(v) for v in words[1::2]]


def test_the_vvar_steps_keep_the_vctrl_steps_times():
    sz = sizes.load(SIZES)
    deck, t_ns = stages.tran_deck(corners.get("tt", LIMITS), sz, "sizes/vco.toml", [0.4, 0.5, 0.6], 0.35,
                                  [1.2, 0.75, 0.3])
    vctrl_times, vctrl_levels = pwl(deck, "vctrl")
    vvar_times, vvar_levels = pwl(deck, "vvar")
    assert vvar_times == vctrl_times
    assert vctrl_levels == [0.4, 0.4, 0.5, 0.5, 0.6, 0.6]
    assert vvar_levels == [1.2, 1.2, 0.75, 0.75, 0.3, 0.3]
    assert vctrl_times[-1] == t_ns


def test_unequal_counts_of_vctrl_and_vvar_points_fail():
    sz = sizes.load(SIZES)
    with pytest.raises(stages.TrialError, match="3 VCTRL points against 2 VVAR points"):
        stages.tran_deck(corners.get("tt", LIMITS), sz, "sizes/vco.toml", [0.4, 0.5, 0.6], 0.35, [1.2, 0.3])
