import copy
from pathlib import Path

import pytest

from hopline import netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "vco_trial722.toml"
SOURCE = "sizes/vco_trial722.toml"

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SUPPLY_V = 1.2


class Instance:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        self.nodes, self.model = plain[:-1], plain[-1]

    def is_mos(self):
        return self.model in (NMOS, PMOS)


def read_cell(text):
    """The port line's words after the name, and the instances by name."""
    ports, instances = None, {}
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
        elif line.startswith("X"):
            instance = Instance(line)
            instances[instance.name] = instance
    return ports, instances


def find(instances, model, d=None, g=None, s=None, b=None):
    want = (d, g, s, b)
    return [i for i in instances.values()
            if i.model == model and all(w is None or w == n for w, n in zip(want, i.nodes))]


def design_fixtures(path, source):
    """The fixtures loaded, sz, bias_cell and tune_cell of one sizes file."""
    @pytest.fixture(scope="module")
    def loaded():
        return sizes.load(path)

    @pytest.fixture
    def sz(loaded):
        return copy.deepcopy(loaded)

    @pytest.fixture(scope="module")
    def bias_cell(loaded):
        return read_cell(netlist.bias(loaded, source))

    @pytest.fixture(scope="module")
    def tune_cell(loaded):
        return read_cell(netlist.tune_amp(loaded, source))

    return loaded, sz, bias_cell, tune_cell


loaded, sz, bias_cell, tune_cell = design_fixtures(SIZES, SOURCE)


def divider_chain(instances):
    """The divider's nodes in order from D0, following each rppd from its first terminal to its second."""
    onward = {i.nodes[0]: i for i in instances.values() if i.model == "rppd"}
    chain, node = ["D0"], "D0"
    while node in onward:
        node = onward[node].nodes[1]
        chain.append(node)
    return chain


def tap_node(chain, k):
    # the node at u units of the string above VSS
    units = round(netlist.tap_v(k) * netlist.DIVIDER_UNITS / SUPPLY_V)
    return chain[len(chain) - 1 - units]


def ladder_pair(instances, chain, k):
    """(VTUNE side, tap side, tail) of pair k, found by their wiring alone."""
    (tap_side,) = [i for i in instances.values() if i.is_mos() and i.nodes[1] == tap_node(chain, k)]
    common = tap_side.nodes[2]
    (vtune_side,) = [i for i in instances.values() if i.is_mos() and i.nodes[1] == "VTUNE" and i.nodes[2] == common]
    (tail,) = [i for i in instances.values() if i.is_mos() and i.nodes[0] == common]
    return vtune_side, tap_side, tail


# cells a sizes file makes

def test_cells_of_gives_six_cells_with_the_bias_and_tune_amp_tables(sz):
    cells = netlist.cells_of(sz)
    assert set(cells) == {"gyrator", "vco_core", "vco_buf", "bias", "tune_amp", "vco"}
    assert (cells["bias"], cells["tune_amp"], cells["vco"]) == (netlist.bias, netlist.tune_amp, netlist.vco)


@pytest.mark.parametrize("dropped", [("bias", "tune_amp"), ("bias",), ("tune_amp",)])
def test_cells_of_gives_the_three_core_cells_without_both_tables(sz, dropped):
    for table in dropped:
        del sz[table]
    assert set(netlist.cells_of(sz)) == {"gyrator", "vco_core", "vco_buf"}


# bias

def test_bias_ports(bias_cell):
    ports, _ = bias_cell
    assert ports == ["EN", "RBIAS", "IBP", "ITAIL", "NBT", "VDD", "VSS"]


def test_bias_enable_inverter_makes_enb(bias_cell):
    _, instances = bias_cell
    assert find(instances, PMOS, "ENB", "EN", "VDD", "VDD")
    assert find(instances, NMOS, "ENB", "EN", "VSS", "VSS")


@pytest.mark.parametrize("tag", ["T", "L"])
def test_each_loop_has_its_start_up(bias_cell, sz, tag):
    _, instances = bias_cell
    pmos_gate, nmos_gate = instances[f"XMPA{tag}"].nodes[1], instances[f"XMA{tag}"].nodes[1]
    b = sz["bias"]

    # the kick pulls the PMOS gate down while the sense finds the NMOS side off
    (kick,) = find(instances, b["start_kick"]["model"], d=pmos_gate, s="VSS")
    start = kick.nodes[1]
    assert find(instances, b["start_sense"]["model"], start, nmos_gate, "VSS", "VSS")
    assert find(instances, b["start_pull"]["model"], start, "ENB", "VDD", "VDD")


