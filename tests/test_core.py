import re
from pathlib import Path

import pytest

from hopline import core, core_cli, corners, sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"


def _figure(text, name):
    m = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert m, f"{name} not printed"
    return float(m.group(1))


def test_the_core_oscillates_in_band_at_tt(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert core_cli.main(["--corner", "tt", "--vctrl", "0.6", "--run-dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert 1.5 < _figure(out, "f0_ghz") < 2.0
    assert _figure(out, "swing_mvpp") == min(_figure(out, "swing_core_mvpp"), _figure(out, "swing_out_mvpp"))
    assert _figure(out, "cm_ratio") < 0.01
    assert 0.5 < _figure(out, "i_core_ma") < 8


def test_an_unknown_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert core_cli.main(["--corner", "tt_warm", "--vctrl", "0.6", "--run-dir", str(tmp_path)]) == 2
    assert "tt_warm" in capsys.readouterr().err


def test_a_garbled_size_setting_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert core_cli.main(["--corner", "tt", "--vctrl", "0.6", "--size", "core.tank.w_um",
                      "--run-dir", str(tmp_path)]) == 2
    assert "CELL.DEVICE.KEY=VALUE" in capsys.readouterr().err


def test_a_bench_that_leaves_no_trace_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = (ROOT / "benches" / "core_tran.sp").read_text()
    deck = tmp_path / "no_trace.sp"
    text = re.sub(r"^tran .*$", "tran 5p 2n 1n", text, flags=re.M)
    deck.write_text(re.sub(r"^wrdata .*$", "", text, flags=re.M))
    monkeypatch.setitem(core.BENCHES, "core_tran", (deck, core.OP_FIGURES, core.TRACE_FIGURES))
    with pytest.raises(core.CoreError, match="no such trace"):
        core.run(corners.get("tt", LIMITS), sizes.load(SIZES), "sizes/vco.toml", 0.6, tmp_path / "run")


def test_mirrors_of_unequal_length_fail():
    sz = core.override(sizes.load(SIZES), ["core.mirror.l_um=0.5"])
    with pytest.raises(sizes.SizesError, match=r"core\.mirror\.l_um"):
        core.bias(sz, "sizes/vco.toml")


def test_the_bench_gets_the_corner_bias_and_cells_after_its_title():
    sz = sizes.load(SIZES)
    text = core.deck(corners.get("tt", LIMITS), sz, "sizes/vco.toml", 0.6, "title line\nbody\n")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[-1] == "body"
    assert ".param vctrl=0.6" in text
    for cell in ("gyrator", "vco_core", "vco_buf"):
        assert f".subckt {cell} " in text


def test_vvar_is_the_map_low_end_level_unless_given():
    sz = sizes.load(ROOT / "sizes" / "vco.toml")
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    level = sz["core"]["tuning"]["vvar_map_low_v"]
    assert f" vvar={level:g} " in core.deck(corner, sz, "sizes/vco.toml", 0.5, "title\n")
    assert " vvar=0.7 " in core.deck(corner, sz, "sizes/vco.toml", 0.5, "title\n", 0.7)


@pytest.mark.parametrize("case, nodeset", [("vco_hand.toml", True), ("vco.toml", True), ("vco_trial722.toml", False)])
def test_x_is_started_only_with_the_isolbox(case, nodeset):
    sz = sizes.load(ROOT / "sizes" / case)
    assert ("isolbox" in sz["gyrator"]) == nodeset
    text = core.deck(corners.get("tt", LIMITS), sz, f"sizes/{case}", 0.6, "title\n")
    assert (".nodeset v(xp)=0.4 v(xn)=0.4" in text.splitlines()) == nodeset
    assert ("nodeset" in text) == nodeset


def test_sizes_without_a_map_need_the_fixed_bias(tmp_path, capsys):
    text = (ROOT / "sizes" / "vco_first.toml").read_text()
    table = re.search(r"^\[core\.tuning\]\n(?:\w+ = .*\n)+", text, re.M)
    path = tmp_path / "no_map.toml"
    path.write_text(text[:table.start()] + text[table.end():])
    assert "tuning" not in sizes.load(path)["core"]
    assert core_cli.main(["--corner", "tt", "--vctrl", "0.6", "--sizes", str(path), "--limits", str(LIMITS),
                      "--run-dir", str(tmp_path)]) == 2
    assert "core.tuning: missing" in capsys.readouterr().err
