import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hopline import kit_lvs

ROOT = Path(__file__).resolve().parent.parent
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")

PASS_LOG = """\
25-Dec-2026 14:41:03 | INFO    | | Status           | PASS                                                         |
25-Dec-2026 14:41:03 | INFO    | | Outcome          | Comparison mode: PASS (netlists match).                      |
"""
FAIL_LOG = """\
25-Dec-2026 14:40:58 | INFO    | | Status           | FAIL                                                         |
25-Dec-2026 14:40:58 | INFO    | | Outcome          | Comparison mode: FAIL (netlists do not match).               |
"""
NO_OUTCOME_LOG = """\
25-Dec-2026 14:40:57 | INFO    | Running SG13G2 LVS checks on design top.gds on cell top
25-Dec-2026 14:40:58 | ERROR   | KLayout run failed with exit code 1.
"""
UNKNOWN_OUTCOME_LOG = """\
25-Dec-2026 14:40:58 | INFO    | | Outcome          | Comparison mode: completed (no explicit PASS/FAIL signature found). |
"""

# One NMOS drawn with the project's own placing code, its source on a substrate tie. The tie is drawn from plain
# layers, since the kit's LVS extracts its ptap1 PCell as a tap device that no schematic holds.
ONE_NMOS = """\
import sys

import pya

sys.path.insert(0, {layout_dir!r})
import common

layout = common.new_layout()
top = layout.create_cell("one_nmos")
nmos = common.nmos(top, {{"model": "sg13_lv_nmos", "w_um": 2.0, "l_um": 0.5, "ng": 1}}, 0)
source = nmos["source_bar"]
tie = pya.Box(source.left, source.bottom - 1600, source.left + 1000, source.bottom - 1000)
top.shapes(layout.layer(1, 0)).insert(tie)
top.shapes(layout.layer(14, 0)).insert(tie.enlarged(200, 200))
for x in (tie.left + 220, tie.right - 380):
    common.draw(top, "Cont", pya.Box(x, tie.bottom + 220, x + 160, tie.bottom + 380))
common.draw(top, "Metal1", pya.Box(tie.left, tie.bottom, tie.right, source.bottom))
common.label(top, "Metal1", "G", nmos["gate_bar"])
common.label(top, "Metal2", "D", nmos["drain_bus"])
common.label(top, "Metal1", "VSS", tie)
layout.write({out!r})
"""


def one_nmos_netlist(width_um):
    return (f"* one nmos\n.subckt one_nmos D G VSS\n"
            f"XM1 D G VSS VSS sg13_lv_nmos w={width_um}u l=0.5u ng=1 m=1\n.ends one_nmos\n")


def lines_of(*paths):
    return kit_lvs.schematic(paths).text.splitlines()


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def empty_gds(tmp_path):
    layout = db.Layout()
    layout.create_cell("one_nmos")
    path = tmp_path / "one_nmos.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("model, letter", [
    ("sg13_lv_nmos", "M"), ("sg13_lv_pmos", "M"), ("sg13_hv_nmos", "M"), ("sg13_hv_pmos", "M"),
    ("cap_cmim", "C"), ("rppd", "R"), ("rsil", "R"), ("rhigh", "R"), ("isolbox", "D"),
    ("SG13_LV_NMOS", "M"), ("ISOLBOX", "D"),
])
def test_kit_device_becomes_its_element(tmp_path, model, letter):
    netlist = write(tmp_path / "cell.spice",
                    f".subckt cell A B C\nXD1 A B C C {model} w=1u l=2u m=1\nxd2 A B C {model} w=3u\n.ends cell\n")
    lines = lines_of(netlist)
    assert f"{letter}D1 A B C C {model} w=1u l=2u m=1" in lines
    assert f"{letter}d2 A B C {model} w=3u" in lines


def test_subcircuit_call_stays_x(tmp_path):
    inner = write(tmp_path / "inner.spice", ".SUBCKT Inner P Q\nXR P Q Q rppd w=1u l=2u\n.ENDS Inner\n")
    outer = write(tmp_path / "outer.spice", ".subckt outer A B\nXU1 A B inner\nxu2 B A INNER\n.ends outer\n")
    lines = lines_of(outer, inner)
    assert "XU1 A B inner" in lines
    assert "xu2 B A INNER" in lines
    assert "RR P Q Q rppd w=1u l=2u" in lines


@pytest.mark.parametrize("line", [
    ".include models.lib",
    "V1 A 0 1.2",
    "XU1 A B nosuch w=1u",
    "XU1 A B C inner",
    "XM1 A B sg13_lv_nmos w=1u 2",
])
def test_unreadable_line_stops(tmp_path, empty_gds, line, capsys):
    netlist = write(tmp_path / "cell.spice",
                    f".subckt inner P Q\n.ends inner\n.subckt one_nmos A B\n{line}\n.ends one_nmos\n")
    assert kit_lvs.main([str(empty_gds), "--cell", "one_nmos", "--netlist", str(netlist),
                         "--run-dir", str(tmp_path / "run")]) == 2
    assert "cell.spice:4" in capsys.readouterr().err


