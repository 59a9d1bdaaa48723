import json
from pathlib import Path

import pytest

from hopline import kit, sizes
from hopline.kit import KitError, Rules

SIZES = Path(__file__).resolve().parents[1] / "sizes" / "vco.toml"


def _copy(tmp_path, change):
    params = json.loads(kit.tech_file().read_text())
    change(params["techParams"])
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(params))
    return path


def test_rules_of_the_kit_in_both_forms():
    rules = kit.rules()
    assert rules.nm("Cnt_a") == 160
    assert rules.nm("M1_e") == 220
    assert rules.um("nmos_minL") == pytest.approx(0.13)
    assert rules.um("rppd_minW") == pytest.approx(0.5)


def test_a_missing_rule_fails_naming_it(tmp_path):
    path = _copy(tmp_path, lambda p: p.pop("V1_b1"))
    rules = kit.rules(path)
    with pytest.raises(KitError, match=r"tech\.json: no rule V1_b1"):
        rules.nm("V1_b1")


def test_a_garbled_rule_fails_naming_it(tmp_path):
    path = _copy(tmp_path, lambda p: p.update(nmos_minW="0.15x"))
    with pytest.raises(KitError, match="nmos_minW = '0.15x' is not a length"):
        kit.rules(path).um("nmos_minW")


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(KitError, match="technology file is not there"):
        kit.rules(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"techParams": {"Cnt_a": 0.16,')
    with pytest.raises(KitError, match="not readable as JSON"):
        kit.rules(bad)
    bare = tmp_path / "bare.json"
    bare.write_text('{"Layers": {}}')
    with pytest.raises(KitError, match="no techParams table"):
        kit.rules(bare)


def test_no_kit_folder_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.tech_file()


def test_a_sizes_file_cannot_be_checked_without_its_rule(monkeypatch):
    params = dict(kit.rules().params)
    del params["nmos_minL"]
    monkeypatch.setattr(kit, "rules", lambda path=None: Rules("tech.json", params))
    with pytest.raises(KitError, match="no rule nmos_minL"):
        sizes.load(SIZES)


def test_a_length_is_read_with_its_unit_and_anything_else_is_not_one():
    assert kit.length_um("0.15u") == pytest.approx(0.15)
    assert kit.length_um("500n") == pytest.approx(0.5)
    for text in ("0.15", "u", "0.1.5u", 0.15, None):
        assert kit.length_um(text) is None
