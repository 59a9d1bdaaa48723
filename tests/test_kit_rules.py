import json
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from hopline import kit_rules

ROOT = Path(__file__).resolve().parent.parent
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
KIT_DECK = KIT_KLAYOUT / "tech" / "drc" / "ihp-sg13g2.drc"
KIT_RULE_VALUES = KIT_KLAYOUT / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
KIT_DEFAULT_VALUES = KIT_KLAYOUT / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


class Drawing:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1_um, y1_um, x2_um, y2_um):
        self.top.shapes(self.layout.layer(*kit_rules.LAYER[layer])).insert(db.DBox(x1_um, y1_um, x2_um, y2_um))

    def tie(self, x_um, y_um, contact=True):
        """A 1 um square substrate tie with its lower left corner at x_um, y_um."""
        self.box("Activ", x_um, y_um, x_um + 1, y_um + 1)
        self.box("pSD", x_um - 0.2, y_um - 0.2, x_um + 1.2, y_um + 1.2)
        if contact:
            self.box("Cont", x_um + 0.42, y_um + 0.42, x_um + 0.58, y_um + 0.58)

    def beside(self, layer, width_um, space_um, run_um, neighbour_um, x_um=0.0, y_um=0.0):
        """A line width_um wide, 2 um longer than run_um, and a neighbour neighbour_um wide above it at space_um."""
        self.box(layer, x_um, y_um, x_um + run_um + 2, y_um + width_um)
        start = x_um + 1
        above = y_um + width_um + space_um
        self.box(layer, start, above, start + run_um, above + neighbour_um)

    def found(self):
        return kit_rules.check(self.top)

    def write(self, path):
        self.layout.write(str(path))
        return path


def rules_of(found):
    return [violation.rule for violation in found]


def figure(violation):
    """The first number in um of a violation's text: the space, or the N+'s distance from its tie."""
    return float(re.search(r"(\d+\.\d+) um", violation.what)[1])


# LU.b

@pytest.mark.parametrize("far_um, rules", [(19.99, []), (20.0, []), (20.01, ["LU.b"])])
def test_lu_b_at_its_limit(far_um, rules):
    drawing = Drawing()
    drawing.tie(-1, 0)
    drawing.box("Activ", far_um - 1, 0, far_um, 1)
    found = drawing.found()
    assert rules_of(found) == rules
    if rules:
        assert figure(found[0]) == pytest.approx(far_um, abs=0.001)
        assert found[0].x_um == pytest.approx(far_um)


def test_lu_b_takes_every_part_of_the_area():
    drawing = Drawing()
    drawing.tie(-1, 0)
    drawing.box("Activ", 5, 0, 25, 1)
    found = drawing.found()
    assert rules_of(found) == ["LU.b"]
    assert figure(found[0]) == pytest.approx(25.0, abs=0.001)


@pytest.mark.parametrize("near_on_left", [True, False])
@pytest.mark.parametrize("near_um, far_um, rules", [(19.99, 25.0, []), (20.01, 30.0, ["LU.b"])])
def test_lu_b_takes_the_nearest_tie(near_on_left, near_um, far_um, rules):
    # N+ from 0 to 1 um between two ties, each at its distance from the N+'s far corner; the near one is drawn
    # first when it stands on the left
    drawing = Drawing()
    left_um, right_um = (near_um, far_um) if near_on_left else (far_um, near_um)
    ties = [-left_um, right_um]
    for x_um in ties if near_on_left else ties[::-1]:
        drawing.tie(x_um, 0)
    drawing.box("Activ", 0, 0, 1, 1)
    found = drawing.found()
    assert rules_of(found) == rules
    if rules:
        assert figure(found[0]) == pytest.approx(near_um, abs=0.001)
        assert found[0].x_um == pytest.approx(1.0 if near_on_left else 0.0)


def test_lu_b_needs_a_contact_in_the_tie():
    drawing = Drawing()
    drawing.tie(-6, 0, contact=False)
    drawing.box("Activ", 0, 0, 1, 1)
    found = drawing.found()
    assert rules_of(found) == ["LU.b"]
    assert "no contacted substrate tie" in found[0].what


