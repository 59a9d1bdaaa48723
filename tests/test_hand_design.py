from pathlib import Path

import pytest

from hopline import corners, sizes, stages

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CONFIG = ROOT / "signoff" / "vco.toml"


def run_cheap(name, folder):
    """The cheap stage on a sizes file at all fifteen corners, as the loop runs it."""
    _, all_corners = corners.load(LIMITS)
    evaluator = stages.Evaluator(list(all_corners.values()), f"sizes/{name}", folder, workers=2, config=CONFIG)
    try:
        return evaluator.cheap(sizes.load(ROOT / "sizes" / name))
    finally:
        evaluator.close()


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return run_cheap("vco_hand.toml", tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="module")
def hand_cm(tmp_path_factory):
    return run_cheap("vco_hand_cm.toml", tmp_path_factory.mktemp("hand_cm"))


def test_the_hand_design_is_judged_at_every_corner(hand):
    _, figures = hand
    assert len(figures) == 15
    assert all("least_swung_margin_v" in f for f in figures.values())


def test_the_hand_design_is_pruned_for_its_common_mode_decay_alone(hand):
    """No saturation margin and no predicted frequency at the map's low end prunes it."""
    faults, _ = hand
    assert faults
    assert all(": common mode: decays tenfold in " in f for f in faults)


@pytest.mark.xfail(strict=True, reason="the hand-moved design's common mode decays tenfold in 30.2 to 44.5 ns at "
                                       "ten corners against the own row's 30 ns (tests/misses.md)")
def test_the_cheap_stage_passes_the_hand_design(hand):
    faults, _ = hand
    assert faults == []


def test_the_cheap_stage_passes_the_hand_design_with_the_common_modes_levers_moved(hand_cm):
    faults, figures = hand_cm
    assert faults == []
    assert max(f["cm_decay_max_ns"] for f in figures.values()) < 30
