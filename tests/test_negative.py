import io
import math
from pathlib import Path

import numpy as np
import pytest

from hopline import corners, modes, negative, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "vco_hand_cm.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CONFIG = ROOT / "signoff" / "vco.toml"
BAND_HZ = negative.band_hz(1.5, 1.9)


def device(gm, gds, gmb, cgs, cgd, cgb, cdb, csb, overlap, junction):
    """A device whose charge matrix is reciprocal, so that it is plain capacitors between its terminals."""
    c = {"cgs": cgs, "csg": cgs, "cgd": cgd, "cdg": cgd, "cgb": cgb, "cbg": cgb, "cdb": cdb, "cbd": cdb,
         "csb": csb, "cbs": csb, "cds": 0.0, "csd": 0.0}
    c["cgg"], c["cdd"] = cgs + cgd + cgb, cgd + cdb
    c["css"], c["cbb"] = cgs + csb, cgb + cdb + csb
    out = {f"{k}_f": v for k, v in c.items()}
    out.update({"ids_a": 2e-4, "vds_v": 0.6, "vdss_v": 0.15, "gm_s": gm, "gds_s": gds, "gmb_s": gmb,
                "cgsol_f": overlap, "cgdol_f": overlap, "cjd_f": junction, "cjs_f": junction})
    return out


# figures near the hand-moved design's at tt, in S and F
DEVICES = {
    "m1": device(2.8e-3, 8e-5, 3.5e-4, 160e-15, 0.2e-15, 30e-15, 8e-15, 13e-15, 28e-15, 12e-15),
    "m2": device(7e-3, 3.2e-4, 8e-4, 20e-15, 0.05e-15, 5e-15, 1e-15, 2e-15, 30e-15, 12e-15),
    "pair": device(1.2e-3, 5.6e-5, 1.5e-4, 78e-15, 0.2e-15, 12e-15, 4e-15, 6e-15, 14e-15, 6e-15),
    "tune": device(6e-3, 2e-4, 1e-3, 30e-15, 0.1e-15, 5e-15, 5e-15, 5e-15, 10e-15, 10e-15),
    "load": device(3e-3, 6e-5, 3e-4, 80e-15, 0.2e-15, 20e-15, 10e-15, 10e-15, 15e-15, 15e-15),
    "load_mirror": device(0.2e-3, 5e-6, 2e-5, 5e-15, 0.1e-15, 1e-15, 1e-15, 1e-15, 1e-15, 1e-15),
    "follower": device(15e-3, 5e-4, 2e-3, 40e-15, 0.2e-15, 8e-15, 8e-15, 8e-15, 20e-15, 20e-15),
    "tail": device(10e-3, 1e-4, 1e-3, 200e-15, 0.2e-15, 40e-15, 40e-15, 40e-15, 50e-15, 50e-15),
    "tail_mirror": device(0.3e-3, 5e-6, 3e-5, 5e-15, 0.1e-15, 1e-15, 1e-15, 1e-15, 1e-15, 1e-15),
}


def synthetic_op(isolbox_f=57e-15, pair=True):
    op = {"vctrl_v": 0.5, "rf_ohm": 3000.0, "damping_ohm": 50.0, "gate_ohm": 20e3, "tank_f": 60e-15,
          "coupling_f": 700e-15, "decoupling_f": 1.2e-12}
    if isolbox_f is not None:
        op["isolbox_f"] = isolbox_f
    for dev, figures in DEVICES.items():
        if dev != "pair" or pair:
            op.update({f"{dev}.{q}": v for q, v in figures.items()})
    return op


