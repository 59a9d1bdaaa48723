import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from hopline import bench, corners, modes, netlist, sizes as sizes_mod, spice, tuning_bench, tuning_map
from hopline.stages import GRID_STEP_V

MAP_DECK = Path("benches/vco_map.sp")
SIZES = Path("sizes/vco.toml")
MAP_FILE = "map.txt"
COLUMNS = ("vctrl_v", "i_load_ma", "i_tail_ma", "i_replica_ma", "i_vtune_na", "i_load_sink_ma", "i_pair_copy_ma")
PAIR_COPY = "@n.xvco.xtune.xmpr.nsg13_lv_nmos[ids]"

# The loop judges the map on its 0.05 V grid, so the real map may stand off the ideal by less than one step
# of Vtune; the load current by less than one step of the loop's sweep of it.
VTUNE_TOLERANCE_V = GRID_STEP_V
LOAD_TOLERANCE_MA = (tuning_map.LOAD_STOP_MA - tuning_map.LOAD_START_MA) / tuning_map.LOAD_STEPS

# The pair's copy is taken out of the replica, so an over-large copy starves the tuning source; the loop's map
# leaves it 63 to 74% of M2's current at the low end, and under half would be a copy off by half its value.
STARVED_SHARE = 0.5


class MapError(RuntimeError):
    pass


def vtune_grid():
    return np.array(tuning_bench.VTUNE_V)


def read_map(path, extra=()):
    """The bench's columns over the sweep, and any extra ones asked for; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise MapError(f"{path}: the bench wrote no map")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MapError(f"{path}: empty")
    header = lines[0]
    missing = [c for c in COLUMNS + tuple(extra) if c not in header]
    if missing:
        raise MapError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise MapError(f"{path}: line {number} is not numbers: {' '.join(fields)}") from None
        if len(values) != len(header) or not all(math.isfinite(v) for v in values):
            raise MapError(f"{path}: line {number} has {len(values)} fields or a value that is not finite")
        rows.append(values)
    grid = vtune_grid()
    if len(rows) != len(grid):
        raise MapError(f"{path}: {len(rows)} points, not the grid's {len(grid)}")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in COLUMNS + tuple(extra)}


def equivalent_vtune(vctrl_v, ideal_vctrl_v, ideal_vtune_v):
    """Where on the ideal map, inside its ends, each VCTRL lies; past an end, at that end's slope."""
    ideal_vctrl_v, ideal_vtune_v = np.asarray(ideal_vctrl_v, float), np.asarray(ideal_vtune_v, float)
    if len(ideal_vctrl_v) < 2 or np.any(np.diff(ideal_vctrl_v) <= 0):
        raise MapError("the ideal map's VCTRL does not rise with Vtune, so no Vtune stands for a VCTRL")
    low_slope = (ideal_vctrl_v[1] - ideal_vctrl_v[0]) / (ideal_vtune_v[1] - ideal_vtune_v[0])
    high_slope = (ideal_vctrl_v[-1] - ideal_vctrl_v[-2]) / (ideal_vtune_v[-1] - ideal_vtune_v[-2])
    out = []
    for v in np.atleast_1d(vctrl_v):
        if v < ideal_vctrl_v[0]:
            out.append(ideal_vtune_v[0] - (ideal_vctrl_v[0] - v) / low_slope)
        elif v > ideal_vctrl_v[-1]:
            out.append(ideal_vtune_v[-1] + (v - ideal_vctrl_v[-1]) / high_slope)
        else:
            out.append(float(np.interp(v, ideal_vctrl_v, ideal_vtune_v)))
    return np.array(out)


def worst(values, at):
    """(value, where) of the value largest in magnitude, the first on a tie."""
    values = np.asarray(values, float)
    k = int(np.argmax(np.abs(values)))
    return float(values[k]), float(at[k])