@pytest.mark.parametrize("layer", ["NWell", "pSD", "nSD.block", "PWell.block"])
def test_lu_b_leaves_out_activ_that_is_no_n_plus_in_pwell(layer):
    drawing = Drawing()
    drawing.tie(-1, 0)
    drawing.box("Activ", 49, 0, 50, 1)
    drawing.box(layer, 48, -1, 51, 2)
    assert drawing.found() == []


@pytest.mark.parametrize("far_um, rules", [(19.99, []), (20.01, ["LU.b"])])
def test_lu_b_is_round_at_a_tie_s_corner(far_um, rules):
    # N+ whose far corner stands far_um off the tie's corner at 22.5 degrees, halfway between the axis and the
    # diagonal, where a reach of straight steps errs most
    drawing = Drawing()
    drawing.tie(-1, -1)
    angle = math.radians(22.5)
    x_um, y_um = far_um * math.cos(angle), far_um * math.sin(angle)
    drawing.box("Activ", x_um - 0.5, y_um - 0.5, x_um, y_um)
    found = drawing.found()
    assert rules_of(found) == rules
    if rules:
        assert figure(found[0]) == pytest.approx(far_um, abs=0.002)


@pytest.mark.parametrize("ring_um, rules", [(30, []), (100, ["LU.b"])])
def test_lu_b_inside_a_ring_tie(ring_um, rules):
    drawing = Drawing()
    for x1, y1, x2, y2 in [(0, 0, ring_um, 1), (0, ring_um - 1, ring_um, ring_um), (0, 0, 1, ring_um),
                           (ring_um - 1, 0, ring_um, ring_um)]:
        drawing.box("Activ", x1, y1, x2, y2)
        drawing.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    drawing.box("Cont", 0.42, 0.42, 0.58, 0.58)
    middle = ring_um / 2
    drawing.box("Activ", middle - 0.5, middle - 0.5, middle + 0.5, middle + 0.5)
    assert rules_of(drawing.found()) == rules


# wide-line spaces

@pytest.mark.parametrize("space_um, rules", [(0.219, ["M1.e"]), (0.221, [])])
def test_m1_e(space_um, rules):
    drawing = Drawing()
    drawing.beside("Metal1", 0.31, space_um, 2.0, 0.16)
    found = drawing.found()
    assert rules_of(found) == rules
    if rules:
        assert figure(found[0]) == pytest.approx(space_um)
        assert (found[0].x_um, found[0].y_um) == pytest.approx((2.0, 0.31 + space_um / 2))


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space_um, fails", [(0.239, True), (0.241, False)])
def test_mn_e(layer, space_um, fails):
    drawing = Drawing()
    drawing.beside(layer, 0.40, space_um, 2.0, 0.2)
    rule = f"M{layer[-1]}.e"
    assert rules_of(drawing.found()) == ([rule] if fails else [])


@pytest.mark.parametrize("layer, width_um, rules", [
    ("Metal1", 0.299, []), ("Metal1", 0.300, []), ("Metal1", 0.301, ["M1.e"]),
    ("Metal2", 0.389, []), ("Metal2", 0.390, []), ("Metal2", 0.391, ["M2.e"]),
])
def test_wide_is_wider_than_the_rule_s_width(layer, width_um, rules):
    drawing = Drawing()
    drawing.beside(layer, width_um, 0.219, 2.0, 0.2)
    assert rules_of(drawing.found()) == rules


@pytest.mark.parametrize("run_um, rules", [(0.999, []), (1.0, []), (1.001, ["M1.e"])])
def test_the_run_is_longer_than_1_um(run_um, rules):
    drawing = Drawing()
    drawing.beside("Metal1", 0.31, 0.219, run_um, 0.16)
    assert rules_of(drawing.found()) == rules


@pytest.mark.parametrize("wide_um, rules", [(0.8, []), (1.2, ["M1.e"])])
def test_the_run_counts_only_beside_the_wide_part(wide_um, rules):
    # a line 0.31 um wide for wide_um, then 0.2 um wide, with a neighbour along both parts
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, wide_um, 0.31)
    drawing.box("Metal1", wide_um, 0, 3, 0.2)
    drawing.box("Metal1", 0, 0.529, 3, 0.689)
    assert rules_of(drawing.found()) == rules


