import tomllib
from pathlib import Path

import numpy as np
import optuna
import pytest

from hopline import corners, modes, netlist, size, sizes, spice, tuning_map
from test_modes import full_op

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vco.toml"
SPACE = ROOT / "sizes" / "vco.space.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"

VARACTOR_40_UM = {size.VARACTOR: netlist.PMOS, "core.varactor.w_um": 40.0, "core.varactor.l_um": 0.5,
                  "core.varactor.finger_w_um": 2.0, "core.tuning.vvar_map_low_v": 1.2,
                  "core.tuning.vvar_map_high_v": 0.3}


def with_varactor():
    return size.apply(sizes.load(SIZES), VARACTOR_40_UM)


# sizes checks

def raw_sizes():
    return tomllib.loads(SIZES.read_text())


@pytest.mark.parametrize("key, value, message", [
    ("reference", "onchip", "core.tuning.reference: 'onchip' is not one of"),
    ("vvar_map_low_v", -0.001, "core.tuning.vvar_map_low_v: -0.001 V is outside the rails"),
    ("vvar_map_low_v", 1.201, "core.tuning.vvar_map_low_v: 1.201 V is outside the rails"),
    ("rbias_ohm", 0.0, "core.tuning.rbias_ohm: must be above zero"),
    ("vvar_map_high_v", None, "core.tuning.vvar_map_high_v: missing"),
])
def test_a_bad_tuning_table_fails(key, value, message):
    data = raw_sizes()
    if value is None:
        del data["core"]["tuning"][key]
    else:
        data["core"]["tuning"][key] = value
    with pytest.raises(sizes.SizesError, match=message):
        sizes.check(data, "vco.toml")


@pytest.mark.parametrize("value", [0.0, 1.2])
def test_vvar_levels_on_the_rails_pass(value):
    data = raw_sizes()
    data["core"]["tuning"]["vvar_map_low_v"] = value
    assert sizes.check(data, "vco.toml")["core"]["tuning"]["vvar_map_low_v"] == value


# netlist

def test_the_varactors_hang_on_x_with_drain_source_and_well_on_an_rppd_to_vvar():
    lines = netlist.core(with_varactor(), "sizes/vco.toml").splitlines()
    assert "XVP VW XP VW VW sg13_lv_pmos w=40u l=0.5u ng=20 m=1" in lines
    assert "XVN VW XN VW VW sg13_lv_pmos w=40u l=0.5u ng=20 m=1" in lines
    assert "XRVW VW VVAR VSS rppd w=4u l=2u b=0 m=1" in lines


def test_a_varactor_without_its_well_rppd_fails():
    sz = with_varactor()
    del sz["core"]["varactor_damping"]
    with pytest.raises(sizes.SizesError, match="core.varactor and core.varactor_damping go together"):
        netlist.core(sz, "sizes/vco.toml")


def test_a_core_without_a_varactor_has_no_varactor_line():
    text = netlist.core(sizes.load(SIZES), "sizes/vco.toml")
    assert "XVP " not in text and "XVN " not in text


def test_an_nmos_varactor_fails():
    sz = with_varactor()
    sz["core"]["varactor"]["model"] = netlist.NMOS
    with pytest.raises(sizes.SizesError, match="core.varactor.model: 'sg13_lv_nmos' is not one of sg13_lv_pmos"):
        netlist.core(sz, "sizes/vco.toml")


# size.apply and start_values

def test_the_varactor_model_none_drops_the_table():
    assert "varactor" not in size.apply(with_varactor(), {size.VARACTOR: size.NO_VARACTOR})["core"]
    assert "varactor" not in size.apply(sizes.load(SIZES), dict(VARACTOR_40_UM, **{size.VARACTOR: "none"}))["core"]


def test_a_varactor_model_neither_pmos_nor_none_fails():
    with pytest.raises(size.SpaceError, match="is not sg13_lv_pmos or none"):
        size.apply(sizes.load(SIZES), {size.VARACTOR: netlist.NMOS})


