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
