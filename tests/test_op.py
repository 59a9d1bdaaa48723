"""Tests of the operating point: parsing, the mapping onto the model, and one ngspice AC point."""
from pathlib import Path

import numpy as np
import pytest

from hopline import model, op, sizes as sizes_mod, spice

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "op_tt.out"


def test_a_recorded_operating_point_maps_onto_the_model():
    figures = op.parse(CASE.read_text())
    p = op.to_params(figures)
    assert p.gm1 == figures["xm1.gm_s"] and p.gm2 == figures["xm2.gm_s"]
    assert p.gout1 == figures["xm1.gds_s"]
    assert p.gout2 == pytest.approx(figures["xm2.gds_s"] + figures["xm2.gmb_s"])
    t = op.device_terms(figures)
    f = figures
    # capacitances are fF, far under pytest.approx's default absolute tolerance, hence abs=0
    assert t["m1"]["cin"] == pytest.approx(f["xm1.cgs_f"] + f["xm1.cgsol_f"] + f["xm1.cgb_f"], rel=1e-12, abs=0)
    assert t["m2"]["cgd"] == pytest.approx(f["xm2.cgd_f"] + f["xm2.cgdol_f"] + f["xm2.cgb_f"], rel=1e-12, abs=0)
    assert t["m2"]["cout"] == pytest.approx(f["xm2.csb_f"] + f["xm2.cjs_f"], rel=1e-12, abs=0)
    assert (p.cin1, p.cout1, p.cgd1) == (t["m1"]["cin"], t["m1"]["cout"], t["m1"]["cgd"])
    assert (p.cin2, p.cout2, p.cgd2) == (t["m2"]["cin"], t["m2"]["cout"], t["m2"]["cgd"])
    assert p.rf == figures["rf_ohm"]


def test_m2_in_an_isolbox_has_its_bulk_on_x():
    figures = op.parse(CASE.read_text())
    bulk_at_vss = op.device_terms(figures)["m2"]
    figures["isolbox_f"] = 60e-15
    t = op.device_terms(figures)["m2"]
    f = figures
    assert t["gout"] == f["xm2.gds_s"] and bulk_at_vss["gout"] == pytest.approx(f["xm2.gds_s"] + f["xm2.gmb_s"])
    assert t["cin"] == pytest.approx(f["xm2.cgs_f"] + f["xm2.cgsol_f"] + f["xm2.cgb_f"], rel=1e-12, abs=0)
    assert t["cgd"] == pytest.approx(f["xm2.cgd_f"] + f["xm2.cgdol_f"], rel=1e-12, abs=0)
    assert t["cout"] == pytest.approx(f["xm2.cdb_f"] + f["xm2.cjd_f"] + 60e-15, rel=1e-12, abs=0)
    assert op.device_terms(figures)["m1"] == op.device_terms(op.parse(CASE.read_text()))["m1"]


def test_the_isolbox_figures_go_in_only_where_the_sizes_hold_an_isolbox():
    text = (ROOT / op.DECK).read_text()
    plain = sizes_mod.load(ROOT / "sizes" / "vco_trial722.toml")
    boxed = sizes_mod.load(ROOT / "sizes" / "vco_window_map_refined.toml")
    assert "isolbox_f" not in op.deck_text(plain, text) and "isolbox_f" not in op.names(plain)
    assert "@d.xdut.xiso.xdpwdnw.dinner[cd]" in op.deck_text(boxed, text) and "isolbox_f" in op.names(boxed)
    with pytest.raises(op.OpError, match="isolbox figures"):
        op.deck_text(boxed, text.replace("* isolbox figures", ""))


def test_an_op_run_in_an_isolbox_reads_its_junction(tmp_path):
    figures = op.run("tt", tmp_path / "op", ROOT / "sizes" / "vco_window_map_refined.toml",
                     ROOT / "signoff" / "vco.limits.toml")
    # 126 um2 of p-well, which read 68.7 fF when this test was written
    assert 20e-15 < figures["isolbox_f"] < 200e-15


def test_the_run_simulates_the_cell_of_the_sizes_file_given(tmp_path):
    case = ROOT / "tests" / "cases" / "sizes_unequal.toml"
    files = op.run_files("tt", case, ROOT / "signoff" / "vco.limits.toml")
    assert "w=30u l=0.15u ng=6" in files["gyrator.spice"]
    assert ".param rf_w=0.7u rf_l=11.5u" in files["header.sp"]