def hand_zin_ohm(op, f_hz, isolbox, loaded=False):
    """Zin at X of the gyrator, X, Y and Z solved by substitution with X at 1 V.

    M1 has its gate on X and drain on Y, M2 its gate on Z and source on X, its drain at AC ground and its bulk
    at ground or, in the isolbox, on X. Loaded, the load's drain is on Y and its other terminals at AC ground,
    so that it is its gds and its drain's capacitance on Y.
    """
    m1 = {q: op[f"m1.{q}"] for q in ("gm_s", "gds_s", "cgs_f", "cgd_f", "cgb_f", "cdb_f", "cgsol_f", "cgdol_f",
                                     "cjd_f")}
    m2 = {q: op[f"m2.{q}"] for q in ("gm_s", "gds_s", "gmb_s", "cgs_f", "cgd_f", "cgb_f", "cdb_f", "csb_f",
                                     "cgsol_f", "cgdol_f", "cjd_f", "cjs_f")}
    g_rf = 1 / op["rf_ohm"]
    g_y = m1["gds_s"] + (op["load.gds_s"] if loaded else 0.0)

    # capacitors: X to ground, X to Y, Y to ground, Z to X, Z to ground
    c_x = m1["cgs_f"] + m1["cgb_f"] + m1["cgsol_f"]
    c_xy = m1["cgd_f"] + m1["cgdol_f"]
    c_y = m1["cdb_f"] + m1["cjd_f"]
    if loaded:
        c_y += op["load.cdd_f"] + op["load.cgdol_f"] + op["load.cjd_f"]
    c_zx = m2["cgs_f"] + m2["cgsol_f"]
    c_z = m2["cgd_f"] + m2["cgdol_f"]
    if isolbox:
        c_x += m2["cdb_f"] + m2["cjd_f"] + op["isolbox_f"]
        c_zx += m2["cgb_f"]
        gmb = 0.0
    else:
        c_x += m2["csb_f"] + m2["cjs_f"]
        c_z += m2["cgb_f"]
        gmb = m2["gmb_s"]

    out = []
    for f in f_hz:
        s = 2j * math.pi * f
        # Z: (vz - vy) g_rf + s c_z vz + s c_zx (vz - 1) = 0
        d = g_rf + s * (c_z + c_zx)
        # Y: gm1 + gds1 vy + s c_y vy + s c_xy (vy - 1) + (vy - vz) g_rf = 0, vz = (vy g_rf + s c_zx) / d
        a = g_y + s * (c_y + c_xy) + g_rf - g_rf * g_rf / d
        vy = (s * c_xy - m1["gm_s"] + g_rf * s * c_zx / d) / a
        vz = (vy * g_rf + s * c_zx) / d
        # X: the current in, M2 pulling gm2 (vz - 1) - gds2 - gmb2 from its drain at ground into X
        current = s * c_x + s * c_xy * (1 - vy) + s * c_zx * (1 - vz) - (m2["gm_s"] * (vz - 1) - m2["gds_s"] - gmb)
        out.append(1 / current)
    return np.array(out)


@pytest.mark.parametrize("loaded", [False, True])
@pytest.mark.parametrize("isolbox_f", [None, 57e-15])
def test_the_gyrator_against_a_hand_solve(isolbox_f, loaded):
    op = synthetic_op(isolbox_f)
    f_hz = np.array([1.5e9, 1.9e9, 2.4e9])
    nodal = negative.gyrator_zin_ohm(op, f_hz, loaded=loaded)
    assert nodal == pytest.approx(hand_zin_ohm(op, f_hz, isolbox_f is not None, loaded), rel=1e-9)


def test_the_load_raises_the_cut():
    """The load's gds and its drain's capacitance on Y each raise the cut on their own."""
    op = synthetic_op()
    alone = negative.rf_cut_ohm(op, BAND_HZ)
    assert negative.rf_cut_ohm(op, BAND_HZ, loaded=True) > 1.1 * alone

    conductance_only = dict(op, **{f"load.{q}": 0.0 for q in modes.CHARGES + ("cgdol_f", "cjd_f")})
    capacitance_only = dict(op, **{"load.gds_s": 1e-15})
    for part in (conductance_only, capacitance_only):
        assert negative.rf_cut_ohm(part, BAND_HZ, loaded=True) > alone


