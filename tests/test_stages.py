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


def fake_stage(monkeypatch, cm_sigma_per_ns=-0.5, middle_ghz=1.8, middle_decay_ns=5.0, low_end_ghz=LOW_END_GHZ,
               high_end_ghz=HIGH_END_GHZ, margins=None, ratios=None):
    """The cheap stage's simulations and maps replaced: VCTRL and VVAR are Vtune, and the modes at the middle
    have the given common-mode sigma, decay time and frequency. Every point has the given margins and, when
    given, the differential mode's (Y, output) to X ratios."""
    monkeypatch.setattr(stages, "load_current_ma", lambda *args: 0.3)
    monkeypatch.setattr(stages, "sweep", lambda *args: {"vctrl_v": np.array([0.0, 1.2]),
                                                        "vx_v": np.array([0.3, 0.3])})
    monkeypatch.setattr(stages, "map_at", lambda sz, swept, vtune: (list(vtune), list(vtune)))
    monkeypatch.setattr(stages, "op_at", lambda swept, v, w: {"vctrl_v": v, "vvar_v": w})
    monkeypatch.setattr(stages, "margins_v", lambda op: dict(margins or {"m1": 0.1, "m2": 0.1}))

    def solve(op, follower_pmos=True):
        middle = abs(op["vctrl_v"] - MIDDLE_V) < 1e-9
        f = middle_ghz if middle else low_end_ghz if op["vctrl_v"] < MIDDLE_V else high_end_ghz
        sigma = cm_sigma_per_ns if middle else -0.5
        decay_ns = (1000.0 if sigma >= 0 else middle_decay_ns) if middle else 5.0
        found = {"f_predicted_ghz": f, "dm_pair_ghz": f, "dm_pair_sigma_per_ns": 0.5, "cm_sigma_per_ns": sigma,
                 "cm_decay_ns": decay_ns}
        if ratios:
            found["dm_y_over_x"], found["dm_out_over_x"] = ratios
        problems = []
        if sigma >= 0:
            problems.append(f"common mode: a root at {sigma * 1e9:.4g} + j0 1/s is not in the left half-plane")
        return None, found, problems

    monkeypatch.setattr(stages.modes, "solve", solve)


def cheap(tmp_path):
    return stages.cheap(TT, sizes.load(SIZES), "sizes/vco.toml", tmp_path, 1.5, 1.9, CM_DECAY_MAX_NS, 300)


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


@pytest.mark.parametrize("margins, least, swung_v", [
    ({"m1": -0.02, "tune": -0.05}, "m1", -0.17),
    ({"m1": -0.02, "tune": -0.2}, "tune", -0.275),
])
def test_margins_short_at_every_point_rank_but_are_no_fault(tmp_path, monkeypatch, margins, least, swung_v):
    """A peak of 75 mV at X and twice that at Y: M1 on Y loses 150 mV, the tuning source on X 75 mV."""
    fake_stage(monkeypatch, margins=margins, ratios=(2.0, 0.5))
    faults, figures = cheap(tmp_path)
    assert faults == []
    assert figures["least_margin_v"] == min(margins.values())
    assert figures["least_swung_margin_v"] == pytest.approx(swung_v, rel=1e-9)
    assert figures["least_swung_margin_device"] == f"{least}, map's low end"
    assert figures["least_swung_margin_high_device"] == least
    assert figures["violation"] == pytest.approx(-swung_v / stages.MARGIN_SCALE_V, rel=1e-9)


@pytest.mark.parametrize("high_end_ghz, fails", [(1.8999, True), (1.9001, False)])
def test_a_prediction_below_the_band_at_the_high_end_is_a_fault(tmp_path, monkeypatch, high_end_ghz, fails):
    fake_stage(monkeypatch, high_end_ghz=high_end_ghz)
    faults, figures = cheap(tmp_path)
    assert len(faults) == int(fails)
    if fails:
        assert faults[0].startswith("tt: predicted f0 at the map's high end 1.900 GHz is below 1.9 GHz")
    assert figures["violation"] == pytest.approx(max(0.0, (1.9 - high_end_ghz) / 1.9), rel=1e-9, abs=0)


def test_a_prediction_far_above_the_band_at_the_low_end_only_ranks(tmp_path, monkeypatch):
    fake_stage(monkeypatch, low_end_ghz=2.5)
    faults, figures = cheap(tmp_path)
    assert faults == []
    assert figures["f_predicted_low_ghz"] == 2.5
    assert figures["violation"] == pytest.approx((2.5 - 1.5 * 1.15) / 1.5, rel=1e-9)


def test_each_margin_loses_the_swing_at_its_own_node():
    margins = {"m2": 0.3, "tune": 0.3, "pair": 0.3, "m1": 0.3, "load": 0.3, "follower": 0.3, "tail": 0.3}
    swung = stages.swung_margins_v(margins, {"dm_y_over_x": 2.0, "dm_out_over_x": 0.5}, 0.1)
    expected = {"m2": 0.2, "tune": 0.2, "pair": 0.2, "m1": 0.1, "load": 0.1, "follower": 0.25, "tail": 0.25}
    assert swung == pytest.approx(expected, rel=1e-12)


def test_swung_margins_need_the_mode_shape():
    with pytest.raises(KeyError):
        stages.swung_margins_v({"tune": 0.3}, {"dm_pair_ghz": 1.7}, 0.1)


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
