import math
from pathlib import Path

import numpy as np
import pytest

from hopline import vco_map

ROOT = Path(__file__).resolve().parents[1]
HEADER = "v-sweep vctrl_v i_load_ma i_tail_ma i_replica_ma i_vtune_na i_load_sink_ma i_pair_copy_ma"
GRID_V = [round(0.1 + 0.05 * k, 3) for k in range(21)]


def rows(grid_v=GRID_V):
    """One row a grid point, each column its own figure so that a swapped column reads another value."""
    return [[v, 0.4 + 0.2 * v, 0.18 - 0.001 * v, 2.02, 0.01 + 0.05 * v, 0.1 + v, 0.016 - 0.0001 * v, 0.009 + 0.001 * v]
            for v in grid_v]


def write_map(folder, lines):
    path = folder / "map.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def map_lines(table, header=HEADER):
    return [header] + [" ".join(f"{x:.9e}" for x in row) for row in table]


def figures(vtune_error_v=0.0, load_error_ma=0.0, lost_v=(), share=1.0):
    return {"vtune_error_v": vtune_error_v, "vtune_error_at_v": 0.6, "load_error_ma": load_error_ma,
            "load_error_at_v": 0.6, "lost_v": list(lost_v), "replica_share_min": share, "replica_share_at_v": 0.3}


# read_map

def test_read_map_reads_back_a_good_file(tmp_path):
    table = rows()
    found = vco_map.read_map(write_map(tmp_path, map_lines(table)))
    assert set(found) == set(vco_map.COLUMNS)
    for column, name in enumerate(HEADER.split()[1:], start=1):
        assert found[name] == pytest.approx([row[column] for row in table], rel=1e-9, abs=0)


def test_read_map_takes_the_bench_layout(tmp_path):
    # wrdata pads each field and starts each line with a space
    lines = [" " + "  ".join(f"{w:<16}" for w in line.split()) for line in map_lines(rows())]
    found = vco_map.read_map(write_map(tmp_path, lines))
    assert len(found["vctrl_v"]) == 21


def test_read_map_fails_without_a_file(tmp_path):
    with pytest.raises(vco_map.MapError, match="map.txt"):
        vco_map.read_map(tmp_path / "map.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"], ids=["empty", "blank-lines"])
def test_read_map_fails_on_an_empty_file(tmp_path, text):
    path = tmp_path / "map.txt"
    path.write_text(text)
    with pytest.raises(vco_map.MapError, match="empty"):
        vco_map.read_map(path)


def test_read_map_fails_without_a_column(tmp_path):
    table = [row[:3] + row[4:] for row in rows()]
    header = HEADER.replace(" i_tail_ma", "")
    with pytest.raises(vco_map.MapError, match="i_tail_ma"):
        vco_map.read_map(write_map(tmp_path, map_lines(table, header)))


def test_read_map_fails_on_a_garbled_line(tmp_path):
    lines = map_lines(rows())
    words = lines[5].split()
    words[2] = "timestep"
    lines[5] = " ".join(words)
    with pytest.raises(vco_map.MapError, match="line 6"):
        vco_map.read_map(write_map(tmp_path, lines))


def test_read_map_fails_on_a_short_row(tmp_path):
    lines = map_lines(rows())
    lines[8] = " ".join(lines[8].split()[:-1])
    with pytest.raises(vco_map.MapError, match="line 9"):
        vco_map.read_map(write_map(tmp_path, lines))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_read_map_fails_on_a_value_that_is_not_finite(tmp_path, value):
    lines = map_lines(rows())
    words = lines[12].split()
    words[1] = value
    lines[12] = " ".join(words)
    with pytest.raises(vco_map.MapError, match="line 13"):
        vco_map.read_map(write_map(tmp_path, lines))


@pytest.mark.parametrize("count", [20, 22])
def test_read_map_fails_off_the_grids_21_points(tmp_path, count):
    grid_v = [round(0.1 + 0.05 * k, 3) for k in range(count)]
    with pytest.raises(vco_map.MapError, match=f"{count} points"):
        vco_map.read_map(write_map(tmp_path, map_lines(rows(grid_v))))


def test_vtune_grid_is_0v1_to_1v1_in_0v05_steps():
    assert list(vco_map.vtune_grid()) == pytest.approx(GRID_V, abs=1e-12)


# equivalent_vtune

def test_a_vctrl_on_a_grid_point_of_a_linear_map_gives_its_vtune():
    ideal_vtune_v = np.round(np.arange(0.3, 0.9 + 1e-9, 0.05), 3)
    ideal_vctrl_v = 0.45 + 0.3 * ideal_vtune_v
    found = vco_map.equivalent_vtune(ideal_vctrl_v, ideal_vctrl_v, ideal_vtune_v)
    assert found == pytest.approx(ideal_vtune_v, abs=1e-12)