def test_the_loaded_search_brackets_its_cut():
    op = synthetic_op()
    rf_ohm = negative.rf_cut_ohm(op, BAND_HZ, loaded=True)
    assert negative.least_re_ohm(op, BAND_HZ, rf_ohm * 0.999, loaded=True) > 0
    assert negative.least_re_ohm(op, BAND_HZ, rf_ohm * 1.001, loaded=True) < 0

    # the design's Rf just past the cut finds it, just inside has none to find
    past = dict(op, rf_ohm=rf_ohm * 1.001)
    assert negative.rf_cut_ohm(past, BAND_HZ, loaded=True) == pytest.approx(rf_ohm, rel=1e-6)
    inside = dict(op, rf_ohm=rf_ohm * 0.999)
    with pytest.raises(negative.NegativeError, match="not below zero"):
        negative.rf_cut_ohm(inside, BAND_HZ, loaded=True)


def test_the_cut_rf_puts_the_least_re_zin_at_zero():
    op = synthetic_op()
    rf_ohm = negative.rf_cut_ohm(op, BAND_HZ)
    assert 10.0 < rf_ohm < op["rf_ohm"]
    assert negative.least_re_ohm(op, BAND_HZ, rf_ohm) == pytest.approx(0.0, abs=1e-4)
    assert negative.least_re_ohm(op, BAND_HZ, rf_ohm * 0.999) > 0
    assert negative.least_re_ohm(op, BAND_HZ, rf_ohm * 1.001) < 0


def test_the_isolbox_changes_the_cut():
    """M2's bulk on X takes its gmb out and moves its bulk charges, which moves the cut. The junction on X is a
    shunt capacitance, which moves Zin but leaves the sign of Re(Zin), and so the cut, as it is."""
    grounded = negative.rf_cut_ohm(synthetic_op(None), BAND_HZ)
    bulk_on_x = negative.rf_cut_ohm(synthetic_op(1e-21), BAND_HZ)
    boxed = negative.rf_cut_ohm(synthetic_op(57e-15), BAND_HZ)
    assert abs(bulk_on_x / grounded - 1) > 0.05
    assert boxed == pytest.approx(bulk_on_x, rel=1e-6)
    zin = (negative.gyrator_zin_ohm(synthetic_op(q), [1.9e9])[0] for q in (1e-21, 57e-15))
    assert abs(next(zin) / next(zin) - 1) > 0.05


@pytest.mark.parametrize("least, message", [
    (lambda rf: 100.0 - rf, None),
    (lambda rf: 1.0, "not below zero"),
    (lambda rf: -1.0, "not above zero"),
    (lambda rf: 100.0 - rf + 500.0 * math.exp(-((math.log(rf) - math.log(30.0)) ** 2) * 4), "fall steadily"),
])
def test_the_search_on_rf(monkeypatch, least, message):
    monkeypatch.setattr(negative, "least_re_ohm", lambda op, f_hz, rf_ohm=None, loaded=False: least(rf_ohm))
    op = synthetic_op()
    if message is None:
        assert negative.rf_cut_ohm(op, BAND_HZ) == pytest.approx(100.0, rel=1e-6)
    else:
        with pytest.raises(negative.NegativeError, match=message):
            negative.rf_cut_ohm(op, BAND_HZ)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_cut_length_in_either_order(order):
    rows = [("tt", {"point": "low end", "rf_cut_l_um": 1.38}), ("tt", {"point": "high end", "rf_cut_l_um": 0.39}),
            ("ff_hot", {"point": "low end", "rf_cut_l_um": 1.03}),
            ("ff_hot", {"point": "high end", "rf_cut_l_um": 0.41})][::order]
    assert negative.least(rows) == (0.39, "tt", "high end")


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_loaded_cut_length_in_either_order(order):
    """The loaded column ranks its points otherwise than the alone column, so that the pick shows which it read."""
    rows = [("tt", {"point": "low end", "rf_cut_l_um": 1.38, "rf_cut_loaded_l_um": 2.51}),
            ("tt", {"point": "high end", "rf_cut_l_um": 0.39, "rf_cut_loaded_l_um": 1.76}),
            ("ss_cold_bcs", {"point": "high end", "rf_cut_l_um": 0.70, "rf_cut_loaded_l_um": 1.48}),
            ("ff_hot", {"point": "high end", "rf_cut_l_um": -0.05, "rf_cut_loaded_l_um": 1.62})][::order]
    assert negative.least(rows, "rf_cut_loaded") == (1.48, "ss_cold_bcs", "high end")
    assert negative.least(rows) == (-0.05, "ff_hot", "high end")


