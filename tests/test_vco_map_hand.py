from pathlib import Path

import pytest

from hopline import corners, sizes, spice, vco_map

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco.toml"


def ratio(table, numerator, denominator):
    return table[numerator]["w_um"] / table[denominator]["w_um"]


@pytest.fixture(scope="module")
def tt_map(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco_map")
    sz = sizes.load(SIZES)
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    deck = vco_map.deck(corner, sz, SIZES.as_posix(), sz["core"]["tuning"]["rbias_ohm"],
                        (ROOT / vco_map.MAP_DECK).read_text())
    spice.run(deck, folder, ("map_points",))
    return sz, vco_map.read_map(folder / vco_map.MAP_FILE, extra=("i_load_loop_ma",))


def test_the_load_current_is_the_load_loop_times_its_mirrors(tt_map):
    sz, real = tt_map
    b = sz["bias"]

    # loop, copy, sink into the core's diode, the core's load mirror
    hand_ma = (real["i_load_loop_ma"][0] * ratio(b, "load_copy", "mirror") * ratio(b, "load_sink", "load_diode")
               * ratio(sz["core"], "load", "mirror"))
    assert real["i_load_ma"][0] == pytest.approx(hand_ma, rel=0.05)


def test_the_tail_current_is_the_load_loop_times_its_mirrors(tt_map):
    sz, real = tt_map
    hand_ma = (real["i_load_loop_ma"][0] * ratio(sz["bias"], "tail_source", "mirror")
               * ratio(sz["buffer"], "tail", "mirror"))
    assert real["i_tail_ma"][0] == pytest.approx(hand_ma, rel=0.06)


def test_vtune_draws_no_current_but_gate_leakage(tt_map):
    _, real = tt_map
    assert max(real["i_vtune_na"]) < 10
