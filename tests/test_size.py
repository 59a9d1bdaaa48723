import math
import tomllib
from pathlib import Path

import numpy as np
import optuna
import pytest

from hopline import corners, netlist, size, sizes, spice, stages, tuning_map

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vco_trial722.toml"
SPACE = ROOT / "sizes" / "vco.space.toml"
CONFIG = ROOT / "signoff" / "vco.toml"
LIMITS = stages.limits(CONFIG)
WEIGHTS = {row: 1.0 for row, _, _ in stages.ROWS}

# at CURVE_VTUNE_V: flat below the band, 0.87, 0.8, 0.8 and 0.87 GHz/V across it, flat above, KVCO 1.08
CURVE = [1.45, 1.45, 1.58, 1.7, 1.82, 1.95, 1.95]
# steps of 0.09, 0.09 and 0.27009 or 0.26991 GHz in the band, the last crossing 1.9 GHz, then above it
KVCO_3_001 = [1.49, 1.49, 1.58, 1.67, 1.94009, 1.95, 1.95]
KVCO_2_999 = [1.49, 1.49, 1.58, 1.67, 1.93991, 1.95, 1.95]


def corner(curve=CURVE, swing=350.0, current=5.0, cm=0.01, settle=0.2):
    return {"oscillates": True, "curve": list(curve), "swing_min_mvpp": swing, "i_core_max_ma": current,
            "cm_ratio_max": cm, "settle_max_pct": settle}


@pytest.fixture(autouse=True)
def coarse_curve(monkeypatch):
    # the score's cases are written on seven points; the score reads the curve on whatever grid it is given
    monkeypatch.setattr(stages, "CURVE_VTUNE_V", (0.1, 0.3, 0.45, 0.6, 0.75, 0.9, 1.1))


def test_a_corner_inside_every_limit_scores_above_zero():
    value, worst, margins = stages.score({"tt": corner()}, LIMITS, WEIGHTS)
    assert value > 0
    # the least margin is the band's high edge, (1.95 - 1.9) / 1.9
    assert value == pytest.approx(0.05 / 1.9, rel=1e-9)


@pytest.mark.parametrize("figures, row, inside", [
    (corner(curve=[1.5001, 1.5001, 1.58, 1.7, 1.82, 1.95, 1.95]), "band_pump_low_ghz", False),
    (corner(curve=[1.4999, 1.4999, 1.58, 1.7, 1.82, 1.95, 1.95]), "band_pump_low_ghz", True),
    (corner(curve=[1.45, 1.45, 1.58, 1.7, 1.82, 1.8999, 1.8999]), "band_pump_high_ghz", False),
    (corner(curve=[1.45, 1.45, 1.58, 1.7, 1.82, 1.9001, 1.9001]), "band_pump_high_ghz", True),
    (corner(swing=299.9), "swing_mvpp", False),
    (corner(swing=300.1), "swing_mvpp", True),
    (corner(current=8.001), "core_current_ma", False),
    (corner(current=7.999), "core_current_ma", True),
    (corner(cm=0.1001), "cm_ratio", False),
    (corner(cm=0.0999), "cm_ratio", True),
    (corner(curve=KVCO_3_001), "kvco_ratio", False),
    (corner(curve=KVCO_2_999), "kvco_ratio", True),
    (corner(settle=1.001), "settled", False),
    (corner(settle=0.999), "settled", True),
])
def test_each_limit_from_either_side(figures, row, inside):
    value, _, margins = stages.score({"tt": figures}, LIMITS, WEIGHTS)
    assert (margins["tt"][row] >= 0) == inside
    if not inside:
        assert value < 0


