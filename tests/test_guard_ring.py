import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from hopline import guard_ring

ROOT = Path(__file__).parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def um(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(0.001))


def draw(layout, name, region):
    layout.top_cell().shapes(layout.layer(*guard_ring.LAYER[name])).insert(region)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("top")
    return layout


def transistor(layout, x, y, p_type=False):
    """A one-finger transistor, 1 um of Activ under a gate of 0.13 um, centred at (x, y) um."""
    draw(layout, "Activ", um(x - 0.5, y - 0.25, x + 0.5, y + 0.25))
    draw(layout, "GatPoly", um(x - 0.065, y - 0.43, x + 0.065, y + 0.43))
    if p_type:
        draw(layout, "pSD", um(x - 0.6, y - 0.4, x + 0.6, y + 0.4))


def ring(layout, x, y, p_type=True, activ_gap=False, metal_gap=False, contacts=True):
    """A tap ring 0.5 um wide round (x, y), its hole 3 x 2 um. A gap cuts 0.1 um out of its right side."""
    activ = um(x - 2, y - 1.5, x + 2, y + 1.5) - um(x - 1.5, y - 1, x + 1.5, y + 1)
    metal = activ.dup()
    slot = um(x + 1.4, y - 0.05, x + 2.1, y + 0.05)
    if activ_gap:
        activ -= slot
    if metal_gap:
        metal -= slot
    draw(layout, "Activ", activ)
    draw(layout, "Metal1", metal)
    if p_type:
        draw(layout, "pSD", um(x - 2.03, y - 1.53, x + 2.03, y + 1.53) - um(x - 1.47, y - 0.97, x + 1.47, y + 0.97))
    if contacts:
        for step in range(8):
            cx = x - 1.75 + step * 0.5
            for cy in (y - 1.25, y + 1.25):
                draw(layout, "Cont", um(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))


def write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(path, capsys, *options):
    code = guard_ring.main([path, *options])
    return code, capsys.readouterr()


def test_layers_match_the_kit():
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", LYP.read_text()))
    for name, (number, datatype) in guard_ring.LAYER.items():
        drawn = name if "." in name else f"{name}.drawing"
        assert sources[drawn] == f"{number}/{datatype}", name


def test_nmos_in_a_closed_ptap_ring_passes(tmp_path, capsys):
    layout = new_layout()
    transistor(layout, 0, 0)
    ring(layout, 0, 0)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 0, out.out
    assert "each of 1 transistors" in out.out


def test_a_gap_of_100_nm_fails(tmp_path, capsys):
    layout = new_layout()
    transistor(layout, 0, 0)
    ring(layout, 0, 0, activ_gap=True, metal_gap=True)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 1
    assert "NMOS at (0.000, 0.000) um: no closed ptap ring" in out.out


def test_an_unringed_nmos_beside_a_ringed_one_fails_in_either_place(tmp_path, capsys):
    for ringed_x, bare_x, bare_first in ((0, 6, False), (6, 0, True)):
        layout = new_layout()
        if bare_first:
            transistor(layout, bare_x, 0)
        transistor(layout, ringed_x, 0)
        ring(layout, ringed_x, 0)
        if not bare_first:
            transistor(layout, bare_x, 0)
        code, out = run(write(layout, tmp_path), capsys)
        assert code == 1
        lines = [line for line in out.out.splitlines() if line.startswith("NMOS")]
        assert lines == [f"NMOS at ({bare_x:.3f}, 0.000) um: no closed ptap ring"]


def test_pmos_in_an_nwell_with_an_ntap_ring_passes(tmp_path, capsys):
    layout = new_layout()
    draw(layout, "NWell", um(-2.4, -1.9, 2.4, 1.9))
    transistor(layout, 0, 0, p_type=True)
    ring(layout, 0, 0, p_type=False)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 0, out.out


def test_pmos_with_a_ptap_ring_fails(tmp_path, capsys):
    layout = new_layout()
    draw(layout, "NWell", um(-1.1, -0.7, 1.1, 0.7))
    transistor(layout, 0, 0, p_type=True)
    ring(layout, 0, 0)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 1
    assert "PMOS at (0.000, 0.000) um: no closed ntap ring, only ptap" in out.out


