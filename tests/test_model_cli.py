"""Tests of the report of hopline model, on a recorded operating point."""
import io
from pathlib import Path

import pytest

from hopline import model_cli, op

CASE = Path(__file__).parent / "cases" / "op_tt.out"


def _report():
    figures = op.parse(CASE.read_text())
    out = io.StringIO()
    found = model_cli.report("tt", figures, op.to_params(figures), out)
    return found, out.getvalue()


def test_the_band_is_printed_with_its_least_resistance():
    found, text = _report()
    assert len(found) == 1
    assert "0.444 to 1.151 GHz; the least Re(Zin)" in text
    assert "reaches an end" not in text


def test_a_band_that_reaches_the_scan_start_says_so(monkeypatch):
    monkeypatch.setattr(model_cli, "F_LO_HZ", 0.5e9)
    found, text = _report()
    assert found[0][0] == pytest.approx(0.5e9, rel=1e-9)
    assert "(the band reaches an end of the scan)" in text


def test_no_band_says_so_with_the_numbers(monkeypatch):
    monkeypatch.setattr(model_cli, "F_LO_HZ", 2e9)
    found, text = _report()
    assert found == []
    assert "none: the least Re(Zin) is" in text


def test_the_transcapacitances_are_printed_where_the_operating_point_has_them():
    _, text = _report()
    assert "transcapacitances: not in the operating point" in text
    figures = op.parse(CASE.read_text())
    figures.update({"xm1.cdg_f": 92.6e-15, "xm1.cgd_f": 0.2e-15, "xm2.csg_f": 12.1e-15, "xm2.cgs_f": 19.1e-15})
    out = io.StringIO()
    model_cli.report("tt", figures, op.to_params(figures), out)
    assert "M1 cdg 92.60 fF against cgd 0.20 fF; M2 csg 12.10 fF against cgs 19.10 fF" in out.getvalue()


def test_an_isolbox_is_named_with_its_junction():
    figures = op.parse(CASE.read_text())
    _, text = _report()
    assert "isolbox" not in text
    figures["isolbox_f"] = 68.7e-15
    out = io.StringIO()
    model_cli.report("tt", figures, op.to_params(figures), out)
    assert "M2 in an isolbox, its bulk on X; the isolbox's junction on X 68.70 fF" in out.getvalue()
