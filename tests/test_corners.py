"""Tests of the corners read from the limits file and the ngspice header built from them."""
from pathlib import Path

import pytest

from hopline import corners

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CASES = ROOT / "tests" / "cases"


def test_the_fifteen_corners_of_the_limits_file():
    kit, all_corners = corners.load(LIMITS)
    assert kit == "ihp-sg13g2"
    assert len(all_corners) == 15
    c = all_corners["ss_cold_bcs"]
    assert (c.process, c.temp, c.vdd, c.res, c.cap) == ("ss", -40.0, 1.2, "bcs", "bcs")
    assert (all_corners["tt"].res, all_corners["tt"].cap) == ("typ", "typ")


def test_header_names_each_model_section_temperature_and_supply():
    text = corners.header(corners.get("ff_hot_wcs", LIMITS))
    assert "cornerMOSlv.lib mos_ff" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert ".temp 125" in text
    assert ".param vdd=1.2" in text


def test_corner_the_limits_file_lacks_fails_clearly():
    with pytest.raises(corners.CornerError, match=r"vco\.limits\.toml: no corner named 'tt_warm'"):
        corners.get("tt_warm", LIMITS)


def test_nokit_fails_clearly():
    with pytest.raises(corners.CornerError, match=r"limits_nokit\.toml: kit: 'nokit' is not a kit"):
        corners.load(CASES / "limits_nokit.toml")


def test_missing_and_garbled_limits_fail_clearly(tmp_path):
    with pytest.raises(corners.CornerError, match="no such limits file"):
        corners.load(tmp_path / "none.toml")
    with pytest.raises(corners.CornerError, match=r"limits_bad_corner\.toml: corner\[0\]: temp: missing"):
        corners.load(CASES / "limits_bad_corner.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("kit = \n")
    with pytest.raises(corners.CornerError, match="not readable as TOML"):
        corners.load(bad)


def test_no_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.header(corners.get("tt", LIMITS))