def test_a_ring_closed_in_metal1_but_open_in_activ_fails(tmp_path, capsys):
    layout = new_layout()
    transistor(layout, 0, 0)
    ring(layout, 0, 0, activ_gap=True)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 1
    assert "no closed ptap ring" in out.out


def test_a_ring_without_contacts_fails(tmp_path, capsys):
    layout = new_layout()
    transistor(layout, 0, 0)
    ring(layout, 0, 0, contacts=False)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 1
    assert "its ptap ring has no contact under Metal1" in out.out


def isolbox(layout, inner_ring):
    """An NWell ring over nBuLay round (0, 0), with the NMOS in its hole; a ptap ring outside it, and one
    inside it too if inner_ring."""
    draw(layout, "NWell", um(-3.5, -3, 3.5, 3) - um(-2.5, -2, 2.5, 2))
    draw(layout, "nBuLay", um(-3.1, -2.6, 3.1, 2.6))
    transistor(layout, 0, 0)
    if inner_ring:
        ring(layout, 0, 0)
    outer = um(-4.5, -4, 4.5, 4) - um(-4, -3.5, 4, 3.5)
    draw(layout, "Activ", outer)
    draw(layout, "pSD", outer.sized(30))
    draw(layout, "Metal1", outer)
    draw(layout, "Cont", um(-4.33, -0.08, -4.17, 0.08))


def test_nmos_in_an_isolbox_needs_its_own_ring(tmp_path, capsys):
    layout = new_layout()
    isolbox(layout, inner_ring=False)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 1
    assert "NMOS at (0.000, 0.000) um: no closed ptap ring inside its isolbox, only one outside it" in out.out

    layout = new_layout()
    isolbox(layout, inner_ring=True)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 0, out.out


def test_a_gate_the_kit_extracts_as_no_transistor_fails(tmp_path, capsys):
    layout = new_layout()
    draw(layout, "NWell", um(-1.1, -0.7, 1.1, 0.7))
    transistor(layout, 0, 0)
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 1
    assert "n-type gate at (0.000, 0.000) um: inside NWell or across its edge, no transistor of the kit" in out.out

    # over nBuLay it is the kit's varicap
    draw(layout, "nBuLay", um(-1.1, -0.7, 1.1, 0.7))
    code, out = run(write(layout, tmp_path), capsys)
    assert code == 2
    assert "has no transistor" in out.err


def test_a_missing_gds_fails_to_read(tmp_path, capsys):
    code, out = run(str(tmp_path / "none.gds"), capsys)
    assert code == 2
    assert "No such file" in out.err


def test_a_garbled_gds_fails_to_read(tmp_path, capsys):
    layout = new_layout()
    transistor(layout, 0, 0)
    ring(layout, 0, 0)
    whole = Path(write(layout, tmp_path)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    code, out = run(str(cut), capsys)
    assert code == 2
    assert "unreadable GDS" in out.err
    noise = tmp_path / "noise.gds"
    noise.write_bytes(bytes(range(256)) * 4)
    code, out = run(str(noise), capsys)
    assert code == 2
    assert "not a GDS file" in out.err


def test_a_missing_cell_or_no_transistor_fails_to_read(tmp_path, capsys):
    layout = new_layout()
    ring(layout, 0, 0)
    path = write(layout, tmp_path)
    code, out = run(path, capsys)
    assert code == 2
    assert "has no transistor" in out.err
    code, out = run(path, capsys, "--cell", "gyrator")
    assert code == 2
    assert "no cell gyrator" in out.err


def test_the_command_line(tmp_path):
    layout = new_layout()
    transistor(layout, 0, 0)
    path = write(layout, tmp_path)
    done = subprocess.run([sys.executable, "-m", "hopline.guard_ring", path], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.splitlines()[0] == "NMOS at (0.000, 0.000) um: no closed ptap ring"
