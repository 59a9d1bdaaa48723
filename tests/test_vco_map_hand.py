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
                        vco_map.map_bench(sz, (ROOT / vco_map.MAP_DECK).read_text()))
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


ENABLE_BENCH = """vco_enable: supply currents with EN at {en} V
vddc vddc 0 {{vdd}}
vdd vdd 0 {{vdd}}
ven en 0 {en}
vtune vtune 0 0.6
rbias rbias 0 {{rbias}}
xvco vddc vdd 0 en vtune rbias outp outn vco
.control
op
let i_vdd_ua = abs(i(vdd)) * 1e6
let i_vddc_ua = abs(i(vddc)) * 1e6
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vddc_ua = $&i_vddc_ua"
.endc
.end
"""


@pytest.mark.parametrize("en_v, low_ua, high_ua", [(0.0, 0.0, 1.0), (1.2, 1000.0, 20000.0)])
def test_en_low_turns_every_branch_off(tmp_path, en_v, low_ua, high_ua):
    sz = sizes.load(SIZES)
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    deck = vco_map.deck(corner, sz, SIZES.as_posix(), sz["core"]["tuning"]["rbias_ohm"],
                        ENABLE_BENCH.format(en=en_v))
    found = spice.run(deck, tmp_path, ("i_vdd_ua", "i_vddc_ua"))
    assert low_ua <= found["i_vdd_ua"] + found["i_vddc_ua"] <= high_ua


START_BENCH = """vco_start: VCTRL after EN rises at 10 ns
vddc vddc 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 11n {vdd})
vtune vtune 0 0.6
rbias rbias 0 {rbias}
xvco vddc vdd 0 en vtune rbias outp outn vco
.control
tran 0.1n 400n uic
meas tran vctrl_end_v find v(xvco.vctrl) at=390n
meas tran t_settle_s when v(xvco.vctrl)=vctrl_end_v*0.95 rise=1
let t_settle_ns = (t_settle_s - 10e-9) * 1e9
echo "vctrl_end_v = $&vctrl_end_v"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
"""


def test_the_bias_and_the_map_settle_after_en(tmp_path):
    sz = sizes.load(SIZES)
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    deck = vco_map.deck(corner, sz, SIZES.as_posix(), sz["core"]["tuning"]["rbias_ohm"], START_BENCH)
    found = spice.run(deck, tmp_path, ("vctrl_end_v", "t_settle_ns"))

    # the DC map's VCTRL at Vtune 0.6 V, and well inside the start-up row's 200 ns
    assert found["vctrl_end_v"] == pytest.approx(0.585, abs=0.01)
    assert 0 < found["t_settle_ns"] < 150
