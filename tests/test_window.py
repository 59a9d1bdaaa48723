import tomllib
from pathlib import Path

import pytest

from hopline import corners, size, sizes, stages

ROOT = Path(__file__).resolve().parent.parent
HAND_CM = ROOT / "sizes" / "vco_hand_cm.toml"
WINDOW_SPACE = ROOT / "sizes" / "vco_window.space.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CONFIG = ROOT / "signoff" / "vco.toml"
BESTS = ("vco_window_vss.toml", "vco_window.toml", "vco_window_refined.toml", "vco_window_map.toml",
         "vco_window_map_refined.toml")
BEST = "vco_window_map_refined.toml"


def test_the_window_space_starts_from_the_hand_moved_design():
    """A value of the hand-moved sizes outside its range would be clipped, and the first trial would differ."""
    hand = sizes.load(HAND_CM)
    assert size.apply(hand, size.start_values(hand, size.load_space(WINDOW_SPACE))) == hand


@pytest.mark.parametrize("name", ["gyrator.m2.bulk", "core.pair.model", "core.tuning.reference"])
def test_the_window_space_holds_its_choices(name):
    variable = next(v for v in size.load_space(WINDOW_SPACE).variables if v.name == name)
    assert len(variable.choices) == 1


def test_a_space_without_the_mirror_keeps_the_sizes_mirror_fingers():
    hand = sizes.load(HAND_CM)
    assert hand["core"]["mirror"]["ng"] == 2
    sz = size.apply(hand, {"core.tuning.k": 30.0})
    assert sz["core"]["mirror"] == hand["core"]["mirror"]
    assert size.apply(hand, {"core.mirror.ng": 3.2})["core"]["mirror"]["ng"] == 3


@pytest.mark.parametrize("name", BESTS)
def test_each_attempts_best_says_where_it_came_from(name):
    text = (ROOT / "sizes" / name).read_text()
    first = text.splitlines()[0]
    assert first.startswith("# sizes from hopline size: study method in build/size_window")
    assert " seed " in first and "score " in first
    sizes.check(tomllib.loads(text), name)


def test_the_window_bests_hold_the_isolbox_and_the_vss_best_does_not():
    assert "isolbox" not in sizes.load(ROOT / "sizes" / "vco_window_vss.toml")["gyrator"]
    for name in BESTS[1:]:
        sz = sizes.load(ROOT / "sizes" / name)
        assert "isolbox" in sz["gyrator"] and "pair" in sz["core"]


@pytest.fixture(scope="module")
def best_cheap(tmp_path_factory):
    _, all_corners = corners.load(LIMITS)
    evaluator = stages.Evaluator(list(all_corners.values()), f"sizes/{BEST}", tmp_path_factory.mktemp("best"),
                                 workers=2, config=CONFIG)
    try:
        return evaluator.cheap(sizes.load(ROOT / "sizes" / BEST))
    finally:
        evaluator.close()


def test_the_window_attempts_best_passes_the_cheap_stage_at_every_corner(best_cheap):
    faults, figures = best_cheap
    assert len(figures) == 15
    assert faults == []
