import tomllib
from pathlib import Path

import optuna
import pytest

from hopline import netlist, size, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vco_trial722.toml"
HAND = ROOT / "sizes" / "vco_hand.toml"
SPACE = ROOT / "sizes" / "vco.space.toml"
CONFIG = ROOT / "signoff" / "vco.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CASES = ROOT / "tests" / "cases"

# M1 snaps to 18 fingers of 4.33 um; at 28.5 um the pair takes 7 of those, where the unsnapped 4.443 um gives 6
M1_VALUES = {"gyrator.m1.w_um": 77.923, "gyrator.m1.l_um": 0.456, "gyrator.m1.finger_w_um": 4.443}
PAIR_VALUES = {"core.pair.model": netlist.NMOS, "core.pair.w_um": 28.5, "core.pair.l_um": 0.234,
               "core.pair.finger_w_um": 4.1}


def test_a_pair_in_m1_form_takes_m1s_snapped_length_and_finger():
    sz = size.apply(sizes.load(SIZES), {**M1_VALUES, **PAIR_VALUES, "core.pair.form": "m1"})
    m1, pair = sz["gyrator"]["m1"], sz["core"]["pair"]
    assert (m1["w_um"], m1["l_um"], m1["ng"]) == (77.94, 0.46, 18)
    assert (pair["w_um"], pair["l_um"], pair["ng"]) == (30.31, 0.46, 7)


def test_a_free_pair_keeps_its_own_length_and_fingers():
    sz = size.apply(sizes.load(SIZES), {**M1_VALUES, **PAIR_VALUES, "core.pair.form": "free"})
    pair = sz["core"]["pair"]
    # 28.5 / 4.1 rounds to 7 fingers of 4.07 um
    assert (pair["w_um"], pair["l_um"], pair["ng"]) == (28.49, 0.23, 7)


def test_no_pair_removes_the_table():
    hand = sizes.load(HAND)
    assert "pair" in hand["core"]
    assert "pair" not in size.apply(hand, {"core.pair.model": size.NO_PAIR})["core"]


def test_a_base_without_a_pair_gets_one():
    base = sizes.load(SIZES)
    assert "pair" not in base["core"]
    sz = size.apply(base, {**PAIR_VALUES, "core.pair.form": "free"})
    assert sz["core"]["pair"]["model"] == netlist.NMOS
    assert "pair" not in base["core"]


@pytest.mark.parametrize("name, value", [
    ("core.pair.model", netlist.PMOS),
    ("core.pair.form", "m2"),
])
def test_a_pair_choice_outside_its_options_fails(name, value):
    values = {**PAIR_VALUES, "core.pair.form": "free", name: value}
    with pytest.raises(size.SpaceError, match=rf"{name}: '{value}' is not"):
        size.apply(sizes.load(SIZES), values)


@pytest.mark.parametrize("count, fingers", [(1.49, 1), (1.51, 2)])
def test_the_load_mirror_rounds_its_finger_count(count, fingers):
    sz = size.apply(sizes.load(SIZES), {"core.load.w_um": 60.0, "core.load.finger_w_um": 4.0,
                                        "core.load.l_um": 0.32, "core.mirror.ng": count})
    mirror = sz["core"]["mirror"]
    assert mirror["ng"] == fingers
    assert mirror["w_um"] == fingers * 4.0
    assert mirror["l_um"] == sz["core"]["load"]["l_um"] == 0.32


HAND_TABLES = [(cell, dev) for cell, tables in tomllib.loads(HAND.read_text()).items() if isinstance(tables, dict)
               for dev in tables]
@pytest.mark.parametrize("cell, dev", HAND_TABLES, ids=[f"{cell}.{dev}" for cell, dev in HAND_TABLES])
def test_the_hand_sizes_are_their_own_first_trial(cell, dev):
    hand = sizes.load(HAND)
    sz = size.apply(hand, size.start_values(hand, size.load_space(SPACE)))
    assert sz[cell].get(dev) == hand[cell][dev]