def test_past_each_end_the_map_extends_at_that_ends_slope():
    # slopes of VCTRL on Vtune: 0.2 at the low end, 0.6 between, 0.1 at the high end
    ideal_vtune_v = [0.3, 0.4, 0.5, 0.6]
    ideal_vctrl_v = [0.50, 0.52, 0.58, 0.59]
    found = vco_map.equivalent_vtune([0.48, 0.55, 0.60], ideal_vctrl_v, ideal_vtune_v)

    # 0.3 - 0.02 / 0.2, 0.4 + 0.03 / 0.6, 0.6 + 0.01 / 0.1
    assert found == pytest.approx([0.2, 0.45, 0.7], abs=1e-12)


@pytest.mark.parametrize("ideal_vctrl_v", [[0.50, 0.53, 0.52, 0.60], [0.50, 0.52, 0.52, 0.60]],
                         ids=["falling", "flat"])
def test_an_ideal_map_that_does_not_rise_fails(ideal_vctrl_v):
    with pytest.raises(vco_map.MapError):
        vco_map.equivalent_vtune([0.55], ideal_vctrl_v, [0.3, 0.4, 0.5, 0.6])


# worst

@pytest.mark.parametrize("values, at, expected", [
    ([0.01, 0.03], [0.3, 0.4], (0.03, 0.4)),
    ([0.03, 0.01], [0.3, 0.4], (0.03, 0.3)),
    ([0.02, -0.04, 0.03], [0.3, 0.4, 0.5], (-0.04, 0.4)),
], ids=["rising", "falling", "negative"])
def test_worst_is_the_value_largest_in_magnitude_with_its_place(values, at, expected):
    assert vco_map.worst(values, at) == expected


# judge

def test_vtune_tolerance_is_the_0v05_grid():
    assert vco_map.VTUNE_TOLERANCE_V == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_vtune_error_just_past_the_tolerance_fails(sign):
    faults = vco_map.judge(figures(vtune_error_v=sign * (vco_map.VTUNE_TOLERANCE_V + 1e-4)))
    assert len(faults) == 1
    assert "Vtune" in faults[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_vtune_error_just_inside_the_tolerance_passes(sign):
    assert vco_map.judge(figures(vtune_error_v=sign * (vco_map.VTUNE_TOLERANCE_V - 1e-4))) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_load_error_just_past_the_tolerance_fails(sign):
    faults = vco_map.judge(figures(load_error_ma=sign * vco_map.LOAD_TOLERANCE_MA * 1.01))
    assert len(faults) == 1
    assert "load current" in faults[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_load_error_just_inside_the_tolerance_passes(sign):
    assert vco_map.judge(figures(load_error_ma=sign * vco_map.LOAD_TOLERANCE_MA * 0.99)) == []


def test_a_lost_pair_fails():
    faults = vco_map.judge(figures(lost_v=[0.95, 1.0]))
    assert len(faults) == 1
    assert "0.95" in faults[0]


# one corner through ngspice

def test_map_runs_at_tt(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    rc = vco_map.main(["--corners", "tt", "--run-dir", str(tmp_path), "--workers", "1"])
    out = capsys.readouterr().out
    assert rc in (0, 1)

    lines = out.splitlines()
    assert lines[0].startswith("corner vtune_error_v")
    table = [line.split() for line in lines[1:] if not line.startswith((" ", "hopline map"))]
    assert [row[0] for row in table] == ["tt"]
    assert all(math.isfinite(float(x)) for x in table[0][1:-1])
    assert len(vco_map.read_map(tmp_path / "tt" / "real" / vco_map.MAP_FILE)["vctrl_v"]) == 21


@pytest.mark.parametrize("marker", ["* pair copy\n", "@n.xvco.xbias.xmal."])
def test_a_map_bench_without_a_line_the_sizes_need_fails(marker):
    sz = {"core": {"tuning": {"reference": "pin"}, "pair": {}}, "buffer": {"tail": {"model": "sg13_lv_pmos"}}}
    text = (ROOT / vco_map.MAP_DECK).read_text()
    assert marker in text
    with pytest.raises(vco_map.MapError, match="has no"):
        vco_map.map_bench(sz, text.replace(marker, ""))


def test_the_map_bench_reads_the_pins_loop_the_pmos_tails_and_the_pairs_copy():
    sz = {"core": {"tuning": {"reference": "pin"}, "pair": {}}, "buffer": {"tail": {"model": "sg13_lv_pmos"}}}
    text = vco_map.map_bench(sz, (ROOT / vco_map.MAP_DECK).read_text())
    assert "xbias.xmal." not in text and "@n.xvco.xbias.xmar.nsg13_lv_nmos[ids]" in text
    assert "@n.xvco.xbuf.xmtp.nsg13_lv_pmos[ids]" in text
    assert f"let i_pair_copy_ma = abs({vco_map.PAIR_COPY}) * 1e3" in text


def test_a_replica_just_under_half_the_sum_is_starved():
    (fault,) = vco_map.judge(figures(share=vco_map.STARVED_SHARE - 1e-3))
    assert "pair's copy" in fault and "0.499" in fault and "Vtune 0.30 V" in fault
    assert vco_map.judge(figures(share=vco_map.STARVED_SHARE + 1e-3)) == []