def test_two_wide_lines_make_one_violation():
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 3, 0.31)
    drawing.box("Metal1", 0, 0.529, 3, 0.839)
    found = drawing.found()
    assert rules_of(found) == ["M1.e"]
    assert figure(found[0]) == pytest.approx(0.219)


@pytest.mark.parametrize("upper_um, lower_um", [(0.2, 0.21), (0.21, 0.2)])
def test_the_worst_space_comes_first(upper_um, lower_um):
    drawing = Drawing()
    drawing.beside("Metal1", 0.31, upper_um, 2.0, 0.16)
    drawing.box("Metal1", 1, -lower_um - 0.16, 3, -lower_um)
    found = drawing.found()
    assert rules_of(found) == ["M1.e", "M1.e"]
    assert [figure(violation) for violation in found] == pytest.approx([0.2, 0.21])


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("width_um, space_um, run_um, fails", [
    (10.01, 0.599, 10.01, True), (10.01, 0.601, 10.01, False), (10.0, 0.599, 10.01, False), (10.01, 0.599, 10.0, False),
])
def test_wide_and_long_lines_keep_0_6_um(layer, width_um, space_um, run_um, fails):
    drawing = Drawing()
    drawing.beside(layer, width_um, space_um, run_um, 0.2)
    rule = f"M{layer[-1]}.f"
    assert rules_of(drawing.found()) == ([rule] if fails else [])


@pytest.mark.parametrize("width_um, space_um, run_um, inductor, rules", [
    (5.01, 4.99, 50.01, False, ["TM2.bR"]),
    (5.01, 5.01, 50.01, False, []),
    (5.0, 4.99, 50.01, False, []),
    (5.01, 4.99, 50.0, False, []),
    (5.01, 4.99, 50.01, True, []),
])
def test_tm2_br(width_um, space_um, run_um, inductor, rules):
    drawing = Drawing()
    drawing.beside("TopMetal2", width_um, space_um, run_um, 2.0)
    if inductor:
        drawing.box("IND", -1, -1, run_um + 3, width_um + 1)
    found = drawing.found()
    assert rules_of(found) == rules
    if rules:
        assert figure(found[0]) == pytest.approx(space_um)


def test_rules_are_ordered_and_each_reports_its_worst_first():
    drawing = Drawing()
    drawing.beside("Metal2", 0.4, 0.23, 2.0, 0.2, y_um=10)
    drawing.beside("Metal1", 0.31, 0.21, 2.0, 0.16, x_um=10)
    drawing.beside("Metal1", 0.31, 0.2, 2.0, 0.16, x_um=20)
    drawing.tie(-1, 50)
    drawing.box("Activ", 20, 50, 21, 51)
    found = drawing.found()
    assert [(violation.rule, round(figure(violation), 3)) for violation in found] == [
        ("LU.b", 21.0), ("M1.e", 0.2), ("M1.e", 0.21), ("M2.e", 0.23)]


# the command

def test_the_rule_values_and_layers_are_the_kit_s():
    values = json.loads(KIT_RULE_VALUES.read_text())["drc_rules"]
    for rule in kit_rules.WIDE_SPACES:
        key = re.sub(r"^M[2-5]\.", "Mn_", rule.rule).replace(".", "_")
        assert (rule.space_um, rule.width_um, rule.run_um) == (values[key], values[f"{key}_w"], values[f"{key}_cr"])
    assert kit_rules.LATCHUP_REACH_UM == values["LU_b"]
    layers = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>",
                             (KIT_KLAYOUT / "tech" / "sg13g2.lyp").read_text()))
    for name, (number, datatype) in kit_rules.LAYER.items():
        assert layers[name if "." in name else f"{name}.drawing"] == f"{number}/{datatype}"


