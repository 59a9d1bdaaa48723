from pathlib import Path

import pytest

from hopline import bench, corners, sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco.toml"


def test_the_deck_has_the_corner_the_parameters_and_every_cell_after_its_title():
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    text = bench.deck(corner, sizes.load(SIZES), "sizes/vco.toml", "title line\nxvco a b vco\n.end\n",
                      [("vtune", "0.6")])
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert ".param vtune=0.6" in lines
    for cell in ("gyrator", "vco_core", "vco_buf", "bias", "tune_amp", "vco"):
        assert any(line.startswith(f".subckt {cell} ") for line in lines)
    assert lines.index(".param vtune=0.6") < lines.index("xvco a b vco")


def test_sizes_without_the_top_cell_fail():
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    with pytest.raises(bench.BenchError, match="no top cell"):
        bench.deck(corner, sizes.load(ROOT / "sizes" / "vco_first.toml"), "sizes/vco_first.toml", "t\n", [])


def test_an_unknown_bench_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert bench.main(["startup", "--corner", "tt", "--run-dir", str(tmp_path)]) == 2
    assert "no bench 'startup'" in capsys.readouterr().err


@pytest.mark.parametrize("param", ["vtune", "vtune=", "0.6=vtune", "vtune = 0.6"])
def test_a_garbled_parameter_fails(tmp_path, capsys, param):
    assert bench.main(["cmkick", "--corner", "tt", "--param", param, "--run-dir", str(tmp_path)]) == 2
    assert "is not NAME=VALUE" in capsys.readouterr().err


def test_an_unknown_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert bench.main(["cmkick", "--corner", "nokit_cold", "--run-dir", str(tmp_path)]) == 2