def test_outcome_of_the_deck_log():
    assert kit_lvs.outcome(PASS_LOG) is True
    assert kit_lvs.outcome(FAIL_LOG) is False
    with pytest.raises(kit_lvs.CannotJudge, match="no Outcome line"):
        kit_lvs.outcome(NO_OUTCOME_LOG)
    with pytest.raises(kit_lvs.CannotJudge, match="neither PASS nor FAIL"):
        kit_lvs.outcome(UNKNOWN_OUTCOME_LOG)
    with pytest.raises(kit_lvs.CannotJudge, match="2 Outcome lines"):
        kit_lvs.outcome(PASS_LOG + FAIL_LOG)


def test_missing_inputs_cannot_be_judged(tmp_path, empty_gds, capsys):
    netlist = write(tmp_path / "one_nmos.spice", one_nmos_netlist(2))
    run = ["--run-dir", str(tmp_path / "run")]
    assert kit_lvs.main([str(tmp_path / "none.gds"), "--cell", "one_nmos", "--netlist", str(netlist)] + run) == 2
    assert kit_lvs.main([str(empty_gds), "--cell", "one_nmos", "--netlist", str(tmp_path / "none.spice")] + run) == 2
    assert kit_lvs.main([str(empty_gds), "--cell", "other", "--netlist", str(netlist)] + run) == 2
    absent = write(tmp_path / "absent.spice", one_nmos_netlist(2).replace("one_nmos", "absent"))
    assert kit_lvs.main([str(empty_gds), "--cell", "absent", "--netlist", str(absent)] + run) == 2
    err = capsys.readouterr().err
    assert "none.gds: no such layout" in err
    assert "none.spice" in err
    assert "no subcircuit other" in err
    assert "one_nmos.gds: no cell absent" in err


def test_no_kit_cannot_be_judged(tmp_path, empty_gds, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    netlist = write(tmp_path / "one_nmos.spice", one_nmos_netlist(2))
    assert kit_lvs.main([str(empty_gds), "--cell", "one_nmos", "--netlist", str(netlist),
                         "--run-dir", str(tmp_path / "run")]) == 2
    assert "the kit's LVS script is not there" in capsys.readouterr().err


@pytest.fixture(scope="module")
def one_nmos_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_nmos")
    out = folder / "one_nmos.gds"
    script = write(folder / "one_nmos.py", ONE_NMOS.format(layout_dir=str(ROOT / "layout"), out=str(out)))
    env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    return out


def test_drawn_nmos_matches(tmp_path, one_nmos_gds, capsys):
    netlist = write(tmp_path / "one_nmos.spice", one_nmos_netlist(2))
    status = kit_lvs.main([str(one_nmos_gds), "--cell", "one_nmos", "--netlist", str(netlist),
                           "--run-dir", str(tmp_path / "run")])
    out = capsys.readouterr()
    assert status == 0, out.out + out.err
    assert "one_nmos: layout matches schematic, 1 devices" in out.out


def test_wider_nmos_in_the_schematic_fails(tmp_path, one_nmos_gds, capsys):
    # the deck compares MOS sizes with no tolerance of its own; 25 % is far past any rounding
    netlist = write(tmp_path / "one_nmos.spice", one_nmos_netlist(2.5))
    status = kit_lvs.main([str(one_nmos_gds), "--cell", "one_nmos", "--netlist", str(netlist),
                           "--run-dir", str(tmp_path / "run")])
    out = capsys.readouterr()
    assert status == 1, out.out + out.err
    wider = "sg13_lv_nmos unpaired, layout $1 (L=0.5 W=2 rfmode=0) against schematic M1 (L=0.5 W=2.5 rfmode=0)"
    assert wider in out.out



CORE_ISOLBOX_MISS = pytest.mark.xfail(
    strict=True, reason="the isolboxes are drawn larger than the sizes file's, and their n-well terminal reaches "
                        "no net in the kit's deck (tests/misses.md)")


@CORE_ISOLBOX_MISS
def test_the_core_layout_matches_its_schematic(tmp_path, capsys):
    from hopline import netlist

    netlist.write(ROOT / "sizes" / "vco.toml", [tmp_path / "cells"])
    gds = tmp_path / "vco_core.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "vco_core.py"),
                           "-rd", f"sizes={ROOT / 'sizes' / 'vco.toml'}", "-rd", f"out={gds}"],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr
    status = kit_lvs.main([str(gds), "--cell", "vco_core", "--netlist", str(tmp_path / "cells" / "vco_core.spice"),
                           "--netlist", str(tmp_path / "cells" / "gyrator.spice"), "--run-dir", str(tmp_path / "run")])
    out = capsys.readouterr()
    assert status == 0, out.out + out.err