@pytest.mark.parametrize("tag", ["T", "L"])
def test_en_low_holds_each_loop_off(bias_cell, tag):
    _, instances = bias_cell
    pmos_gate, nmos_gate = instances[f"XMPA{tag}"].nodes[1], instances[f"XMA{tag}"].nodes[1]
    assert instances[f"XMPB{tag}"].nodes[1] == pmos_gate
    assert pmos_gate != nmos_gate
    assert find(instances, PMOS, pmos_gate, "EN", "VDD", "VDD")
    assert find(instances, NMOS, nmos_gate, "ENB", "VSS", "VSS")


def test_the_pin_reference_wants_its_one_loop(sz):
    sz["core"]["tuning"]["reference"] = "pin"
    with pytest.raises(sizes.SizesError, match=r"bias\.(load|tune)_a: not a device of this cell"):
        netlist.bias(sz, SOURCE)


def test_bias_fails_without_the_tuning_loops_resistor(sz):
    del sz["bias"]["tune_r"]
    with pytest.raises(sizes.SizesError, match=r"bias\.tune_r: missing"):
        netlist.bias(sz, SOURCE)


# tuning amplifier

def test_divider_is_48_rppd_in_series_from_d0_to_vss(tune_cell, sz):
    _, instances = tune_cell
    resistors = [i for i in instances.values() if i.model == "rppd"]
    chain = divider_chain(instances)
    assert len(resistors) == 48
    assert len(chain) == 49
    assert chain[-1] == "VSS"
    assert len(set(chain)) == 49
    for r in resistors:
        assert r.nodes[2] == "VSS"
        assert r.params["w"] == f"{sz['tune_amp']['divider']['w_um']:g}u"
        assert r.params["l"] == f"{sz['tune_amp']['divider']['l_um']:g}u"


def test_divider_top_is_switched_from_vdd_by_enb(tune_cell):
    _, instances = tune_cell
    assert find(instances, PMOS, "D0", "ENB", "VDD", "VDD")


def test_ladder_has_one_pair_a_count_split_at_0v6(tune_cell, sz):
    _, instances = tune_cell
    counts = sz["tune_amp"]["ladder"]["counts"]
    chain = divider_chain(instances)
    assert len([i for i in instances.values() if "VTUNE" in i.nodes]) == len(counts)
    for k, count in enumerate(counts):
        vtune_side, tap_side, tail = ladder_pair(instances, chain, k)
        kind = PMOS if netlist.tap_v(k) < 0.6 else NMOS
        assert vtune_side.model == tap_side.model == tail.model == kind
        assert tail.params["m"] == str(count)


def test_tap_k_is_13_plus_2k_units_of_48_up_from_vss():
    assert [netlist.tap_v(k) for k in range(12)] == pytest.approx([0.325 + 0.05 * k for k in range(12)], abs=1e-12)


def test_tail_multiplicities_follow_the_counts_in_order(sz):
    counts = list(range(1, 13))
    sz["tune_amp"]["ladder"]["counts"] = counts
    _, instances = read_cell(netlist.tune_amp(sz, SOURCE))
    chain = divider_chain(instances)
    assert [ladder_pair(instances, chain, k)[2].params["m"] for k in range(12)] == [str(c) for c in counts]


def test_vtune_reaches_only_mos_gates(loaded):
    lines = netlist.tune_amp(loaded, SOURCE).splitlines()
    naming = [line.split() for line in lines
              if "VTUNE" in line.split() and not line.startswith(("*", ".subckt"))]
    assert naming
    for words in naming:
        assert words[0].startswith("X")
        assert words[5] in (NMOS, PMOS)
        assert words[2] == "VTUNE"
        assert words.count("VTUNE") == 1


def test_tune_amp_fails_with_a_varactor_in_the_core(sz):
    sz["core"]["varactor"] = {"model": PMOS, "w_um": 40.0, "l_um": 0.5, "ng": 10}
    sz["core"]["varactor_damping"] = {"model": "rppd", "w_um": 4.0, "l_um": 10.0, "b": 0}
    with pytest.raises(sizes.SizesError, match=r"core\.varactor"):
        netlist.tune_amp(sz, SOURCE)


# The taps are nodes D0 to D47 of the divider; past 18 pairs the next tap would sit above D0.
@pytest.mark.parametrize("count", [11, 13, 19])
def test_a_ladder_off_the_grid_fails(sz, count):
    sz["tune_amp"]["ladder"]["counts"] = [10] * count
    with pytest.raises(sizes.SizesError, match=r"tune_amp\.ladder"):
        sizes.check(sz, SOURCE)
        netlist.tune_amp(sz, SOURCE)