def judge(figures):
    """Faults of one corner's comparison, against the loop's own grid."""
    faults = [f"{name} is not a number" for name in ("vtune_error_v", "load_error_ma")
              if not math.isfinite(figures[name])]
    if abs(figures["vtune_error_v"]) > VTUNE_TOLERANCE_V:
        faults.append(f"VCTRL stands for Vtune {figures['vtune_error_v']:+.3f} V off at Vtune "
                      f"{figures['vtune_error_at_v']:.2f} V, over {VTUNE_TOLERANCE_V:g} V")
    if abs(figures["load_error_ma"]) > LOAD_TOLERANCE_MA:
        faults.append(f"load current {figures['load_error_ma'] * 1e3:+.1f} uA off the ideal at Vtune "
                      f"{figures['load_error_at_v']:.2f} V, over {LOAD_TOLERANCE_MA * 1e3:.1f} uA")
    if figures["replica_share_min"] < STARVED_SHARE:
        faults.append(f"the pair's copy leaves the replica {figures['replica_share_min']:.3f} of their sum at "
                      f"Vtune {figures['replica_share_at_v']:.2f} V, under {STARVED_SHARE:g}")
    if figures.get("lost_v"):
        faults.append(f"no growing differential pair with the real map at Vtune "
                      f"{', '.join(f'{v:.2f}' for v in figures['lost_v'])} V, where the ideal map has one")
    return faults


def _predicted_ghz(corner, sz, source, folder, i_load_ma, vctrl_v, follower_pmos):
    swept = tuning_map.sweep(corner, tuning_map.with_load(sz, i_load_ma), source, folder)
    out = []
    for v in vctrl_v:
        _, found, _ = modes.solve(tuning_map.op_at(swept, float(v)), follower_pmos)
        out.append(found.get("f_predicted_ghz", math.nan) if found.get("dm_growth_per_ns", 0) > 0 else math.nan)
    return np.array(out)


def map_bench(sz, bench_text):
    """The map's bench for these sizes: the tails' device, the loads' loop and the pair's copy follow them."""
    markers = ("* pair copy\n", "* pair copy current\n", "@n.xvco.xbuf.xmtp.nsg13_lv_nmos", "@n.xvco.xbias.xmal.")
    for marker in markers:
        if marker not in bench_text:
            raise MapError(f"the map's deck has no {marker.strip()!r}")
    bench_text = bench_text.replace("@n.xvco.xbuf.xmtp.nsg13_lv_nmos",
                                    f"@n.xvco.xbuf.xmtp.n{sz['buffer']['tail']['model']}")
    # the pin's one loop feeds the loads
    if sz["core"]["tuning"]["reference"] == "pin":
        bench_text = bench_text.replace("@n.xvco.xbias.xmal.", "@n.xvco.xbias.xmar.")
    if "pair" in sz["core"]:
        bench_text = bench_text.replace("* pair copy\n", f"+ {PAIR_COPY}\n")
        bench_text = bench_text.replace("* pair copy current\n", f"let i_pair_copy_ma = abs({PAIR_COPY}) * 1e3\n")
    else:
        bench_text = bench_text.replace("* pair copy\n", "")
        bench_text = bench_text.replace("* pair copy current\n", "let i_pair_copy_ma = vctrl_v * 0\n")
    return bench_text


def deck(corner, sz, source, rbias_ohm, bench_text):
    try:
        return bench.deck(corner, sz, source, bench_text,
                          [("rbias", f"{rbias_ohm:g}"), ("c_load", f"{modes.C_LOAD_F:g}")])
    except bench.BenchError as err:
        raise MapError(str(err)) from None