@pytest.mark.parametrize("w_um, finger_w_um", [(40.123, 2.345), (77.923, 4.443), (10.0, 1.0)])
def test_varactor_sizes_make_a_table_with_fingers_on_the_10_nm_grid(w_um, finger_w_um):
    base = sizes.load(SIZES)
    assert "varactor" not in base["core"]
    sz = size.apply(base, {size.VARACTOR: netlist.PMOS, "core.varactor.w_um": w_um, "core.varactor.l_um": 0.5,
                           "core.varactor.finger_w_um": finger_w_um})
    varactor = sz["core"]["varactor"]
    assert varactor["model"] == netlist.PMOS
    finger_nm = varactor["w_um"] * 1000 / varactor["ng"]
    assert finger_nm == pytest.approx(round(finger_nm / 10) * 10, abs=1e-6)
    assert varactor["w_um"] == pytest.approx(w_um, rel=0.01)


def test_a_base_without_a_varactor_starts_with_none():
    values = size.start_values(sizes.load(SIZES), size.load_space(SPACE))
    assert values[size.VARACTOR] == size.NO_VARACTOR
    assert "varactor" not in size.apply(sizes.load(SIZES), values)["core"]


def test_a_base_with_a_varactor_starts_with_it():
    values = size.start_values(with_varactor(), size.load_space(SPACE))
    assert values[size.VARACTOR] == netlist.PMOS
    assert values["core.varactor.finger_w_um"] == pytest.approx(2.0)


@pytest.mark.parametrize("variable, old, new, expected", [
    (size.REFERENCE, '["rppd", "pin"]', '["pin"]', "pin"),
    (size.VARACTOR, '["sg13_lv_pmos", "none"]', '["none"]', "none"),
])
def test_a_choice_outside_the_space_starts_from_its_first_choice(tmp_path, variable, old, new, expected):
    path = tmp_path / "space.toml"
    text = SPACE.read_text()
    assert f"choices = {old}" in text
    path.write_text(text.replace(f"choices = {old}", f"choices = {new}"))
    values = size.start_values(with_varactor(), size.load_space(path))
    assert values[variable] == expected


# a garbled space file

@pytest.mark.parametrize("old, new, message", [
    ('choices = ["rppd", "pin"]', 'choices = "rppd"', "core.tuning.reference: choices: expected a list"),
    ('choices = ["sg13_lv_pmos", "none"]', "choices = []", "core.varactor.model: choices: expected a list"),
    ("low = 4000.0", "low = 7000.0", "core.tuning.rbias_ohm: low 7000.0 is not below high 6500.0"),
])
def test_a_garbled_varactor_or_reference_in_the_space_fails(tmp_path, old, new, message):
    path = tmp_path / "space.toml"
    text = SPACE.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(size.SpaceError, match=message):
        size.load_space(path)


# best of each option

def trial(variable, choices, option, value, pruned=False):
    dist = {variable: optuna.distributions.CategoricalDistribution(choices)}
    if pruned:
        return optuna.trial.create_trial(params={variable: option}, distributions=dist,
                                          state=optuna.trial.TrialState.PRUNED, intermediate_values={0: value})
    return optuna.trial.create_trial(params={variable: option}, distributions=dist, value=value)


@pytest.mark.parametrize("variable, choices", [(size.REFERENCE, ["rppd", "pin"]),
                                               (size.VARACTOR, ["sg13_lv_pmos", "none"])])
@pytest.mark.parametrize("order", [(-3.2, -2.9), (-2.9, -3.2)])
def test_the_best_of_each_reference_and_varactor_option_in_either_order(variable, choices, order):
    s = optuna.create_study(direction="maximize", sampler=size.sampler(1))
    first, second = choices
    for value in order:
        s.add_trial(trial(variable, choices, first, value, pruned=True))
    for value in order:
        s.add_trial(trial(variable, choices, second, value + 2.5))
    best = size.best_by(s, variable)
    assert size.value_of(best[first]) == -2.9
    assert size.value_of(best[second]) == pytest.approx(-0.4)


# second simulations, tt

GATE_TO_WELL_V = (-0.9, -0.3, 0.5)
AC_HZ = 1e9


