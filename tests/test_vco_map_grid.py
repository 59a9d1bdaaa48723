from pathlib import Path

import pytest

from hopline import corners, sizes, vco_map

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"

# corners where the committed bias and tuning amplifier leave the ideal map by more than the loop's grid
OFF_THE_GRID = ("tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_bcs", "ss_hot_bcs", "ff_cold_wcs",
                "ff_hot_wcs", "sf_hot", "fs_hot")
MISS = pytest.mark.xfail(strict=True, reason="the real map misses the ideal one here (tests/misses.md)")


@pytest.mark.parametrize("name", [pytest.param(n, marks=MISS) if n in OFF_THE_GRID else n
                                  for n in corners.load(LIMITS)[1]])
def test_the_real_map_keeps_to_the_ideal_within_the_grid(tmp_path, monkeypatch, name):
    monkeypatch.chdir(ROOT)
    corner = corners.get(name, LIMITS)
    _, figures, faults = vco_map.compare_corner((corner, sizes.load(SIZES), "sizes/vco.toml", tmp_path))
    assert not faults, faults
