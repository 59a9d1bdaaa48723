import re
from pathlib import Path

import pytest

from hopline import netlist, sizes
from test_bias_cells import NMOS, PMOS, design_fixtures, find, read_cell

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco_window_map_refined.toml"
SOURCE = "sizes/vco_window_map_refined.toml"


loaded, sz, bias_cell, tune_cell = design_fixtures(SIZES, SOURCE)


def test_the_window_design_makes_the_whole_block(loaded):
    assert set(netlist.cells_of(loaded)) == {"gyrator", "vco_core", "vco_buf", "bias", "tune_amp", "vco"}


# one loop on the pin

def test_the_bias_ports_carry_the_pairs_reference(bias_cell):
    ports, _ = bias_cell
    assert ports == ["EN", "RBIAS", "IBP", "ITAIL", "NBT", "NPR", "VDD", "VSS"]


def test_one_loop_has_b_on_rbias_and_the_cell_no_resistor(bias_cell, loaded):
    _, instances = bias_cell
    assert not [i for i in instances.values() if i.model == "rppd"]
    (b,) = [i for i in instances.values() if "RBIAS" in i.nodes]
    assert b.name == "XMBR" and b.nodes[2] == "RBIAS" and b.nodes[3] == "VSS"
    a = instances["XMAR"]
    assert a.nodes[:3] == [a.nodes[1], a.nodes[1], "VSS"] and b.nodes[1] == a.nodes[1]

    # M1's length and finger
    m1, ref = loaded["gyrator"]["m1"], loaded["bias"]["ref_a"]
    assert ref["l_um"] == m1["l_um"]
    assert ref["w_um"] / ref["ng"] == pytest.approx(m1["w_um"] / m1["ng"], abs=0.01)


def test_the_one_loop_has_its_start_up_and_enable(bias_cell):
    _, instances = bias_cell
    pmos_gate, nmos_gate = instances["XMPAR"].nodes[1], instances["XMAR"].nodes[1]
    (kick,) = find(instances, NMOS, d=pmos_gate, s="VSS")
    assert find(instances, NMOS, kick.nodes[1], nmos_gate, "VSS", "VSS")
    assert find(instances, PMOS, pmos_gate, "EN", "VDD", "VDD")
    assert find(instances, NMOS, nmos_gate, "ENB", "VSS", "VSS")


def test_every_copy_hangs_on_the_one_loop(bias_cell):
    _, instances = bias_cell
    for name in ("XMTC", "XMLC", "XMPC"):
        assert instances[name].nodes[1] == "PDR"


# PMOS followers' tails

def test_the_pmos_followers_tails_are_drawn_out_of_itail(bias_cell):
    _, instances = bias_cell
    (sink,) = find(instances, NMOS, d="ITAIL")
    assert sink.nodes[1:] == ["NBL", "VSS", "VSS"]


def test_a_tail_source_beside_pmos_followers_fails(sz):
    sz["bias"]["tail_source"] = dict(sz["bias"]["load_copy"])
    with pytest.raises(sizes.SizesError, match=r"bias\.tail_source: not a device of this cell"):
        netlist.bias(sz, SOURCE)


def test_nmos_followers_want_a_tail_source(sz):
    for dev in ("follower", "tail", "mirror"):
        sz["buffer"][dev]["model"] = NMOS
    with pytest.raises(sizes.SizesError, match=r"bias\.tail_sink: not a device of this cell"):
        netlist.bias(sz, SOURCE)


# the pair's share

def test_m1s_replica_sets_the_pairs_gate(bias_cell, loaded):
    _, instances = bias_cell
    assert find(instances, PMOS, "NPR", "PDR", "VDD", "VDD")
    (replica,) = find(instances, NMOS, "NPR", "NPR", "VSS", "VSS")
    m1 = loaded["gyrator"]["m1"]
    assert replica.params["l"] == f"{m1['l_um']:g}u"
    assert float(replica.params["w"][:-1]) == pytest.approx(m1["w_um"] / m1["ng"], abs=0.01)