def compare_corner(job):
    """One corner: the real map from the bench against the ideal map of the sizing benches."""
    corner, sz, source, folder = job
    folder = Path(folder)
    grid = vtune_grid()
    spice.run(deck(corner, sz, source, sz["core"]["tuning"]["rbias_ohm"], map_bench(sz, MAP_DECK.read_text())),
              folder / "real",
              ("map_points",))
    real = read_map(folder / "real" / MAP_FILE)

    # ideal map
    i_load_ma = tuning_map.load_current_ma(corner, sz, source, folder / "ideal")
    swept = tuning_map.sweep(corner, tuning_map.with_load(sz, i_load_ma), source, folder / "ideal")
    map_vtune = np.round(np.arange(tuning_map.MAP_LOW_V, tuning_map.MAP_HIGH_V + 1e-9, GRID_STEP_V), 3)
    ideal_vctrl, _ = tuning_map.map_at(sz, swept, map_vtune)
    ideal_share = 1.0 - tuning_map.pair_share(swept, ideal_vctrl[:1])[0]
    ideal_full = np.interp(np.clip(grid, tuning_map.MAP_LOW_V, tuning_map.MAP_HIGH_V), map_vtune, ideal_vctrl)

    error_v = equivalent_vtune(real["vctrl_v"], ideal_vctrl, map_vtune) - np.clip(grid, tuning_map.MAP_LOW_V,
                                                                                  tuning_map.MAP_HIGH_V)
    vtune_error_v, vtune_error_at_v = worst(error_v, grid)
    # The bias sets the loads' current through the core's mirror; the load device's own current falls once it
    # leaves saturation at the top of the map, as it does in the ideal benches.
    i_load_set_ma = real["i_load_sink_ma"] * sz["core"]["load"]["w_um"] / sz["core"]["mirror"]["w_um"]
    load_error_ma, load_error_at_v = worst(i_load_set_ma - i_load_ma, grid)
    share = real["i_replica_ma"] / (real["i_replica_ma"] + real["i_pair_copy_ma"])
    least = int(np.argmin(share))

    # frequency each map predicts
    follower_pmos = sz["buffer"]["follower"]["model"] == netlist.PMOS
    f_ideal = _predicted_ghz(corner, sz, source, folder / "ideal", i_load_ma, ideal_full, follower_pmos)
    f_real = _predicted_ghz(corner, sz, source, folder / "real_op", float(np.mean(i_load_set_ma)),
                            real["vctrl_v"], follower_pmos)
    both = np.isfinite(f_real) & np.isfinite(f_ideal)
    df_mhz, df_at_v = worst((f_real - f_ideal)[both] * 1e3, grid[both]) if both.any() else (math.nan, math.nan)
    lost_v = [float(v) for v, r, i in zip(grid, f_real, f_ideal) if math.isfinite(i) and not math.isfinite(r)]
    figures = {"vtune_error_v": vtune_error_v, "vtune_error_at_v": vtune_error_at_v,
               "vctrl_error_mv": worst((real["vctrl_v"] - ideal_full) * 1e3, grid)[0],
               "load_error_ma": load_error_ma, "load_error_at_v": load_error_at_v, "i_load_ideal_ma": i_load_ma,
               "i_tail_ma": float(np.mean(real["i_tail_ma"])), "i_vtune_max_na": float(np.max(real["i_vtune_na"])),
               "df_mhz": df_mhz, "df_at_v": df_at_v, "lost_v": lost_v,
               "replica_share_min": float(share[least]), "replica_share_at_v": float(grid[least]),
               "ideal_share_low": ideal_share}
    return corner.name, figures, judge(figures)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline map",
                                 description="The VCO's real map, from its bias and tuning amplifier, against the "
                                             "ideal map of the sizing benches at each corner.")
    ap.add_argument("--sizes", default=str(SIZES))
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--corners", nargs="+", help="a subset of the limits file's corners")
    ap.add_argument("--run-dir", default="build/vco_map")
    ap.add_argument("--workers", type=int, default=8)
    args = ap.parse_args(argv)
    try:
        sz = sizes_mod.load(args.sizes)
        _, all_corners = corners.load(args.limits)
        chosen = [all_corners[n] for n in args.corners] if args.corners else list(all_corners.values())
    except (sizes_mod.SizesError, corners.CornerError) as err:
        print(f"hopline map: {err}", file=sys.stderr)
        return 2
    except KeyError as err:
        print(f"hopline map: no corner {err} in {args.limits}", file=sys.stderr)
        return 2
    jobs = [(c, sz, args.sizes, Path(args.run_dir, c.name)) for c in chosen]
    try:
        with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(jobs)))) as pool:
            results = list(pool.map(compare_corner, jobs))
    except (MapError, spice.SpiceError, tuning_map.TrialError, modes.ModesError, ValueError) as err:
        print(f"hopline map: {err}", file=sys.stderr)
        return 2

    print("corner vtune_error_v at_v vctrl_error_mv load_error_ua i_load_ideal_ma i_tail_ma i_vtune_max_na "
          "df_mhz at_v replica_share_min ideal_share_low verdict")
    failed = 0
    for name, f, faults in results:
        failed += bool(faults)
        print(f"{name} {f['vtune_error_v']:+.3f} {f['vtune_error_at_v']:.2f} {f['vctrl_error_mv']:+.1f} "
              f"{f['load_error_ma'] * 1e3:+.1f} {f['i_load_ideal_ma']:.4f} {f['i_tail_ma']:.3f} "
              f"{f['i_vtune_max_na']:.3f} {f['df_mhz']:+.1f} {f['df_at_v']:.2f} {f['replica_share_min']:.3f} "
              f"{f['ideal_share_low']:.3f} {'FAIL' if faults else 'PASS'}")
        for fault in faults:
            print(f"  {name}: {fault}")
    print(f"hopline map: {len(results) - failed} of {len(results)} corners within the loop's grid")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