def test_the_hand_sizes_first_trial_has_no_extra_table():
    hand = sizes.load(HAND)
    sz = size.apply(hand, size.start_values(hand, size.load_space(SPACE)))
    assert {(cell, dev) for cell, tables in sz.items() if isinstance(tables, dict) for dev in tables} == \
        set(HAND_TABLES)


def _with_pair(finger_step_um=0.0, l_step_um=0.0):
    sz = size.apply(sizes.load(SIZES), {**M1_VALUES, **PAIR_VALUES, "core.pair.form": "m1"})
    pair = sz["core"]["pair"]
    pair["w_um"] = round(pair["w_um"] + pair["ng"] * finger_step_um, 2)
    pair["l_um"] = round(pair["l_um"] + l_step_um, 2)
    return sz


@pytest.mark.parametrize("finger_step_um, l_step_um, form", [
    (0.0, 0.0, "m1"),
    (0.01, 0.0, "free"),
    (0.0, 0.01, "free"),
])
def test_the_first_trial_finds_the_pairs_form(finger_step_um, l_step_um, form):
    values = size.start_values(_with_pair(finger_step_um, l_step_um), size.load_space(SPACE))
    assert values[size.PAIR] == netlist.NMOS
    assert values[size.PAIR_FORM] == form


def test_a_pair_in_m1_form_survives_its_first_trial():
    sz = _with_pair()
    assert size.apply(sz, size.start_values(sz, size.load_space(SPACE))) == sz


def test_a_base_without_a_pair_starts_with_none():
    assert size.start_values(sizes.load(SIZES), size.load_space(SPACE))[size.PAIR] == size.NO_PAIR


@pytest.mark.parametrize("old, new", [
    ('choices = ["m1", "free"]', "choices = []"),
    ('choices = ["m1", "free"]', 'choices = "m1"'),
    ('choices = ["sg13_lv_nmos", "none"]', "choices = []"),
    ('choices = ["sg13_lv_nmos", "none"]', 'choices = "sg13_lv_nmos"'),
])
def test_a_garbled_pair_variable_fails(tmp_path, old, new):
    text = SPACE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "space.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(size.SpaceError, match=r"core\.pair\.\w+: choices: expected a list"):
        size.load_space(path)


def _trial(model, value, pruned=False):
    dist = {size.PAIR: optuna.distributions.CategoricalDistribution([netlist.NMOS, size.NO_PAIR])}
    if pruned:
        return optuna.trial.create_trial(params={size.PAIR: model}, distributions=dist,
                                          state=optuna.trial.TrialState.PRUNED, intermediate_values={0: value})
    return optuna.trial.create_trial(params={size.PAIR: model}, distributions=dist, value=value)


@pytest.mark.parametrize("order", [(-0.8, -0.3), (-0.3, -0.8)])
def test_the_best_with_and_without_the_pair_in_either_order(order):
    s = optuna.create_study(direction="maximize", sampler=size.sampler(1))
    for value in order:
        s.add_trial(_trial(netlist.NMOS, value))
    s.add_trial(_trial(size.NO_PAIR, -2.1, pruned=True))
    s.add_trial(_trial(size.NO_PAIR, -2.6, pruned=True))
    best = size.best_by(s, size.PAIR)
    assert size.value_of(best[netlist.NMOS]) == -0.3
    assert size.value_of(best[size.NO_PAIR]) == -2.1


@pytest.mark.parametrize("shown, message", [
    ("none.toml", "no such sizes file"),
    (str(CASES / "sizes_garbled.toml"), "not readable as TOML"),
])
def test_show_with_a_bad_sizes_file_exits_2(tmp_path, monkeypatch, capsys, shown, message):
    def no_simulation(*args):
        raise AssertionError("a stage ran")
    monkeypatch.setattr(size.Evaluator, "cheap", no_simulation)
    monkeypatch.setattr(size.Evaluator, "transient", no_simulation)
    shown = str(tmp_path / shown) if shown == "none.toml" else shown
    assert size.main(["--show", shown, "--corners", "tt", "--workers", "1", "--run-dir", str(tmp_path),
                      "--space", str(SPACE), "--sizes", str(SIZES), "--limits", str(LIMITS),
                      "--config", str(CONFIG)]) == 2
    assert message in capsys.readouterr().err
