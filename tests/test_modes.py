import math
from pathlib import Path

import numpy as np
import pytest

from hopline import core, corners, model, modes, op, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vco.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"


def device(gm=0.0, gds=1e-6, gmb=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0):
    """A device whose charge matrix is reciprocal, so that it is plain capacitors between its terminals."""
    c = {"cgs": cgs, "csg": cgs, "cgd": cgd, "cdg": cgd, "cgb": cgb, "cbg": cgb, "cdb": cdb, "cbd": cdb,
         "csb": csb, "cbs": csb, "cds": 0.0, "csd": 0.0}
    c["cgg"], c["cdd"] = cgs + cgd + cgb, cgd + cdb
    c["css"], c["cbb"] = cgs + csb, cgb + cdb + csb
    out = {f"{k}_f": v for k, v in c.items()}
    out.update({"ids_a": 1e-4, "vds_v": 0.5, "vdss_v": 0.1, "gm_s": gm, "gds_s": gds, "gmb_s": gmb,
                "cgsol_f": 0.0, "cgdol_f": 0.0, "cjd_f": 0.0, "cjs_f": 0.0})
    return out


PAPER = model.GyratorParams.equal(gm1=6.7e-3, gm2=6.7e-3, gout1=2.8e-4, gout2=9.2e-4, cin=68e-15, cout=23e-15,
                                  cgd=50e-15, rf=7.76e3)
# the core's devices at tt are far apart in size, M1's Cin several times M2's
UNEQUAL = model.GyratorParams(gm1=5.9e-3, gm2=7.4e-3, gout1=2.1e-4, gout2=8.8e-4, cin1=227e-15, cin2=34e-15,
                              cout1=41e-15, cout2=19e-15, cgd1=62e-15, cgd2=23e-15, rf=3.9e3)


def test_shared_capacitances_give_table_1():
    """Fig. 2 of the gyrator paper, built as a nodal network from two devices, against Table I's Zin."""
    p = PAPER
    m1 = device(gm=p.gm1, gds=p.gout1, cgs=p.cin1, cgd=p.cgd1, cdb=p.cout1)
    m2 = device(gm=p.gm2, gds=p.gout2, cgs=p.cin2, cgd=p.cgd2, csb=p.cout2)
    f_hz = np.array([0.1e9, 1e9, 1.9e9, 5e9])
    nodal = modes.gyrator(m1, m2, p.rf).impedance("x", f_hz)
    assert nodal == pytest.approx(model.zin(p, f_hz), rel=1e-9)


def test_unequal_devices_give_the_model_with_each_devices_capacitances():
    p = UNEQUAL
    m1 = device(gm=p.gm1, gds=p.gout1, cgs=p.cin1, cgd=p.cgd1, cdb=p.cout1)
    m2 = device(gm=p.gm2, gds=p.gout2, cgs=p.cin2, cgd=p.cgd2, csb=p.cout2)
    f_hz = np.array([0.1e9, 1e9, 1.7e9, 5e9])
    assert modes.gyrator(m1, m2, p.rf).impedance("x", f_hz) == pytest.approx(model.zin(p, f_hz), rel=1e-9)


@pytest.mark.parametrize("cin1, cin2", [(200e-15, 30e-15), (30e-15, 200e-15)])
def test_each_device_keeps_its_own_capacitance(cin1, cin2):
    net = modes.gyrator(device(gm=5e-3, cgs=cin1), device(gm=5e-3, cgs=cin2), 3e3)
    x, z = net.index["x"], net.index["z"]
    # M1's gate-source is X to ground; M2's is Z to X
    assert net.c[x, x] == pytest.approx(cin1 + cin2, rel=1e-12, abs=0)
    assert net.c[z, x] == pytest.approx(-cin2, rel=1e-12, abs=0)
    assert net.c[z, z] == pytest.approx(cin2, rel=1e-12, abs=0)


def test_a_charge_matrix_that_is_not_reciprocal_goes_in_entry_by_entry():
    m2 = device(gm=5e-3, cgs=17e-15)
    m2["csg_f"] = 10e-15
    net = modes.gyrator(device(gm=5e-3), m2, 3e3)
    x, z = net.index["x"], net.index["z"]
    assert net.c[z, x] == pytest.approx(-17e-15, rel=1e-12, abs=0)
    assert net.c[x, z] == pytest.approx(-10e-15, rel=1e-12, abs=0)