def test_the_pairs_copy_is_taken_out_of_the_replica(tune_cell, loaded):
    ports, instances = tune_cell
    assert "NPR" in ports
    (copy_,) = find(instances, NMOS, g="NPR")
    assert copy_.nodes == ["VCTRL", "NPR", "VSS", "VSS"]

    # one tuning-source finger's share of the pair, at the pair's length
    pair, tune, replica = loaded["core"]["pair"], loaded["core"]["tune"], loaded["tune_amp"]["replica"]
    share = replica["w_um"] / tune["w_um"]
    assert copy_.params["l"] == f"{pair['l_um']:g}u"
    assert float(copy_.params["w"][:-1]) == pytest.approx(pair["w_um"] * share, abs=0.01)
    assert instances["XMREP"].params["l"] == f"{tune['l_um']:g}u"
    assert replica["w_um"] == pytest.approx(tune["w_um"] / tune["ng"], abs=0.01)


def test_the_top_cell_joins_npr(loaded):
    text = netlist.vco(loaded, SOURCE)
    bias_line = next(line for line in text.splitlines() if line.startswith("XBIAS"))
    tune_line = next(line for line in text.splitlines() if line.startswith("XTUNE"))
    assert "NPR" in bias_line.split() and "NPR" in tune_line.split()


def test_without_a_pair_the_replica_of_m1_is_no_device(sz):
    del sz["core"]["pair"]
    with pytest.raises(sizes.SizesError, match=r"bias\.(m1_replica|pair_copy): not a device of this cell"):
        netlist.bias(sz, SOURCE)
    del sz["bias"]["pair_copy"], sz["bias"]["m1_replica"]
    ports, _ = read_cell(netlist.bias(sz, SOURCE))
    assert "NPR" not in ports
    with pytest.raises(sizes.SizesError, match=r"tune_amp\.pair_replica: not a device of this cell"):
        netlist.tune_amp(sz, SOURCE)


def test_a_pair_without_its_copy_fails(sz):
    del sz["tune_amp"]["pair_replica"]
    with pytest.raises(sizes.SizesError, match=r"tune_amp\.pair_replica: missing"):
        netlist.tune_amp(sz, SOURCE)


def test_the_rppd_reference_wants_both_loops(sz):
    sz["core"]["tuning"]["reference"] = "rppd"
    with pytest.raises(sizes.SizesError, match=r"bias\.ref_a: not a device of this cell"):
        netlist.bias(sz, SOURCE)


# the pin's resistor in the benches

@pytest.mark.parametrize("deck", ["tuning.sp", "cmkick.sp"])
def test_each_benchs_rbias_is_the_sizes_value(deck, loaded):
    line = next(line for line in (ROOT / "benches" / deck).read_text().splitlines()
                if line.lower().startswith("rbias "))
    value = line.split()[3].lower()
    scale = {"k": 1e3, "": 1.0}[re.sub(r"[0-9.]", "", value)]
    assert float(re.sub(r"[a-z]", "", value)) * scale == loaded["core"]["tuning"]["rbias_ohm"]


def test_the_window_design_writes_all_six_cells(tmp_path):
    written = netlist.write(SIZES, [tmp_path])
    assert sorted(p.name for p in written) == sorted(f"{cell}.spice" for cell in
                                                      ("gyrator", "vco_core", "vco_buf", "bias", "tune_amp", "vco"))


# the loop's compensation

def test_the_compensation_is_a_mos_capacitor_on_as_diode():
    block = sizes.load(ROOT / "sizes" / "vco.toml")
    _, instances = read_cell(netlist.bias(block, "sizes/vco.toml"))
    (cap,) = find(instances, NMOS, d="VSS", s="VSS", b="VSS")
    assert cap.name == "XMCR" and cap.nodes[1] == instances["XMAR"].nodes[1] == "NGR"


def test_without_a_compensation_table_no_capacitor_is_drawn(bias_cell):
    _, instances = bias_cell
    assert not find(instances, NMOS, d="VSS", s="VSS")


def test_a_pmos_compensation_fails(sz):
    sz["bias"]["compensation"] = dict(sz["bias"]["mirror"])
    with pytest.raises(sizes.SizesError, match=r"bias\.compensation\.model: 'sg13_lv_pmos' is not one of"):
        netlist.bias(sz, SOURCE)