def test_a_missing_load_fails():
    op = synthetic_op()
    del op["load.gds_s"]
    with pytest.raises(modes.ModesError, match="no load.gds_s"):
        negative.rf_cut_ohm(op, BAND_HZ, loaded=True)


def synthetic_results(alone_ohm, loaded_ohm):
    """One corner of two points with the given cut Rf, on a line of 70 Ohm at the end and 250 Ohm per um."""
    rows = []
    for point, alone, loaded in zip(negative.ENDS, alone_ohm, loaded_ohm):
        rows.append({"point": point, "rf_ohm": 1650.0, "rf_cut_ohm": alone, "rf_cut_l_um": (alone - 70.0) / 250.0,
                     "rf_cut_loaded_ohm": loaded, "rf_cut_loaded_l_um": (loaded - 70.0) / 250.0})
    share = {"f0_ghz": 1.8, "gyrator_ms": -3.0, "pair_ms": -1.0, "total_ms": -4.0, "gyrator_share": 0.75,
             "pair_share": 0.25, "pair": True}
    return {"tt": {"rows": rows, "end_ohm": 70.0, "ohm_per_um": 250.0, "shares": dict.fromkeys(negative.ENDS, share)}}


@pytest.mark.parametrize("alone_ohm, loaded_ohm, drawable", [
    ((420.0, 170.0), (700.0, 520.0), True),
    ((420.0, 60.0), (700.0, 520.0), False),
    ((420.0, 170.0), (700.0, 60.0), False),
])
def test_the_report_fails_on_either_cut_under_the_end_resistance(alone_ohm, loaded_ohm, drawable):
    results = synthetic_results(alone_ohm, loaded_ohm)
    reference = {"alone": {"tt": 170.0, "ss_cold_bcs": 160.0}, "loaded": {"tt": 520.0, "ss_cold_bcs": 450.0}}
    out = io.StringIO()
    assert negative.report(results, reference, out) is drawable
    lines = out.getvalue().splitlines()
    assert lines[-1] == (f"rf_cut_loaded_least_l_um = {negative._length((loaded_ohm[1] - 70.0) / 250.0)} "
                         f"(tt, high end), {loaded_ohm[1]:.1f} Ohm")
    assert lines[-2].startswith("rf_cut_least_l_um = ")
    assert lines[-4].split() == ["loaded", negative._length((loaded_ohm[1] - 70.0) / 250.0), "520.0", "450.0"]


def test_a_cut_under_the_end_resistance_ranks_least():
    rows = [("tt", {"point": "high end", "rf_cut_l_um": 0.39}), ("ff_hot", {"point": "high end", "rf_cut_l_um": -0.05})]
    assert negative.least(rows)[1:] == ("ff_hot", "high end")


@pytest.mark.parametrize("key, value, message", [
    ("m2.gm_s", None, "no m2.gm_s"),
    ("rf_ohm", None, "no rf_ohm"),
    ("m1.cgs_f", math.nan, "not finite"),
    ("m1.gds_s", 0.0, "not both above zero"),
    ("isolbox_f", -1e-15, "isolbox_f"),
    ("isolbox_f", math.nan, "isolbox_f"),
])
def test_an_operating_point_that_is_missing_or_garbled_fails(key, value, message):
    op = synthetic_op()
    if value is None:
        del op[key]
    else:
        op[key] = value
    with pytest.raises(modes.ModesError, match=message):
        negative.rf_cut_ohm(op, BAND_HZ)