def test_a_series_rlc_with_a_negative_resistor():
    """Worked out: s^2 + (R/L) s + 1/(LC) = 0 with R -10 Ohm, L 10 nH, C 1 pF gives 5e8 +- j9.98749e9 1/s."""
    net = modes.Network(("a", "b"))
    net.conductance("a", "0", 1 / -10.0)
    net.inductor("a", "b", 10e-9)
    net.capacitance("b", "0", 1e-12)
    roots = net.roots()
    assert len(roots) == 2
    omega = math.sqrt(1 / (10e-9 * 1e-12) - (10 / (2 * 10e-9)) ** 2)
    for r in roots:
        assert r.real == pytest.approx(5e8, rel=1e-9)
        assert abs(r.imag) == pytest.approx(omega, rel=1e-9)
    assert omega == pytest.approx(9.98749e9, rel=1e-6)


def test_the_decay_of_one_rc_node():
    net = modes.Network(("x",))
    net.conductance("x", "0", 1e-3)
    net.capacitance("x", "0", 1e-12)
    assert modes.decay_ns(net) == pytest.approx(math.log(10), rel=1e-9)


def test_a_slow_root_that_hardly_shows_at_x_does_not_set_the_decay():
    """X decays in 1 ns; a node 1000 times slower hangs on it by 1 fF, so its share at X is about 1e-3."""
    net = modes.Network(("x", "g"))
    net.conductance("x", "0", 1e-3)
    net.capacitance("x", "0", 1e-12)
    net.capacitance("x", "g", 1e-15)
    net.conductance("g", "0", 1e-6)
    net.capacitance("g", "0", 1e-12)
    slowest_ns = 1e9 / -max(r.real for r in net.roots())
    assert slowest_ns == pytest.approx(1000, rel=0.01)
    assert modes.decay_ns(net) == pytest.approx(math.log(10), rel=0.01)


def test_a_growing_node_does_not_decay():
    net = modes.Network(("x",))
    net.conductance("x", "0", -1e-3)
    net.capacitance("x", "0", 1e-12)
    assert modes.decay_ns(net) == modes.NO_DECAY_NS


def pair(sigma, f_ghz=2.0):
    w = 2 * math.pi * f_ghz * 1e9
    return [complex(sigma, w), complex(sigma, -w)]


DECAYING = np.array([-3e10, -1e8] + pair(-5e8, 1.5))


@pytest.mark.parametrize("sigma, faults", [(1.0, 0), (-1.0, 1), (0.0, 1)])
def test_a_differential_pair_on_each_side_of_the_axis(sigma, faults):
    found, problems = modes.verdict(np.array([-3e10] + pair(sigma)), DECAYING)
    assert len(problems) == faults
    if faults == 0:
        assert found["f_predicted_ghz"] == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("sigma, faults", [(-1.0, 0), (1.0, 1), (0.0, 1)])
def test_a_common_mode_pair_on_each_side_of_the_axis(sigma, faults):
    _, problems = modes.verdict(np.array([-3e10] + pair(1e9)), np.array([-3e10] + pair(sigma, 3.0)))
    assert len(problems) == faults


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_damped_common_root_in_either_order(order):
    common = np.array((pair(-2e9, 3.0) + pair(-4e8, 2.5) + [-1e9])[::order])
    found, problems = modes.verdict(np.array(pair(1e9)), common)
    assert not problems
    assert found["cm_pair_sigma_per_ns"] == pytest.approx(-0.4, rel=1e-12)
    assert found["cm_pair_ghz"] == pytest.approx(2.5, rel=1e-12)


def test_two_growing_differential_pairs_fail():
    _, problems = modes.verdict(np.array(pair(1e9, 2.0) + pair(2e8, 5.0)), DECAYING)
    assert any("2 growing complex pairs" in p for p in problems)


