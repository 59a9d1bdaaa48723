from pathlib import Path

import pytest

from hopline import corners, sizes, spice, vco_map

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco_trial722.toml"


def ratio(table, numerator, denominator):
    return table[numerator]["w_um"] / table[denominator]["w_um"]


def map_at_tt(folder, path):
    sz = sizes.load(path)
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    deck = vco_map.deck(corner, sz, path.as_posix(), sz["core"]["tuning"]["rbias_ohm"],
                        vco_map.map_bench(sz, (ROOT / vco_map.MAP_DECK).read_text()))
    spice.run(deck, folder, ("map_points",))
    return sz, vco_map.read_map(folder / vco_map.MAP_FILE, extra=("i_load_loop_ma",))


@pytest.fixture(scope="module")
def tt_map(tmp_path_factory):
    return map_at_tt(tmp_path_factory.mktemp("vco_map"), SIZES)


PIN_LOAD_MISS = pytest.mark.xfail(
    strict=True, reason="the pin design's load current runs 8.7% over the chain of mirror ratios (tests/misses.md)")


@pytest.fixture(scope="module", params=["vco_trial722.toml", pytest.param("vco.toml", marks=PIN_LOAD_MISS)])
def tt_load_map(tmp_path_factory, request):
    return map_at_tt(tmp_path_factory.mktemp("vco_map"), ROOT / "sizes" / request.param)


def test_the_load_current_is_the_load_loop_times_its_mirrors(tt_load_map):
    sz, real = tt_load_map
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


@pytest.mark.parametrize("design", ["vco_trial722.toml", "vco_window_map_refined.toml", "vco.toml"])
@pytest.mark.parametrize("en_v, low_ua, high_ua", [(0.0, 0.0, 1.0), (1.2, 1000.0, 20000.0)])
def test_en_low_turns_every_branch_off(tmp_path, en_v, low_ua, high_ua, design):
    sz = sizes.load(ROOT / "sizes" / design)
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    deck = vco_map.deck(corner, sz, f"sizes/{design}", sz["core"]["tuning"]["rbias_ohm"],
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


@pytest.mark.parametrize("design, vctrl_v", [("vco_trial722.toml", 0.585), ("vco_window_map_refined.toml", 0.631),
                                              ("vco.toml", 0.639)])
def test_the_bias_and_the_map_settle_after_en(tmp_path, design, vctrl_v):
    sz = sizes.load(ROOT / "sizes" / design)
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    deck = vco_map.deck(corner, sz, f"sizes/{design}", sz["core"]["tuning"]["rbias_ohm"], START_BENCH)
    found = spice.run(deck, tmp_path, ("vctrl_end_v", "t_settle_ns"))

    # the DC map's VCTRL at Vtune 0.6 V, and well inside the start-up row's 200 ns
    assert found["vctrl_end_v"] == pytest.approx(vctrl_v, abs=0.01)
    assert 0 < found["t_settle_ns"] < 150


PAIR_BENCH = """vco_pair: the pair's current in the core and its copy in the tuning amplifier at Vtune {vtune}
vddc vddc 0 {{vdd}}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vtune vtune 0 {vtune}
rbias rbias 0 {{rbias}}
xvco vddc vdd 0 en vtune rbias outp outn vco
.nodeset v(xvco.xp)=0.4 v(xvco.xn)=0.4
.control
save @n.xvco.xcore.xmxp.nsg13_lv_nmos[ids] @n.xvco.xtune.xmpr.nsg13_lv_nmos[ids]
+ @n.xvco.xbias.xmar.nsg13_lv_nmos[ids] @n.xvco.xbias.xmts.nsg13_lv_nmos[ids]
+ @n.xvco.xtune.xmrep.nsg13_lv_nmos[ids] @n.xvco.xcore.xmtp.nsg13_lv_nmos[ids]
op
let i_pair_ua = @n.xvco.xcore.xmxp.nsg13_lv_nmos[ids] * 1e6
let i_copy_ua = @n.xvco.xtune.xmpr.nsg13_lv_nmos[ids] * 1e6
let i_loop_ua = @n.xvco.xbias.xmar.nsg13_lv_nmos[ids] * 1e6
let i_tail_sink_ua = @n.xvco.xbias.xmts.nsg13_lv_nmos[ids] * 1e6
let i_replica_ua = @n.xvco.xtune.xmrep.nsg13_lv_nmos[ids] * 1e6
let i_tune_ua = @n.xvco.xcore.xmtp.nsg13_lv_nmos[ids] * 1e6
echo "i_pair_ua = $&i_pair_ua"
echo "i_copy_ua = $&i_copy_ua"
echo "i_loop_ua = $&i_loop_ua"
echo "i_tail_sink_ua = $&i_tail_sink_ua"
echo "i_replica_ua = $&i_replica_ua"
echo "i_tune_ua = $&i_tune_ua"
.endc
.end
"""


@pytest.fixture(scope="module", params=["vco_window_map_refined.toml", "vco.toml"])
def window_low_end(tmp_path_factory, request):
    sz = sizes.load(ROOT / "sizes" / request.param)
    corner = corners.get("tt", ROOT / "signoff" / "vco.limits.toml")
    deck = vco_map.deck(corner, sz, f"sizes/{request.param}", sz["core"]["tuning"]["rbias_ohm"],
                        PAIR_BENCH.format(vtune=0.3))
    found = spice.run(deck, tmp_path_factory.mktemp("vco_pair"),
                      ("i_pair_ua", "i_copy_ua", "i_loop_ua", "i_tail_sink_ua", "i_replica_ua", "i_tune_ua"))
    return sz, found


def test_the_pairs_copy_is_the_pair_over_the_tuning_sources_fingers(window_low_end):
    """The copy sits at VDS = VCTRL, 0.53 V at tt, the pair at V(X), 0.35 V."""
    sz, found = window_low_end
    hand_ua = found["i_pair_ua"] * sz["tune_amp"]["replica"]["w_um"] / sz["core"]["tune"]["w_um"]
    assert found["i_copy_ua"] == pytest.approx(hand_ua, rel=0.1)


def test_the_tuning_source_keeps_most_of_m2s_current_at_the_low_end(window_low_end):
    sz, found = window_low_end
    assert found["i_tune_ua"] / (found["i_tune_ua"] + found["i_pair_ua"]) > 0.6
    assert found["i_replica_ua"] / (found["i_replica_ua"] + found["i_copy_ua"]) > 0.6


def test_the_pmos_followers_tail_is_the_loop_times_its_mirrors(window_low_end):
    sz, found = window_low_end
    b = sz["bias"]
    hand_ua = found["i_loop_ua"] * ratio(b, "load_copy", "mirror") * ratio(b, "tail_sink", "load_diode")
    assert found["i_tail_sink_ua"] == pytest.approx(hand_ua, rel=0.06)