def lone_varactor_deck(corner, dev, levels_v):
    lines = ["varactor_ac: lone varactors, each gate on its own level plus AC 1 V, drain, source and well at 0",
             corners.header(corner).rstrip("\n")]
    for k, v in enumerate(levels_v):
        lines += [f"xvaractor{k} 0 gate{k} 0 0 {dev['model']} w={dev['w_um']:g}u l={dev['l_um']:g}u "
                  f"ng={dev['ng']} m=1",
                  f"vgate{k} gate{k} 0 dc {v:g} ac 1"]
    lines += [".control", "set num_threads=1", "option numdgt=9", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    # a source's current runs into its plus node, so the current into the gate is -i(vgate)
    for k in range(len(levels_v)):
        lines += [f"let c{k}_f = -imag(i(vgate{k})) / (2 * pi * real(frequency))", f'echo "c{k}_f = $&c{k}_f"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_the_varactor_probe_against_an_ac_run_of_a_lone_varactor(tmp_path):
    sz = with_varactor()
    corner = corners.get("tt", LIMITS)
    swept = tuning_map.sweep(corner, sz, "sizes/vco.toml", tmp_path / "sweep")
    names = [f"c{k}_f" for k in range(len(GATE_TO_WELL_V))]
    found = spice.run(lone_varactor_deck(corner, sz["core"]["varactor"], GATE_TO_WELL_V), tmp_path / "ac", names)
    for name, vgb_v in zip(names, GATE_TO_WELL_V):
        probe_f = float(np.interp(vgb_v, swept["varactor_vgb_v"], swept["varactor_f"]))
        assert found[name] > 0
        # abs=0, since approx's default abs of 1e-12 is a whole picofarad
        assert probe_f == pytest.approx(found[name], rel=0.05, abs=0), f"at {vgb_v:g} V"


@pytest.mark.parametrize("vctrl_v, vvar_v", [(0.6, 0.9), (0.5, 0.3)])
def test_the_varactor_in_the_circuit_against_the_probe(tmp_path, vctrl_v, vvar_v):
    sz = with_varactor()
    corner = corners.get("tt", LIMITS)
    swept = tuning_map.sweep(corner, sz, "sizes/vco.toml", tmp_path / "sweep")
    op, _ = modes.operating_point(corner, sz, "sizes/vco.toml", tmp_path / "op", vctrl_v=vctrl_v, vvar_v=vvar_v)
    probe_f = tuning_map.op_at(swept, vctrl_v, vvar_v)["varactor_f"]
    assert probe_f == pytest.approx(op["varactor_f"], rel=0.03, abs=0)


# the varactor in the modes

def op_with_varactor(varactor_f=50e-15, damping_ohm=100.0):
    op = full_op()
    op.update(varactor_f=varactor_f, varactor_damping_ohm=damping_ohm)
    return op


def test_in_differential_mode_the_varactor_adds_to_the_tank():
    with_varactor_roots = modes.half_circuit(op_with_varactor(), "differential").roots()
    op = full_op()
    op["tank_f"] += 50e-15
    assert with_varactor_roots == pytest.approx(modes.half_circuit(op, "differential").roots(), rel=1e-9)


def test_the_well_rppd_moves_the_common_mode_alone():
    low, high = op_with_varactor(damping_ohm=1.0), op_with_varactor(damping_ohm=1000.0)
    assert modes.half_circuit(low, "differential").roots() == pytest.approx(
        modes.half_circuit(high, "differential").roots(), rel=1e-12)
    assert not np.allclose(modes.half_circuit(low, "common").roots(), modes.half_circuit(high, "common").roots())


@pytest.mark.parametrize("key, value", [("varactor_f", 0.0), ("varactor_damping_ohm", 0.0),
                                        ("varactor_damping_ohm", None)])
def test_a_varactor_without_its_capacitance_or_rppd_fails(key, value):
    op = op_with_varactor()
    if value is None:
        del op[key]
    else:
        op[key] = value
    with pytest.raises(modes.ModesError, match=key):
        modes.solve(op)