def test_a_growing_real_differential_root_fails():
    _, problems = modes.verdict(np.array(pair(1e9) + [3e8]), DECAYING)
    assert any("growing real roots" in p for p in problems)


def full_op():
    op_figures = {name: 1.0 for name in modes.PASSIVES}
    for dev in modes.DEVICES:
        for q, value in device(gm=1e-3, gds=1e-5, cgs=1e-15, cgd=1e-15, cdb=1e-15, csb=1e-15).items():
            op_figures[f"{dev}.{q}"] = value
    return op_figures


def test_an_operating_point_that_is_whole_gives_both_modes():
    found = modes.solve(full_op())
    assert set(found[0]) == set(modes.MODES)


@pytest.mark.parametrize("key, value, message", [
    ("m2.gm_s", None, "no m2.gm_s"),
    ("rf_ohm", None, "no rf_ohm"),
    ("load.cgd_f", math.nan, "not finite"),
    ("tail.cjd_f", -1e-15, "below zero"),
    ("tune.gm_s", 0.0, "not both above zero"),
    ("tank_f", 0.0, "not above zero"),
])
def test_an_operating_point_that_is_missing_or_garbled_fails(key, value, message):
    figures = full_op()
    if value is None:
        del figures[key]
    else:
        figures[key] = value
    with pytest.raises(modes.ModesError, match=message):
        modes.solve(figures)


def test_a_garbled_run_output_fails():
    text = "\n".join(f"{name} = 1" for name in modes.NAMES).replace("m1.gm_s = 1", "m1.gm_s = abc")
    with pytest.raises(modes.ModesError, match="m1.gm_s"):
        modes.parse(text)


def test_a_bench_without_its_device_line_fails():
    sz = sizes.load(SIZES)
    with pytest.raises(modes.ModesError, match="device figures"):
        modes.deck(corners.get("tt", LIMITS), sz, "sizes/vco.toml", 0.6, bench_text="title\n.end\n")


def small_signal_deck(devices):
    lines = [line for dev in devices for line in modes.figure_lines(dev, f"xdut.{dev}", "sg13_lv_nmos")]
    return "\n".join([
        "* the gyrator's charge matrices at the operating point, and its AC impedance at X",
        ".include header.sp",
        "vddc vddc 0 {vdd}",
        "xdut x y vddc 0 gyrator",
        "iload vddc y {i_m1}",
        "itune x 0 {i_m2}",
        "iac 0 x dc 0 ac 1",
        "xrf_probe rp 0 0 rppd w={rf_w} l={rf_l} b={rf_b}",
        "vrf_probe rp 0 0.1",
        ".control",
        "set num_threads=1",
        "option numdgt=9",
        "op",
        "let rf_ohm = 0.1 / abs(i(vrf_probe))",
        'echo "rf_ohm = $&rf_ohm"',
        *lines,
        # ngspice gives one point for lin 2
        "ac lin 3 1e9 3e9",
        "let zx = v(x)",
        "let zr1 = real(zx[0])", "let zi1 = imag(zx[0])",
        "let zr2 = real(zx[1])", "let zi2 = imag(zx[1])",
        'echo "zr1 = $&zr1"', 'echo "zi1 = $&zi1"', 'echo "zr2 = $&zr2"', 'echo "zi2 = $&zi2"',
        ".endc", ".end", ""])


@pytest.mark.parametrize("sizes_name", ["gyrator_first.toml", "vco_trial722.toml"])
def test_the_nodal_gyrator_against_ngspice_ac(tmp_path, sizes_name):
    """Each device's own charge matrix against ngspice's AC of the same cell at tt, 1 and 2 GHz."""
    files = op.run_files("tt", ROOT / "sizes" / sizes_name, LIMITS)
    found = spice.run(small_signal_deck(("xm1", "xm2")), tmp_path, ("rf_ohm", "zr1", "zi2"), files)
    m1, m2 = ({q: found[f"{d}.{q}"] for q in modes.QUANTITIES} for d in ("xm1", "xm2"))
    nodal = modes.gyrator(m1, m2, found["rf_ohm"]).impedance("x", [1e9, 2e9])
    for k, z in zip((1, 2), nodal):
        assert z.real == pytest.approx(found[f"zr{k}"], rel=0.1)
        assert z.imag == pytest.approx(found[f"zi{k}"], rel=0.1)