# top cell

def test_vco_ports(loaded):
    ports, _ = read_cell(netlist.vco(loaded, SOURCE))
    assert ports == ["VDDC", "VDD", "VSS", "EN", "VTUNE", "RBIAS", "OUTP", "OUTN"]


def test_vco_holds_the_four_cells(loaded):
    _, instances = read_cell(netlist.vco(loaded, SOURCE))
    assert {name: i.model for name, i in instances.items()} == {
        "XCORE": "vco_core", "XBUF": "vco_buf", "XBIAS": "bias", "XTUNE": "tune_amp"}


def test_vco_joins_the_cells_by_their_ports(loaded):
    _, instances = read_cell(netlist.vco(loaded, SOURCE))
    ports = {name: read_cell(make(loaded, SOURCE))[0] for name, make in netlist.cells_of(loaded).items()}
    net = {}
    for i in instances.values():
        assert len(i.nodes) == len(ports[i.model])
        net.update({(i.model, port): node for port, node in zip(ports[i.model], i.nodes)})
    assert net["vco_core", "VCTRL"] == net["tune_amp", "VCTRL"]
    assert net["vco_core", "IBP"] == net["bias", "IBP"]
    assert net["vco_buf", "ITAIL"] == net["bias", "ITAIL"]
    assert net["bias", "NBT"] == net["tune_amp", "NBT"]
    assert net["vco_core", "XP"] == net["vco_buf", "XP"] and net["vco_core", "XN"] == net["vco_buf", "XN"]
    assert net["bias", "EN"] == net["tune_amp", "EN"] == "EN"
    assert net["tune_amp", "VTUNE"] == "VTUNE"
    assert net["bias", "RBIAS"] == "RBIAS"
    assert (net["vco_buf", "OUTP"], net["vco_buf", "OUTN"]) == ("OUTP", "OUTN")


# With PMOS followers the buffer's tail diode at ITAIL is a PMOS from VDD, so the bias must sink its current.
def test_pmos_followers_get_a_tail_current_they_can_mirror(sz):
    for dev in ("follower", "tail", "mirror"):
        sz["buffer"][dev]["model"] = PMOS
    sz["bias"]["tail_sink"] = dict(sz["bias"]["load_sink"])
    del sz["bias"]["tail_source"]
    _, instances = read_cell(netlist.bias(sz, SOURCE))
    netlist.vco(sz, SOURCE)
    feeds = [i for i in instances.values() if i.is_mos() and "ITAIL" in (i.nodes[0], i.nodes[2])]
    assert feeds
    assert all(i.model == NMOS and "VSS" in (i.nodes[0], i.nodes[2]) for i in feeds)


def test_pmos_followers_without_a_tail_sink_fail(sz):
    for dev in ("follower", "tail", "mirror"):
        sz["buffer"][dev]["model"] = PMOS
    with pytest.raises(sizes.SizesError, match=r"bias\.(tail_sink: missing|tail_source: not a device)"):
        netlist.bias(sz, SOURCE)


# only kit devices

@pytest.mark.parametrize("cell", ["bias", "tune_amp", "vco"])
def test_no_ideal_element(loaded, cell):
    text = netlist.cells_of(loaded)[cell](loaded, SOURCE)
    elements = [line for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))]
    assert elements
    assert all(line.startswith("X") for line in elements)


# ladder table

@pytest.mark.parametrize("ladder", [
    {"counts": []},
    {"counts": [9, 0, 11]},
    {"counts": [9, 2.5, 11]},
    {"counts": "9 10 11"},
    {"counts": [9, 10, 11], "unit_ua": 1.0},
], ids=["empty", "zero", "fraction", "string", "extra-key"])
def test_bad_ladder_fails_naming_it(sz, ladder):
    sz["tune_amp"]["ladder"] = ladder
    with pytest.raises(sizes.SizesError, match=r"tune_amp\.ladder"):
        sizes.check(sz, SOURCE)


def test_committed_ladder_passes(sz):
    assert sizes.check(sz, SOURCE) is sz


# committed cells

@pytest.mark.parametrize("cell", ["bias", "tune_amp", "vco"])
def test_committed_cell_equals_the_generated_one(tmp_path, monkeypatch, cell):
    monkeypatch.chdir(ROOT)
    netlist.write(Path("sizes/vco.toml"), [tmp_path])
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == (tmp_path / f"{cell}.spice").read_text()