def test_missing_figure_fails_clearly():
    text = "\n".join(l for l in CASE.read_text().splitlines() if not l.startswith("xm2.gm_s"))
    with pytest.raises(op.OpError, match="no value for xm2.gm_s"):
        op.parse(text)


def test_garbled_figure_fails_clearly():
    text = CASE.read_text().replace("xm1.gds_s = ", "xm1.gds_s = nan?")
    with pytest.raises(op.OpError, match="xm1.gds_s is not a number"):
        op.parse(text)


def test_empty_output_fails_clearly():
    with pytest.raises(op.OpError, match="no value for"):
        op.parse("")


def test_a_capacitance_at_zero_fails_clearly():
    figures = op.parse(CASE.read_text())
    figures["xm1.cjd_f"] = -figures["xm1.cdb_f"]
    with pytest.raises(op.OpError, match="m1 cout"):
        op.to_params(figures)


def test_an_op_run_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    head = (ROOT / op.DECK).read_text().split(".control")[0]
    deck.write_text(head + ".control\nop\n* isolbox figures\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="no value for"):
        op.run("tt", tmp_path / "run", ROOT / "sizes" / "vco.toml", ROOT / "signoff" / "vco.limits.toml", deck=deck)


AC_DECK = """* gyrator_ac: Zin of the gyrator by ngspice AC, a 1 A AC current into X
.include header.sp
vddc vddc 0 {vdd}
xdut x y vddc 0 gyrator
iload vddc y {i_m1}
itune x 0 {i_m2}
iac 0 x dc 0 ac 1
.control
set num_threads=1
ac lin 11 1e9 2e9
let zx = v(x)
let zr1 = real(zx[0])
let zi1 = imag(zx[0])
let zr2 = real(zx[10])
let zi2 = imag(zx[10])
echo "zr1_ohm = $&zr1"
echo "zi1_ohm = $&zi1"
echo "zr2_ohm = $&zr2"
echo "zi2_ohm = $&zi2"
.endc
.end
"""


VCO_MODEL_MISS = pytest.mark.xfail(
    strict=True,
    reason="Fig. 2 has no transcapacitance: M1's cdg of 93 fF against its cgd of 0.2 fF leaves Re > 0 at 1 GHz "
           "where the AC gives -5.8 Ohm",
)
ISOLBOX_MODEL_MISS = pytest.mark.xfail(
    strict=True,
    reason="Fig. 2 has no transcapacitance: M1's cdg of 64 fF leaves Re > 0 at 1 GHz where the AC gives -3.3 Ohm",
)


@pytest.mark.parametrize(
    "sizes_name",
    ["gyrator_first.toml", pytest.param("vco_trial722.toml", marks=VCO_MODEL_MISS),
     pytest.param("vco_window_map_refined.toml", marks=ISOLBOX_MODEL_MISS)],
)
def test_model_against_ngspice_ac_at_two_points(tmp_path, sizes_name):
    """The model from the OP against ngspice's own AC of the gyrator at tt, 1 and 2 GHz."""
    sizes, limits = ROOT / "sizes" / sizes_name, ROOT / "signoff" / "vco.limits.toml"
    figures = op.run("tt", tmp_path / "op", sizes, limits, deck=ROOT / op.DECK)
    p = op.to_params(figures)
    files = op.run_files("tt", sizes, limits)
    ac = spice.run(AC_DECK, tmp_path / "ac", ["zr1_ohm", "zi1_ohm", "zr2_ohm", "zi2_ohm"], files)
    re, im = model.re_im(p, np.array([1e9, 2e9]))
    # signs agree at both points (Re < 0 and Im > 0 at 1 GHz for these sizes), magnitudes within 25%
    for k, i in ((1, 0), (2, 1)):
        assert np.sign(re[i]) == np.sign(ac[f"zr{k}_ohm"])
        assert np.sign(im[i]) == np.sign(ac[f"zi{k}_ohm"])
        assert re[i] == pytest.approx(ac[f"zr{k}_ohm"], rel=0.25)
        assert im[i] == pytest.approx(ac[f"zi{k}_ohm"], rel=0.25)