def modes_and_bench(folder, name, corner, vctrl_v, bench):
    """The modes' figures and a core bench's, on one sizes file at one corner and VCTRL."""
    sz = sizes.load(ROOT / "sizes" / name)
    c = corners.get(corner, LIMITS)
    figures, follower_pmos = modes.operating_point(c, sz, f"sizes/{name}", folder / "op", vctrl_v=vctrl_v)
    _, found, _ = modes.solve(figures, bool(follower_pmos))
    return found, core.run(c, sz, f"sizes/{name}", vctrl_v, folder / bench, bench=bench)


PAIR_FREQUENCY_MISS = pytest.mark.xfail(
    strict=True, reason="with the pair and the isolbox the prediction runs about 10% over the kick (tests/misses.md)")


@pytest.mark.parametrize("sizes_name", [
    "vco_trial722.toml",
    pytest.param("vco_window_map_refined.toml", marks=PAIR_FREQUENCY_MISS),
    pytest.param("vco.toml", marks=PAIR_FREQUENCY_MISS)])
def test_the_predicted_frequency_against_a_kicked_transient(tmp_path, sizes_name):
    """tt, VCTRL 0.6 V: the growing pair's frequency and rate against the core kicked differentially."""
    found, kicked = modes_and_bench(tmp_path, sizes_name, "tt", 0.6, "core_dmkick")
    assert found["f_predicted_ghz"] == pytest.approx(kicked["f_small_ghz"], rel=0.03)
    assert found["dm_growth_per_ns"] == pytest.approx(kicked["dm_sigma_per_ns"], rel=0.15)


def test_a_tuning_current_sets_vctrl(tmp_path):
    sz = sizes.check(sizes.load(SIZES), "sizes/vco.toml")
    figures, _ = modes.operating_point(corners.get("ss_cold", LIMITS), sz, "sizes/vco.toml", tmp_path, i_tune_ma=0.3)
    assert figures["tune.ids_a"] == pytest.approx(0.3e-3, rel=modes.TUNE_TOLERANCE)


def test_both_or_neither_tuning_fails(tmp_path):
    sz = sizes.load(SIZES)
    corner = corners.get("tt", LIMITS)
    with pytest.raises(modes.ModesError, match="one of"):
        modes.operating_point(corner, sz, "sizes/vco.toml", tmp_path, vctrl_v=0.6, i_tune_ma=0.4)
    with pytest.raises(modes.ModesError, match="one of"):
        modes.operating_point(corner, sz, "sizes/vco.toml", tmp_path)


def test_an_unknown_corner_exits_2(capsys):
    assert modes.main(["--corner", "nosuch", "--vctrl", "0.6", "--limits", str(LIMITS)]) == 2
    assert "nosuch" in capsys.readouterr().err


def test_an_isolbox_puts_m2_bulk_and_its_junction_on_x():
    figures = dict(full_op(), tank_f=150e-15, coupling_f=600e-15, decoupling_f=600e-15)
    plain = modes.half_circuit(figures, "differential")
    figures["isolbox_f"] = 55e-15
    boxed = modes.half_circuit(figures, "differential")
    x, z = boxed.index["x"], boxed.index["z"]
    # M2's source and bulk rows and columns fold onto X, so X to ground gains the junction alone
    assert boxed.c[x, x] - plain.c[x, x] == pytest.approx(55e-15, rel=1e-9, abs=0)
    # and Z to X gains M2's gate-bulk charge, 0 for this device, so a cgb shows there
    figures["m2.cgb_f"] = figures["m2.cbg_f"] = 3e-15
    assert modes.half_circuit(figures, "differential").c[z, x] == pytest.approx(boxed.c[z, x] - 3e-15, rel=1e-9,
                                                                                 abs=0)


