from pathlib import Path

import pytest

from hopline import corners, sizes, vco_map

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"

# corners where each design's bias and tuning amplifier leave the ideal map by more than the loop's grid
OFF_THE_GRID = {
    "vco.toml": ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ss_cold_bcs", "ss_hot_bcs", "ff_cold_wcs",
                 "sf_hot", "fs_cold", "fs_hot"),
    "vco_trial722.toml": ("tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_bcs", "ss_hot_bcs",
                          "ff_cold_wcs", "ff_hot_wcs", "sf_hot", "fs_hot"),
    "vco_window_map_refined.toml": tuple(corners.load(LIMITS)[1]),
}
MISS = pytest.mark.xfail(strict=True, reason="the real map misses the ideal one here (tests/misses.md)")


@pytest.mark.parametrize("design, name", [
    pytest.param(design, n, marks=MISS) if n in off else (design, n)
    for design, off in OFF_THE_GRID.items() for n in corners.load(LIMITS)[1]])
def test_the_real_map_keeps_to_the_ideal_within_the_grid(tmp_path, monkeypatch, design, name):
    monkeypatch.chdir(ROOT)
    corner = corners.get(name, LIMITS)
    _, figures, faults = vco_map.compare_corner((corner, sizes.load(ROOT / "sizes" / design), f"sizes/{design}",
                                                 tmp_path))
    assert not faults, faults