def test_the_pair_in_differential_mode_is_its_gds_less_its_gm():
    op = synthetic_op()
    # a charge matrix that is not reciprocal moves no real part
    op["pair.cdg_f"] *= 1.7
    op["pair.csg_f"] *= 0.6
    expected = op["pair.gds_s"] - op["pair.gm_s"]
    for f_hz in (1.5e9, 2.4e9):
        assert negative.pair_conductance_s(op, f_hz) == pytest.approx(expected, rel=1e-9)


def test_the_shares_at_f0():
    op = synthetic_op()
    found = negative.shares(op, True)
    assert found["pair_ms"] == pytest.approx((op["pair.gds_s"] - op["pair.gm_s"]) * 1e3, rel=1e-9)
    expected = (1 / negative.gyrator_zin_ohm(op, found["f0_ghz"] * 1e9)[0]).real * 1e3
    assert found["gyrator_ms"] == pytest.approx(expected, rel=1e-12)
    assert found["gyrator_share"] + found["pair_share"] == pytest.approx(1.0, rel=1e-12)

    alone = negative.shares(synthetic_op(pair=False), True)
    assert alone["pair_ms"] == 0.0
    assert alone["gyrator_share"] == 1.0


def test_the_rppd_line_against_ngspice(tmp_path):
    """Through the design length and a tenth of it, read back at 0.6 um, 2 um and three times the design length."""
    sz = sizes.load(SIZES)
    rf = sz["gyrator"]["rf"]
    corner = corners.get("tt", LIMITS)
    (design_ohm,) = negative.rppd_ohm(corner, rf, (rf["l_um"],), tmp_path / "design")
    end_ohm, ohm_per_um = negative.rppd_line(corner, rf, design_ohm, tmp_path / "line")
    assert end_ohm > 10.0
    lengths_um = (0.6, 2.0, 3 * rf["l_um"])
    for l_um, ohm in zip(lengths_um, negative.rppd_ohm(corner, rf, lengths_um, tmp_path / "read")):
        assert end_ohm + ohm_per_um * l_um == pytest.approx(ohm, rel=1e-3)
    with pytest.raises(negative.NegativeError, match="probe reads"):
        negative.rppd_line(corner, rf, design_ohm * 1.01, tmp_path / "line")


def test_one_corner_end_to_end(tmp_path, capsys):
    code = negative.main(["--sizes", str(SIZES), "--limits", str(LIMITS), "--config", str(CONFIG),
                          "--corners", "tt", "--workers", "1", "--run-dir", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    lines = [line for line in out.splitlines() if line.startswith("tt ")]
    assert len(lines) == 13 + 1 + 2
    assert "rf_cut_least_l_um = " in out
    assert out.splitlines()[-1].startswith("rf_cut_loaded_least_l_um = ")
    loaded = [line.split() for line in out.splitlines() if line.startswith("loaded ")]
    assert len(loaded) == 1 and all(float(x) > 0 for x in loaded[0][1:])
    for line in lines[:13]:
        figures = line.split()
        assert float(figures[-2]) > float(figures[-4])


@pytest.mark.parametrize("args", [["--sizes", "nosuch.toml"], ["--corners", "nosuch"], ["--config", "nosuch.toml"]])
def test_input_that_cannot_be_read_exits_2(args, tmp_path, capsys):
    base = ["--sizes", str(SIZES), "--limits", str(LIMITS), "--config", str(CONFIG), "--run-dir", str(tmp_path)]
    assert negative.main(base + args) == 2
    assert "nosuch" in capsys.readouterr().err