def test_a_low_edge_above_the_band_fails_kvco_by_the_band_s_miss():
    """The map is held below 0.3 V, so a flat piece at 1.5001 GHz lies inside the band: a zero slope, ratio 1000."""
    _, _, margins = stages.score({"tt": corner(curve=[1.5001, 1.5001, 1.58, 1.7, 1.82, 1.95, 1.95])}, LIMITS,
                               WEIGHTS)
    assert margins["tt"]["kvco_ratio"] == margins["tt"]["band_low_ghz"] == pytest.approx(-0.0001 / 1.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_a_band_short_at_both_ends_takes_the_larger_miss_for_kvco(order):
    short = [(1.53, 1.53, 1.6, 1.7, 1.8, 1.88, 1.88), (1.51, 1.51, 1.6, 1.7, 1.8, 1.85, 1.85)][::order]
    for curve in short:
        _, _, margins = stages.score({"tt": corner(curve=curve)}, LIMITS, WEIGHTS)
        misses = min((1.5 - curve[0]) / 1.5, (curve[-1] - 1.9) / 1.9)
        assert margins["tt"]["kvco_ratio"] == pytest.approx(misses, rel=1e-9)


def test_a_fold_inside_a_covered_band_still_floors_kvco():
    _, _, margins = stages.score({"tt": corner(curve=[1.45, 1.45, 1.7, 1.6, 1.82, 1.95, 1.95])}, LIMITS, WEIGHTS)
    assert margins["tt"]["kvco_ratio"] == stages.ROW_FLOOR


@pytest.mark.parametrize("order", [1, -1])
def test_a_band_short_of_its_edge_ranks_above_no_oscillation(order):
    flat = {"tt": corner(curve=[1.5001, 1.5001, 1.58, 1.7, 1.82, 1.95, 1.95])}
    silent = {"tt": corner(), "ss_cold": {"oscillates": False}}
    values = [stages.score(trial, LIMITS, WEIGHTS)[0] for trial in (flat, silent)[::order]]
    assert values[::order] == [pytest.approx(-0.0001 / 1.5, rel=1e-6), stages.NO_OSCILLATION]


def test_a_row_missed_by_less_than_its_limit_keeps_its_margin():
    _, _, margins = stages.score({"tt": corner(swing=0.3)}, LIMITS, WEIGHTS)
    assert margins["tt"]["swing_mvpp"] == pytest.approx(-0.999, rel=1e-9)


@pytest.mark.parametrize("curve, ratio", [(KVCO_3_001, 3.001), (KVCO_2_999, 2.999)])
def test_the_kvco_cases_on_each_side_of_the_limit(curve, ratio):
    assert stages.band.kvco_ratio(stages.curve(corner(curve=curve)), 1.5, 1.9) == pytest.approx(ratio, rel=1e-9)
    value, _, _ = stages.score({"tt": corner(curve=curve)}, LIMITS, WEIGHTS)
    assert (value < 0) == (ratio > 3)


def test_a_corner_that_does_not_oscillate_is_the_worst():
    value, worst, _ = stages.score({"tt": corner(), "ss_cold": {"oscillates": False}}, LIMITS, WEIGHTS)
    assert (value, worst) == (stages.NO_OSCILLATION, "ss_cold")


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_corners_in_either_order_give_the_same_worst(order):
    figures = [("tt", corner(swing=304.0)), ("ss_cold", corner(swing=301.0)), ("ff_hot", corner(swing=303.0))]
    value, worst, _ = stages.score(dict(figures[::order]), LIMITS, WEIGHTS)
    assert worst == "ss_cold"
    assert value == pytest.approx(1.0 / 300.0, rel=1e-9)


def test_a_weight_scales_its_row():
    _, _, margins = stages.score({"tt": corner(swing=330.0)}, LIMITS, dict(WEIGHTS, swing_mvpp=2.0))
    assert margins["tt"]["swing_mvpp"] == pytest.approx(2 * 30.0 / 300.0, rel=1e-9)


def test_the_space_file_loads():
    space = size.load_space(SPACE)
    assert space.trials > 0 and space.variables
    assert set(space.weights) == {row for row, _, _ in stages.ROWS}


GOOD_SPACE = """
[study]
seed = 1
trials = 4
refine_maxfev = 2

[[variable]]
name = "gyrator.m1.w_um"
low = 20.0
high = 150.0
log = true
"""


@pytest.mark.parametrize("old, new, message", [
    ("seed = 1", "seed = 1.5", "study.seed"),
    ("trials = 4\n", "", "study.trials"),
    ("low = 20.0", "low = 200.0", "not below high"),
    ("low = 20.0", 'low = "small"', "low: expected a number"),
    ("log = true", "log = true\n[weight]\nswing = 1.0", "not a row"),
    ('name = "gyrator.m1.w_um"', "", "name: missing"),
    ("[study]", "[study", "not readable as TOML"),
])
def test_a_garbled_space_file_fails(tmp_path, old, new, message):
    path = tmp_path / "space.toml"
    text = GOOD_SPACE.replace(old, new, 1)
    assert text != GOOD_SPACE
    path.write_text(text)
    with pytest.raises(size.SpaceError, match=message):
        size.load_space(path)


def test_a_missing_space_file_fails(tmp_path):
    with pytest.raises(size.SpaceError, match="no such space file"):
        size.load_space(tmp_path / "none.toml")


def test_apply_sets_the_derived_sizes():
    base = sizes.load(SIZES)
    sz = size.apply(base, {"core.load.w_um": 60.0, "core.load.finger_w_um": 4.0, "core.tank.w_um": 12.345,
                           "buffer.follower.model": netlist.PMOS})
    assert sz["core"]["load"]["ng"] == 15
    assert (sz["core"]["mirror"]["w_um"], sz["core"]["mirror"]["ng"]) == (4.0, 1)
    assert sz["core"]["mirror"]["l_um"] == sz["core"]["load"]["l_um"]
    assert sz["core"]["tank"]["w_um"] == sz["core"]["tank"]["l_um"] == 12.35
    assert sz["buffer"]["tail"]["model"] == sz["buffer"]["mirror"]["model"] == netlist.PMOS
    assert sz["buffer"]["bias"]["vbb_v"] == size.FOLLOWER_VBB_V[netlist.PMOS]
    # the base is left as it was
    assert base == sizes.load(SIZES)


def test_a_variable_the_sizes_do_not_have_fails():
    with pytest.raises(size.SpaceError, match="no core.load.x_um"):
        size.apply(sizes.load(SIZES), {"core.load.x_um": 1.0})


def test_the_map_is_linear_between_its_ends_and_held_outside():
    sz = sizes.load(SIZES)
    k, top = sz["core"]["tuning"]["k"], sz["core"]["tuning"]["ratio_top"]
    gm = tuning_map.gm_targets_s(sz, 5000.0, [0.1, 0.3, 0.6, 0.9, 1.1])
    assert gm == pytest.approx(np.array([1, 1, (1 + top) / 2, top, top]) * k / 5000.0, rel=1e-12)


def test_vctrl_for_a_gm_in_and_out_of_the_sweep():
    # no pair, so M2 and the tuning source carry one current
    ids_a = np.linspace(0.0, 1e-3, 11)
    swept = {"vctrl_v": np.linspace(0.2, 1.2, 11), "m2.gm_s": np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 7.5, 7]) * 1e-3,
             "m2.ids_a": ids_a, "tune.ids_a": ids_a}
    assert tuning_map.vctrl_for(swept, [2.5e-3, 7e-3]) == pytest.approx([0.45, 0.9], rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        tuning_map.vctrl_for(swept, [8.5e-3])


def test_a_run_that_prints_no_figure_is_a_failed_trial(tmp_path, monkeypatch):
    def no_figure(*args, **kwargs):
        raise spice.SpiceError("the run printed no figure")
    monkeypatch.setattr(tuning_map.spice, "run", no_figure)
    sz = sizes.check(sizes.load(SIZES), "sizes/vco_trial722.toml")
    with pytest.raises(tuning_map.TrialError, match="printed no figure"):
        tuning_map.sweep(corners.get("tt", ROOT / "signoff" / "vco.limits.toml"), sz, "sizes/vco_trial722.toml", tmp_path)


class FakeEvaluator:
    """The stages without simulation: the cheap stage fails on a wide M1, the transient scores M1's width."""

    def __init__(self, fail_transient=False):
        self.transient_runs = 0
        self.fail_transient = fail_transient

    def cheap(self, sz):
        w = sz["gyrator"]["m1"]["w_um"]
        return (["tt: too wide"] if w > 100 else []), {"tt": {"violation": max(0.0, (w - 100) / 100)}}

    def transient(self, sz, figures=None):
        if self.fail_transient:
            raise tuning_map.TrialError("tt: transient: the run printed no figure")
        self.transient_runs += 1
        w = sz["gyrator"]["m1"]["w_um"]
        return (60 - w) / 60, "tt", {"tt": {"swing_mvpp": (60 - w) / 60}}, {}


def in_memory(seed):
    return optuna.create_study(direction="maximize", sampler=size.sampler(seed))


def test_a_failed_simulation_fails_the_trial():
    space = size.load_space(SPACE)
    s = size.run_study(in_memory(1), space, sizes.load(SIZES), FakeEvaluator(fail_transient=True), 3)
    states = {t.state for t in s.trials}
    assert optuna.trial.TrialState.COMPLETE not in states
    assert optuna.trial.TrialState.FAIL in states
    assert size.first_meeting(s) is None


def test_the_same_seed_gives_the_same_first_trials():
    space = size.load_space(SPACE)
    a = size.run_study(in_memory(7), space, sizes.load(SIZES), FakeEvaluator(), 6)
    b = size.run_study(in_memory(7), space, sizes.load(SIZES), FakeEvaluator(), 6)
    assert [t.params for t in a.trials] == [t.params for t in b.trials]
    assert [t.state for t in a.trials] == [t.state for t in b.trials]


def test_the_first_trial_is_the_committed_sizes():
    space = size.load_space(SPACE)
    base = sizes.load(SIZES)
    s = size.run_study(in_memory(7), space, base, FakeEvaluator(), 1)
    assert s.trials[0].params["gyrator.m1.w_um"] == pytest.approx(base["gyrator"]["m1"]["w_um"])


def test_pruned_trials_rank_by_their_shortfall():
    near, far = {"tt": {"violation": 0.1}, "ss_cold": {"violation": 0.0}}, {"tt": {"violation": 0.3}}
    assert stages.cheap_value(near) > stages.cheap_value(far)
    assert stages.cheap_value(near) < stages.NO_OSCILLATION


def test_write_puts_every_number_back_and_keeps_the_comments(tmp_path):
    path = tmp_path / "vco.toml"
    path.write_text(SIZES.read_text())
    sz = size.apply(sizes.load(SIZES), {"gyrator.m1.w_um": 71.234, "core.tuning.k": 15.5,
                                        "buffer.follower.model": netlist.PMOS})
    size.write(path, sz, "study method, seed 1, trial 3")
    text = path.read_text()
    assert text.splitlines()[0] == "# sizes from hopline size: study method, seed 1, trial 3"
    assert "# core: PMOS loads mirrored from IBP" in text
    assert tomllib.loads(text) == sz


def test_a_smoke_run_of_two_trials_at_one_corner(tmp_path, capsys):
    code = size.main(["--trials", "2", "--corners", "tt", "--workers", "1", "--run-dir", str(tmp_path),
                      "--limits", str(ROOT / "signoff" / "vco.limits.toml"), "--config", str(CONFIG)])
    out = capsys.readouterr().out
    assert "trial 0:" in out and "trial 1:" in out
    assert code in (0, 1)


def test_write_adds_and_drops_the_isolbox(tmp_path):
    path = tmp_path / "vco.toml"
    path.write_text(SIZES.read_text())
    boxed = size.apply(sizes.load(SIZES), {"gyrator.m2.bulk": "isolbox"})
    size.write(path, boxed, "with the isolbox")
    assert tomllib.loads(path.read_text()) == boxed
    plain = size.apply(boxed, {"gyrator.m2.bulk": "vss"})
    size.write(path, plain, "without")
    assert tomllib.loads(path.read_text()) == plain
    assert path.read_text().count("\n\n\n") == SIZES.read_text().count("\n\n\n")


def test_write_drops_the_isolbox_with_its_comment(tmp_path):
    path = tmp_path / "vco.toml"
    path.write_text((ROOT / "sizes" / "vco_hand_cm.toml").read_text())
    hand = sizes.load(path)
    assert "# M2 in the isolated p-well, its bulk at X" in path.read_text()
    plain = size.apply(hand, {"gyrator.m2.bulk": "vss"})
    size.write(path, plain, "without")
    assert tomllib.loads(path.read_text()) == plain
    assert "isolated p-well" not in path.read_text()
    assert "# bias of the gyrator bench alone" in path.read_text()


def _trial(bulk, value, pruned=False):
    dist = {size.BULK: optuna.distributions.CategoricalDistribution(["vss", "isolbox"])}
    if pruned:
        return optuna.trial.create_trial(params={size.BULK: bulk}, distributions=dist,
                                          state=optuna.trial.TrialState.PRUNED, intermediate_values={0: value})
    return optuna.trial.create_trial(params={size.BULK: bulk}, distributions=dist, value=value)


@pytest.mark.parametrize("order", [(-3.2, -2.9), (-2.9, -3.2)])
def test_the_best_of_each_bulk_option_in_either_order(order):
    s = in_memory(1)
    for value in order:
        s.add_trial(_trial("vss", value, pruned=True))
    s.add_trial(_trial("isolbox", -3.5, pruned=True))
    s.add_trial(_trial("isolbox", -0.4))
    best = size.best_by(s, size.BULK)
    assert size.value_of(best["vss"]) == -2.9
    assert size.value_of(best["isolbox"]) == -0.4


def test_a_failed_trial_is_never_the_best_of_its_option():
    s = in_memory(1)
    s.add_trial(_trial("vss", -3.0, pruned=True))
    s.add_trial(optuna.trial.create_trial(
        params={size.BULK: "vss"}, state=optuna.trial.TrialState.FAIL,
        distributions={size.BULK: optuna.distributions.CategoricalDistribution(["vss", "isolbox"])}))
    assert size.best_by(s, size.BULK)["vss"].state == optuna.trial.TrialState.PRUNED


def test_a_bulk_option_outside_the_space_starts_from_its_first_choice(tmp_path):
    path = tmp_path / "space.toml"
    path.write_text(SPACE.read_text().replace('choices = ["vss", "isolbox"]', 'choices = ["isolbox"]'))
    values = size.start_values(sizes.load(SIZES), size.load_space(path))
    assert values[size.BULK] == "isolbox"


def test_show_writes_the_trial_it_ran_and_refuses_a_missing_one(tmp_path, capsys):
    path = tmp_path / "vco.toml"
    path.write_text(SIZES.read_text())
    common = ["--corners", "tt", "--workers", "1", "--run-dir", str(tmp_path), "--sizes", str(path),
              "--limits", str(ROOT / "signoff" / "vco.limits.toml"), "--config", str(CONFIG)]
    size.main(["--trials", "1"] + common)
    assert size.main(["--show", "5"] + common) == 2
    assert size.main(["--show", "0", "--write"] + common) == 0
    out = capsys.readouterr().out
    assert "score " in out and "worst corner tt" in out
    lines = out.splitlines()
    at = next(i for i, line in enumerate(lines) if line.startswith("corner f_min_ghz"))
    row = dict(zip(lines[at].split(), lines[at + 1].split()))
    assert float(row["swing_min_mvpp"]) <= min(float(row["swing_low_mvpp"]), float(row["swing_high_mvpp"]))
    first = path.read_text().splitlines()[0]
    assert first.startswith(f"# sizes from hopline size: study method in {tmp_path}, seed 11, trial 0 through both "
                            f"stages, score ")
    base = sizes.load(SIZES)
    assert tomllib.loads(path.read_text()) == size.apply(base, size.start_values(base, size.load_space(SPACE)))

    # a setting over the trial needs --show and a key the sizes have
    assert size.main(["--show", "0", "--size", "core.tuning.resistor=1"] + common) == 2
    assert size.main(["--size", "core.tuning.reference=pin"] + common) == 2


def test_show_with_a_run_that_prints_nothing_exits_2(tmp_path, monkeypatch, capsys):
    common = ["--corners", "tt", "--workers", "1", "--run-dir", str(tmp_path),
              "--limits", str(ROOT / "signoff" / "vco.limits.toml"), "--config", str(CONFIG)]
    size.main(["--trials", "1"] + common)

    def no_figure(self, sz):
        raise tuning_map.TrialError("tt: sweep of ibp: the run printed no value for ref_ohm")
    monkeypatch.setattr(size.Evaluator, "cheap", no_figure)
    assert size.main(["--show", "0"] + common) == 2
    assert "printed no value for ref_ohm" in capsys.readouterr().err


@pytest.mark.parametrize("reference", ["rppd", "pin"])
def test_a_setting_over_a_trial_flips_its_reference(reference):
    sz = size.trial_sizes(sizes.load(SIZES), {"gyrator.m1.w_um": 71.2},
                          [f"core.tuning.reference={reference}", "core.tuning.k=15.5"])
    assert sz["core"]["tuning"]["reference"] == reference and sz["core"]["tuning"]["k"] == 15.5
    assert sz["gyrator"]["m1"]["w_um"] == 71.2


def test_a_setting_outside_the_references_fails():
    with pytest.raises(sizes.SizesError, match="'onchip' is not one of rppd, pin"):
        size.trial_sizes(sizes.load(SIZES), {}, ["core.tuning.reference=onchip"])


@pytest.mark.parametrize("w_um, finger_w_um", [(77.923, 4.443), (69.029, 3.142), (60.0, 4.0)])
def test_every_finger_is_on_the_10_nm_grid(w_um, finger_w_um):
    sz = size.apply(sizes.load(SIZES), {"gyrator.m1.w_um": w_um, "gyrator.m1.finger_w_um": finger_w_um})
    m1 = sz["gyrator"]["m1"]
    finger_nm = m1["w_um"] * 1000 / m1["ng"]
    assert finger_nm == pytest.approx(round(finger_nm / 10) * 10, abs=1e-6)
    assert m1["w_um"] == pytest.approx(w_um, rel=0.01)