def test_the_command_exits_0_on_a_clean_file_and_1_on_violations(tmp_path):
    clean, broken = Drawing(), Drawing()
    clean.beside("Metal1", 0.31, 0.221, 2.0, 0.16)
    broken.beside("Metal1", 0.31, 0.219, 2.0, 0.16)
    command = [sys.executable, "-m", "hopline.kit_rules"]
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    passed = subprocess.run(command + [str(clean.write(tmp_path / "clean.gds"))], capture_output=True, text=True,
                            env=env)
    failed = subprocess.run(command + [str(broken.write(tmp_path / "broken.gds")), "--cell", "top"],
                            capture_output=True, text=True, env=env)
    assert (passed.returncode, passed.stdout.splitlines()[-1]) == (0, f"top: clean under {' '.join(kit_rules.RULES)}")
    assert failed.returncode == 1
    assert failed.stdout.splitlines() == [
        "M1.e at (2.000, 0.419) um, space 0.219 um beside a Metal1 line wider than 0.3 um over 2.000 um, min 0.22 um",
        "top: 1 kit-rule violations"]


def test_a_missing_file_cannot_run(tmp_path, capsys):
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "No such file" in capsys.readouterr().err


def test_a_file_that_is_no_gds_cannot_run(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nthis is not a stream file\n")
    assert kit_rules.main([str(path)]) == 2
    assert "not a GDS file" in capsys.readouterr().err


def test_a_cut_gds_cannot_run(tmp_path, capsys):
    drawing = Drawing()
    drawing.beside("Metal1", 0.31, 0.219, 2.0, 0.16)
    data = drawing.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:len(data) // 2])
    assert kit_rules.main([str(path)]) == 2
    assert "unreadable GDS" in capsys.readouterr().err


def test_a_missing_top_cell_cannot_run(tmp_path, capsys):
    path = Drawing().write(tmp_path / "top.gds")
    assert kit_rules.main([str(path), "--cell", "absent"]) == 2
    assert "no cell absent" in capsys.readouterr().err


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    drawing = Drawing()
    drawing.layout.create_cell("other")
    path = drawing.write(tmp_path / "two.gds")
    assert kit_rules.main([str(path)]) == 2
    assert "2 top cells (other top)" in capsys.readouterr().err
    assert kit_rules.main([str(path), "--cell", "other"]) == 0


# The kit's own deck on planted cases, with the switches of sign-off's back-end run (flat, one thread, recommended
# rules on), here on the two tables that hold LU.b and M1.e. Sign-off runs the front end deep, which flags the same
# LU.b cases. The deck holds all of this module's rules, TM2.bR among its recommended ones, and KIT_MISSES lists
# what it lets pass. The cases stand 100 um apart.
PLANTED = {
    "lu_b_beyond": 0,
    "lu_b_within": 100,
    "lu_b_partly_beyond": 200,
    "lu_b_uncontacted_tie": 300,
    "lu_b_diagonal": 400,
    "m1_e": 500,
    "m1_e_both_wide": 600,
}
SPEC_FLAGS = {"lu_b_beyond": "LU.b", "lu_b_partly_beyond": "LU.b", "lu_b_uncontacted_tie": "LU.b",
              "lu_b_diagonal": "LU.b", "m1_e": "M1.e", "m1_e_both_wide": "M1.e"}


def case_at(x_um):
    return min(PLANTED, key=lambda name: abs(PLANTED[name] + 25 - x_um))


def planted():
    drawing = Drawing("planted")
    at = PLANTED

    # N+ from 20.01 to 21.01 um off its tie, and from 18.99 to 19.99 um
    drawing.tie(at["lu_b_beyond"] - 1, 0)
    drawing.box("Activ", at["lu_b_beyond"] + 20.01, 0, at["lu_b_beyond"] + 21.01, 1)
    drawing.tie(at["lu_b_within"] - 1, 0)
    drawing.box("Activ", at["lu_b_within"] + 18.99, 0, at["lu_b_within"] + 19.99, 1)

    # N+ from 5 to 25 um off its tie
    drawing.tie(at["lu_b_partly_beyond"] - 1, 0)
    drawing.box("Activ", at["lu_b_partly_beyond"] + 5, 0, at["lu_b_partly_beyond"] + 25, 1)

    drawing.tie(at["lu_b_uncontacted_tie"] - 1, 0, contact=False)
    drawing.box("Activ", at["lu_b_uncontacted_tie"] + 5, 0, at["lu_b_uncontacted_tie"] + 6, 1)

    # 21 um off the tie's corner at 22.5 degrees
    drawing.tie(at["lu_b_diagonal"] - 1, -1)
    angle = math.radians(22.5)
    x_um, y_um = at["lu_b_diagonal"] + 21 * math.cos(angle), 21 * math.sin(angle)
    drawing.box("Activ", x_um, y_um, x_um + 0.5, y_um + 0.5)

    drawing.beside("Metal1", 0.31, 0.219, 2.0, 0.16, x_um=at["m1_e"])
    drawing.beside("Metal1", 0.31, 0.219, 2.0, 0.31, x_um=at["m1_e_both_wide"])
    return drawing


@pytest.fixture(scope="module")
def kit_markers(tmp_path_factory):
    """{case: rules that the kit's deck flags there}, from one run of the deck on the planted cases."""
    folder = tmp_path_factory.mktemp("kit_deck")
    gds, report, log = planted().write(folder / "planted.gds"), folder / "planted.lyrdb", folder / "deck.log"
    switches = {"input": gds, "topcell": "planted", "report": report, "log": log, "tables": "latchup metal1",
                "run_mode": "flat", "threads": 1, "no_feol": "true", "no_beol": "true", "no_offgrid": "true",
                "no_angle": "true", "no_pin": "true", "no_forbidden": "true", "no_recommended": "false",
                "drc_json": KIT_RULE_VALUES, "drc_json_default": KIT_DEFAULT_VALUES}
    command = ["klayout", "-b", "-r", str(KIT_DECK)] + [part for name, value in switches.items()
                                                         for part in ("-rd", f"{name}={value}")]
    start = time.monotonic()
    run = subprocess.run(command, capture_output=True, text=True)
    print(f"kit deck ran in {time.monotonic() - start:.1f} s")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert re.search(r"tables 'latchup metal1' completed", log.read_text()), log.read_text()[-2000:]

    root = ElementTree.parse(report).getroot()
    assert root.findtext("top-cell") == "planted"
    declared = {category.findtext("name") for category in root.iterfind("categories/category")}
    assert {"LU.b", "M1.e"} <= declared, declared
    markers = {case: set() for case in PLANTED}
    for item in root.iterfind("items/item"):
        rule = item.findtext("category").strip("'")
        text = " ".join(value.text or "" for value in item.iterfind("values/value"))
        xs = [float(x) for x in re.findall(r"[(;/](-?[\d.]+),", text)]
        assert xs, text
        markers[case_at(min(xs))].add(rule)
    return markers


def test_our_check_flags_the_planted_cases_that_break_the_rules():
    drawing = planted()
    flagged = {}
    for violation in drawing.found():
        flagged.setdefault(case_at(violation.x_um), set()).add(violation.rule)
    assert flagged == {case: {rule} for case, rule in SPEC_FLAGS.items()}


@pytest.mark.parametrize("case", ["lu_b_beyond", "m1_e"])
def test_the_kit_deck_flags_the_planted_case(kit_markers, case):
    assert kit_markers[case] == {SPEC_FLAGS[case]}


def test_the_kit_deck_passes_n_plus_within_reach(kit_markers):
    assert kit_markers["lu_b_within"] == set()


KIT_MISSES = {
    "lu_b_partly_beyond": "the deck's LU.b drops an N+ shape that touches the grown ties anywhere "
                          "(not_interacting), so N+ reaching 25 um out passes",
    "lu_b_uncontacted_tie": "the deck's LU.b takes any pSD Activ in PWell for a tie, with or without a contact",
    "lu_b_diagonal": "the deck grows the ties by 20 um in 40 octagon steps of 0.5 um, which reaches up to "
                     "21.6 um between the axes and the diagonals",
    "m1_e_both_wide": "the deck's M1.e is the separation of Metal1 from its wide part with shielding, where each "
                      "wide line shields the other, so two wide lines at 0.219 um pass (M2.e to M5.e, "
                      "M1.f, M2.f to M5.f and TM2.bR are drawn the same way)",
}


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))
    for case, reason in KIT_MISSES.items()])
def test_the_kit_deck_flags_what_our_check_flags(kit_markers, case):
    assert kit_markers[case] == {SPEC_FLAGS[case]}
