from pathlib import Path

from hopline import deck_cli

ROOT = Path(__file__).parent.parent
KICK = ROOT / "benches" / "gyrator_kick.sp"
# the sizes whose kick decays under a light load
FIRST_SIZES = "sizes/gyrator_first.toml"


def test_a_param_that_is_not_name_value_fails(tmp_path, capsys):
    assert deck_cli.main([str(KICK), "--corner", "tt", "--param", "cload 100f",
                          "--run-dir", str(tmp_path)]) == 2
    assert "is not NAME=VALUE" in capsys.readouterr().err


def test_a_missing_deck_fails(tmp_path, capsys):
    assert deck_cli.main([str(tmp_path / "none.sp"), "--corner", "tt", "--run-dir", str(tmp_path)]) == 2
    assert "no such deck" in capsys.readouterr().err


def test_an_unknown_corner_fails(tmp_path, capsys):
    assert deck_cli.main([str(KICK), "--corner", "tt_warm", "--run-dir", str(tmp_path)]) == 2
    assert "tt_warm" in capsys.readouterr().err


def test_the_kick_decays_with_a_light_load_and_grows_with_a_heavy_one(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert deck_cli.main([str(KICK), "--corner", "tt", "--param", "cload=100f", "--sizes", FIRST_SIZES,
                          "--run-dir", str(tmp_path / "light")]) == 0
    light = capsys.readouterr().out
    assert deck_cli.main([str(KICK), "--corner", "tt", "--param", "cload=0.8p", "--sizes", FIRST_SIZES,
                          "--run-dir", str(tmp_path / "heavy")]) == 0
    heavy = capsys.readouterr().out

    def growth(text):
        return float(text.split("growth = ")[1].split()[0])

    assert growth(light) < 1e-3
    assert growth(heavy) > 3