def unequal_op():
    """Every device with its own figures and overlaps, the pair's charge matrix not reciprocal."""
    rng = np.random.default_rng(13)
    figures = {"vctrl_v": 0.6, "rf_ohm": 3.1e3, "damping_ohm": 47.0, "gate_ohm": 22e3, "tank_f": 150e-15,
               "coupling_f": 600e-15, "decoupling_f": 900e-15}
    for dev in modes.DEVICES:
        gm, gds, gmb, cgs, cgd, cgb, cdb, csb = rng.uniform(0.5, 2.0, 8) * (2e-3, 5e-5, 3e-4, 20e-15, 5e-15,
                                                                             3e-15, 8e-15, 6e-15)
        d = device(gm=gm, gds=gds, gmb=gmb, cgs=cgs, cgd=cgd, cgb=cgb, cdb=cdb, csb=csb)
        d.update(zip(("cgsol_f", "cgdol_f", "cjd_f", "cjs_f"), rng.uniform(0.5, 2.0, 4) * 1e-15))
        figures.update({f"{dev}.{q}": v for q, v in d.items()})
    # with the pair's sources and bulks grounded, the Xs see only the sum of its cdg and cgd
    figures["pair.cdg_f"] *= 1.7
    figures["pair.csg_f"] *= 0.6
    figures["pair.cds_f"] = 2e-15
    return figures


def two_sided(figures):
    """Both sides of the core and their buffers, the mirror diodes, the midpoint and the pair in one network."""
    dev = modes.devices(figures)
    net = modes.Network([f"{n}{side}" for side in "pn" for n in "xyzgo"] + ["mid", "load_gate", "tail_gate"])

    # shared mirror diodes and midpoint
    net.mos("load_gate", "load_gate", "0", "0", dev["load_mirror"])
    net.capacitance("load_gate", "0", figures["decoupling_f"])
    net.mos("tail_gate", "tail_gate", "0", "0", dev["tail_mirror"])
    net.conductance("mid", "0", 1 / figures["damping_ohm"])

    for side in "pn":
        x, y, z, g, o = (f"{n}{side}" for n in "xyzgo")
        net.mos(y, x, "0", "0", dev["m1"])
        net.mos("0", z, x, "0", dev["m2"])
        net.conductance(y, z, 1 / figures["rf_ohm"])
        net.mos(x, "0", "0", "0", dev["tune"])
        net.mos(y, "load_gate", "0", "0", dev["load"])

        # buffer
        net.capacitance(x, g, figures["coupling_f"])
        net.conductance(g, "0", 1 / figures["gate_ohm"])
        net.mos("0", g, o, o, dev["follower"])
        net.mos(o, "tail_gate", "0", "0", dev["tail"])
        net.capacitance(o, "0", modes.C_LOAD_F)

        net.capacitance(x, "mid", figures["tank_f"])

    # cross-coupled pair
    net.mos("xp", "xn", "0", "0", dev["pair"])
    net.mos("xn", "xp", "0", "0", dev["pair"])
    return net


def test_the_half_circuits_with_a_pair_against_both_sides():
    """The two-sided network's roots are those of the differential and the common half circuit together."""
    figures = unequal_op()
    halves = np.concatenate([modes.half_circuit(figures, mode).roots() for mode in modes.MODES])
    full = two_sided(figures).roots()
    assert len(full) == len(halves) == 13
    for ours, theirs in ((halves, full), (full, halves)):
        for r in ours:
            assert np.min(np.abs(theirs - r)) <= 1e-6 * abs(r)


def without_pair(figures):
    return {k: v for k, v in figures.items() if not k.startswith("pair.")}


@pytest.mark.parametrize("mode, sign", [("differential", -1), ("common", 1)])
def test_the_pair_on_x(mode, sign):
    """Two gate-drain capacitances between the Xs, each Miller-doubled in differential mode, none in common."""
    figures = dict(full_op(), tank_f=150e-15, coupling_f=600e-15, decoupling_f=600e-15)
    figures.update({f"pair.{q}": v for q, v in device(gm=2e-3, gds=1e-4, cgd=5e-15).items()})
    plain = modes.half_circuit(without_pair(figures), mode)
    paired = modes.half_circuit(figures, mode)
    assert paired.nodes == plain.nodes
    x = paired.index["x"]
    g_step, c_step = paired.g - plain.g, paired.c - plain.c
    assert g_step[x, x] == pytest.approx(1e-4 + sign * 2e-3, rel=1e-9)
    assert c_step[x, x] == pytest.approx(2 * (1 - sign) * 5e-15, rel=1e-9, abs=1e-27)
    g_step[x, x] = c_step[x, x] = 0.0
    assert not g_step.any() and not c_step.any()


def test_fold_moves_the_image_into_the_kept_column():
    net = modes.Network(("a", "b", "c"))
    net.g = np.arange(9.0).reshape(3, 3)
    net.c = 10 * np.arange(9.0).reshape(3, 3)
    net.fold("c", "b", -1.0)
    assert net.nodes == ["a", "c"]
    assert net.index == {"a": 0, "c": 1}
    assert net.g.tolist() == [[0, 1], [6, 1]]
    assert net.c.tolist() == [[0, 10], [60, 10]]

    net = modes.Network(("a", "b"))
    net.g = np.array([[1.0, 2.0], [3.0, 4.0]])
    net.fold("a", "b", 1.0)
    assert net.g.tolist() == [[3.0]]


def test_without_the_pair_there_is_no_pair_and_no_image():
    figures = without_pair(full_op())
    assert "pair" not in modes.devices(figures)
    for mode in modes.MODES:
        assert "x_image" not in modes.half_circuit(figures, mode).nodes


def tank(node_y=True):
    """1 nH and 10 pF on x with -0.1 mS, and y at a quarter of x through 3 and 1 kOhm."""
    net = modes.Network(("x", "y", "w") if node_y else ("x",))
    net.inductor("x", "0", 1e-9)
    net.capacitance("x", "0", 10e-12)
    net.conductance("x", "0", -1e-4)
    if node_y:
        net.conductance("x", "y", 1 / 3e3)
        net.conductance("y", "0", 1 / 1e3)
        # w is a lone RC, a mode of its own that X does not see
        net.conductance("w", "0", 1e-3)
        net.capacitance("w", "0", 1e-12)
    return net


def test_amplitudes_of_a_tank_with_a_divider():
    net = tank()
    root = max(net.roots(), key=lambda r: r.imag)
    assert root.imag == pytest.approx(1 / math.sqrt(1e-9 * 10e-12), rel=1e-3)
    ratios = modes.amplitudes(net, root)
    assert ratios["x"] == pytest.approx(1.0, rel=1e-12)
    assert ratios["y"] == pytest.approx(0.25, rel=1e-9)
    assert ratios["w"] == pytest.approx(0.0, abs=1e-12)


def test_a_mode_that_does_not_show_at_x_fails():
    with pytest.raises(modes.ModesError, match="does not show at X"):
        modes.amplitudes(tank(), -1e9)


@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ff_cold", marks=pytest.mark.xfail(
        strict=True, reason="the modes' decay is the sum of the modes' magnitudes at X, a bound that reads 45.2 ns "
                            "where the tied transient falls tenfold in 33.7 ns (tests/misses.md)")),
])
def test_the_common_mode_decay_against_a_transient_with_x_tied(tmp_path, corner):
    """The hand-moved design with its pair at VCTRL 0.6 V and the sizes file's load current, within 10%."""
    found, tied = modes_and_bench(tmp_path, "vco_hand.toml", corner, 0.6, "core_cmtied")
    assert found["cm_decay_ns"] == pytest.approx(tied["t_decay_ns"], rel=0.1)


def test_the_amplitudes_at_y_and_the_output_against_a_small_kick(tmp_path):
    """The hand-moved design at tt, VCTRL 0.35 V and the sizes file's load current, where the small kick stays
    small-signal: the modes' ratios of Y's and the output's amplitudes to X's within 10% of the transient's."""
    found, kicked = modes_and_bench(tmp_path, "vco_hand.toml", "tt", 0.35, "core_dmkick_small")
    assert found["dm_y_over_x"] == pytest.approx(kicked["y_over_x"], rel=0.1)
    assert found["dm_out_over_x"] == pytest.approx(kicked["out_over_x"], rel=0.1)
    assert found["f_predicted_ghz"] == pytest.approx(kicked["f_small_ghz"], rel=0.02)
