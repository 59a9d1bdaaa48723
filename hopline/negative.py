import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from hopline import corners, modes, netlist, sizes as sizes_mod, spice, stages
from hopline.tuning_map import TrialError, load_current_ma, map_at, op_at, sweep, with_load

SIZES = Path("sizes/vco.toml")

# the band's frequency grid for the least Re(Zin)
BAND_POINTS = 401

# Rf's search: a floor far under any design's, the log grid on which the least Re(Zin) must fall steadily,
# and the bisection's relative tolerance
RF_FLOOR_OHM = 1.0
RF_GRID_POINTS = 25
RF_TOLERANCE = 1e-7

# the rppd probes, 0.1 V across each as in the sweep bench; the fit is on the design length and a tenth of it
PROBE_V = 0.1
SHORT_FRACTION = 0.1
# an rppd whose resistance at a fitted length misses the line by more than this is not linear in length
FIT_TOLERANCE = 1e-3
# the design length's probe against the operating point's rf_ohm, both at 0.1 V at one corner
RF_MATCH_TOLERANCE = 1e-4

ENDS = ("low end", "high end")

# the two cuts' row keys: the gyrator alone, and with the core's load on Y
CUTS = (("alone", "rf_cut", False), ("loaded", "rf_cut_loaded", True))
PHRASES = {"alone": "the gyrator alone", "loaded": "with the load on Y"}

# the corners at which each cut's least length is read back as an Rf
REFERENCE_CORNERS = ("tt", "ss_cold_bcs")


class NegativeError(ValueError):
    pass


def gyrator_zin_ohm(op, f_hz, rf_ohm=None, loaded=False):
    """The gyrator's own Zin at X at each frequency, stamped as half_circuit stamps it, with Rf rf_ohm if given.

    Loaded, the core's PMOS load sits on Y with its gate at AC ground, as in the differential mode.
    """
    dev = modes.devices(op)
    isolbox_f = op.get("isolbox_f")
    if isolbox_f is not None and not (math.isfinite(isolbox_f) and isolbox_f > 0):
        raise modes.ModesError(f"operating point: isolbox_f = {isolbox_f} is not above zero")
    rf_ohm = op["rf_ohm"] if rf_ohm is None else rf_ohm
    load = dev["load"] if loaded else None
    return modes.gyrator(dev["m1"], dev["m2"], rf_ohm, isolbox_f, load).impedance("x", f_hz)


def least_re_ohm(op, f_hz, rf_ohm=None, loaded=False):
    return float(np.min(gyrator_zin_ohm(op, f_hz, rf_ohm, loaded).real))


def band_hz(low_ghz, high_ghz):
    return np.linspace(low_ghz * 1e9, high_ghz * 1e9, BAND_POINTS)


def rf_cut_ohm(op, f_hz, loaded=False):
    """The Rf under which Re(Zin) is above zero at every frequency of f_hz, by bisection on log Rf.

    A shunt capacitance on X leaves the sign of Re(Zin) as it is, so the isolbox's junction moves Zin but not
    the cut; M2's bulk on X does move it.
    """
    modes.devices(op)
    rf_ohm = op["rf_ohm"]
    if not rf_ohm > RF_FLOOR_OHM:
        raise NegativeError(f"Rf {rf_ohm:g} Ohm is not above the search's floor of {RF_FLOOR_OHM:g} Ohm")
    grid = np.geomspace(RF_FLOOR_OHM, rf_ohm, RF_GRID_POINTS)
    least = np.array([least_re_ohm(op, f_hz, r, loaded) for r in grid])
    if least[-1] >= 0:
        raise NegativeError(f"the least Re(Zin) in the band is {least[-1]:.4g} Ohm at the design's Rf "
                            f"{rf_ohm:.1f} Ohm, not below zero, so there is no Rf to cut to")
    if least[0] <= 0:
        raise NegativeError(f"the least Re(Zin) in the band is {least[0]:.4g} Ohm even at Rf "
                            f"{RF_FLOOR_OHM:g} Ohm, not above zero")
    rising = np.nonzero(np.diff(least) >= 0)[0]
    if rising.size:
        i = rising[0]
        raise NegativeError(f"the least Re(Zin) in the band does not fall steadily with Rf: "
                            f"{least[i]:.4g} Ohm at {grid[i]:.4g} Ohm and {least[i + 1]:.4g} Ohm at "
                            f"{grid[i + 1]:.4g} Ohm")

    # bisection between the grid's last point above zero and its first below
    k = int(np.nonzero(least <= 0)[0][0])
    low, high = math.log(grid[k - 1]), math.log(grid[k])
    while high - low > RF_TOLERANCE:
        mid = 0.5 * (low + high)
        if least_re_ohm(op, f_hz, math.exp(mid), loaded) > 0:
            low = mid
        else:
            high = mid
    return math.exp(low)


def pair_conductance_s(op, f_hz):
    """The cross-coupled pair's conductance at X in differential mode, stamped and folded as in half_circuit."""
    dev = modes.devices(op)
    if "pair" not in dev:
        return 0.0
    net = modes.Network(("x", "x_image"))
    net.mos("x", "x_image", "0", "0", dev["pair"])
    net.mos("x_image", "x", "0", "0", dev["pair"])
    net.fold("x", "x_image", -1.0)
    return float((1 / net.impedance("x", f_hz)[0]).real)


def shares(op, follower_pmos):
    """The gyrator's and the pair's conductance at X at the predicted f0, and each one's share of their sum."""
    _, found, _ = modes.solve(op, follower_pmos)
    f_ghz = found.get("f_predicted_ghz", found.get("dm_pair_ghz"))
    if f_ghz is None:
        raise NegativeError("the differential mode has no complex pair, so there is no f0")
    gyrator_s = float((1 / gyrator_zin_ohm(op, f_ghz * 1e9)[0]).real)
    pair_s = pair_conductance_s(op, f_ghz * 1e9)
    total_s = gyrator_s + pair_s
    if not total_s < 0:
        raise NegativeError(f"the gyrator ({gyrator_s * 1e3:.4g} mS) and the pair ({pair_s * 1e3:.4g} mS) "
                            f"give no negative conductance at X at {f_ghz:.4g} GHz")
    return {"f0_ghz": f_ghz, "gyrator_ms": gyrator_s * 1e3, "pair_ms": pair_s * 1e3, "total_ms": total_s * 1e3,
            "gyrator_share": gyrator_s / total_s, "pair_share": pair_s / total_s,
            "pair": "pair" in modes.devices(op)}


def rppd_deck(corner, rf, lengths_um):
    lines = ["negative_rppd: the feedback rppd alone at several lengths, 0.1 V across each",
             corners.header(corner).rstrip("\n")]
    for i, l_um in enumerate(lengths_um):
        lines += [f"xprobe{i} probe{i} 0 0 rppd w={rf['w_um']:g}u l={l_um:.9g}u b={rf['b']}",
                  f"vprobe{i} probe{i} 0 {PROBE_V:g}"]
    lines += [".control", "set num_threads=1", "option numdgt=9", "op"]
    for i in range(len(lengths_um)):
        lines += [f"let r{i} = {PROBE_V:g} / abs(i(vprobe{i}))", f'echo "r{i} = $&r{i}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rppd_ohm(corner, rf, lengths_um, folder):
    """The rppd's resistance at each length, from ngspice at the corner."""
    names = tuple(f"r{i}" for i in range(len(lengths_um)))
    found = spice.run(rppd_deck(corner, rf, lengths_um), folder, names)
    return [found[n] for n in names]


def rppd_line(corner, rf, rf_ohm, folder):
    """(end_ohm, ohm_per_um): the rppd's resistance against its length at the corner, through the design
    length and a tenth of it, the design length's checked against the operating point's rf_ohm."""
    long_um = rf["l_um"]
    short_um = SHORT_FRACTION * long_um
    long_ohm, short_ohm = rppd_ohm(corner, rf, (long_um, short_um), folder)
    if abs(long_ohm / rf_ohm - 1) > RF_MATCH_TOLERANCE:
        raise NegativeError(f"the rppd probe reads {long_ohm:.2f} Ohm at {long_um:g} um against the operating "
                            f"point's {rf_ohm:.2f} Ohm")
    slope = (long_ohm - short_ohm) / (long_um - short_um)
    if not slope > 0:
        raise NegativeError(f"the rppd's resistance does not rise with length ({short_ohm:.2f} Ohm at "
                            f"{short_um:g} um, {long_ohm:.2f} Ohm at {long_um:g} um)")
    return long_ohm - slope * long_um, slope


def corner_figures(corner, sz, source, folder, f_hz):
    """Each point's Rf and both cuts' Rf and length, the rppd line, and the shares at the map's ends."""
    folder = Path(folder)
    follower_pmos = sz["buffer"]["follower"]["model"] == netlist.PMOS
    try:
        i_load_ma = load_current_ma(corner, sz, source, folder)
        sz = with_load(sz, i_load_ma)
        swept = sweep(corner, sz, source, folder)
        vctrl, vvar = map_at(sz, swept, [v for _, v in stages.CHEAP_POINTS_V])
    except ValueError as err:
        raise NegativeError(f"the map: {err}") from None

    rows, end_shares = [], {}
    for (point, _), v, w in zip(stages.CHEAP_POINTS_V, vctrl, vvar):
        op = op_at(swept, v, w)
        try:
            row = {"point": point, "rf_ohm": op["rf_ohm"]}
            for _, key, loaded in CUTS:
                row[f"{key}_ohm"] = rf_cut_ohm(op, f_hz, loaded)
            rows.append(row)
            if point in ENDS:
                end_shares[point] = shares(op, follower_pmos)
        except (NegativeError, modes.ModesError, np.linalg.LinAlgError) as err:
            raise NegativeError(f"{point}: {err}") from None

    # the rppd line, then each cut length read back through ngspice
    rf = sz["gyrator"]["rf"]
    end_ohm, ohm_per_um = rppd_line(corner, rf, rows[0]["rf_ohm"], folder / "rppd")
    for row in rows:
        for _, key, _ in CUTS:
            row[f"{key}_l_um"] = (row[f"{key}_ohm"] - end_ohm) / ohm_per_um
    drawn = [(row, key) for row in rows for _, key, _ in CUTS if row[f"{key}_l_um"] > 0]
    read_back = rppd_ohm(corner, rf, [row[f"{key}_l_um"] for row, key in drawn], folder / "rppd") if drawn else []
    for (row, key), ohm in zip(drawn, read_back):
        if abs(ohm / row[f"{key}_ohm"] - 1) > FIT_TOLERANCE:
            raise NegativeError(f"{row['point']}: the rppd at the fitted {row[f'{key}_l_um']:.4f} um reads "
                                f"{ohm:.2f} Ohm, not the cut {row[f'{key}_ohm']:.2f} Ohm, so it is not linear in "
                                f"length")
    return {"rows": rows, "end_ohm": end_ohm, "ohm_per_um": ohm_per_um, "shares": end_shares}


def _corner_job(job):
    corner, sz, source, folder, f_hz = job
    try:
        return corner_figures(corner, sz, source, folder, f_hz)
    except (NegativeError, TrialError, spice.SpiceError, corners.CornerError) as err:
        return f"{corner.name}: {err}"


def least(rows, key="rf_cut"):
    """(length_um, corner, point) of the least cut length under key over (corner, row) pairs; the first on a tie.

    A cut Rf under the rppd's end resistance has a length at or below zero on the line, which ranks it below
    every length that can be drawn.
    """
    best = None
    for name, row in rows:
        if best is None or row[f"{key}_l_um"] < best[0]:
            best = (row[f"{key}_l_um"], name, row["point"])
    if best is None:
        raise NegativeError("no points")
    return best


def _length(l_um):
    return f"{l_um:.4f}" if l_um > 0 else "none"


def _ohm(value):
    return "none" if value is None else f"{value:.1f}"


def reference_ohm(results, all_corners, rf, folder):
    """{cut: {corner: Rf}}: the rppd at each cut's least length at each reference corner, None where the least
    length cannot be drawn."""
    every = [(name, row) for name, figures in results.items() for row in figures["rows"]]
    lengths_um = {label: least(every, key)[0] for label, key, _ in CUTS}
    drawn = [label for label in lengths_um if lengths_um[label] > 0]
    out = {label: dict.fromkeys(REFERENCE_CORNERS) for label in lengths_um}
    for name in REFERENCE_CORNERS:
        if drawn:
            found = rppd_ohm(all_corners[name], rf, [lengths_um[label] for label in drawn], Path(folder) / name)
            for label, ohm in zip(drawn, found):
                out[label][name] = ohm
    return out


def _undrawn(w, results, every, key, phrase):
    """Notes the points whose cut Rf under key is under the end resistance; True when there are none."""
    undrawn = [(name, row) for name, row in every if not row[f"{key}_l_um"] > 0]
    if not undrawn:
        return True
    w(f"\n{len(undrawn)} points have a cut Rf, {phrase}, under the rppd's end resistance, so that no length "
      f"of rppd of this width has it\n")
    for name, row in undrawn:
        w(f"  {name}, {row['point']}: cut Rf {row[f'{key}_ohm']:.1f} Ohm, end resistance "
          f"{results[name]['end_ohm']:.1f} Ohm\n")
    drawn = [(name, row) for name, row in every if row[f"{key}_l_um"] > 0]
    if drawn:
        length_um, name, point = least(drawn, key)
        w(f"least cut length of the other points, {phrase}: {length_um:.4f} um ({name}, {point})\n")
    return False


def report(results, reference, out=None):
    """The tables; False when some point's cut Rf, alone or loaded, is under the rppd's end resistance, so
    that no length has it."""
    w = (out or sys.stdout).write
    w(f"{'corner':<13} {'point':<14} {'rf_ohm':>9} {'rf_cut_ohm':>11} {'rf_cut_l_um':>12} "
      f"{'rf_cut_loaded_ohm':>18} {'rf_cut_loaded_l_um':>19}\n")
    for name, figures in results.items():
        for row in figures["rows"]:
            w(f"{name:<13} {row['point']:<14} {row['rf_ohm']:>9.1f} {row['rf_cut_ohm']:>11.1f} "
              f"{_length(row['rf_cut_l_um']):>12} {row['rf_cut_loaded_ohm']:>18.1f} "
              f"{_length(row['rf_cut_loaded_l_um']):>19}\n")
    every = [(name, row) for name, figures in results.items() for row in figures["rows"]]
    drawable = [_undrawn(w, results, every, key, PHRASES[title]) for title, key, _ in CUTS]

    w("\nrppd of Rf against its length at each corner\n")
    w(f"{'corner':<13} {'end_ohm':>9} {'ohm_per_um':>11}\n")
    for name, figures in results.items():
        w(f"{name:<13} {figures['end_ohm']:>9.2f} {figures['ohm_per_um']:>11.3f}\n")

    w("\nconductance at X in differential mode at the predicted f0, at the map's ends, the gyrator alone\n")
    w(f"{'corner':<13} {'point':<9} {'f0_ghz':>7} {'gyrator_ms':>11} {'pair_ms':>8} {'total_ms':>9} "
      f"{'gyrator_share':>14} {'pair_share':>11}\n")
    for name, figures in results.items():
        for point in ENDS:
            s = figures["shares"][point]
            pair_ms, pair_share = ((f"{s['pair_ms']:.4f}", f"{s['pair_share']:.3f}") if s["pair"]
                                   else ("none", "none"))
            w(f"{name:<13} {point:<9} {s['f0_ghz']:>7.4f} {s['gyrator_ms']:>11.4f} {pair_ms:>8} "
              f"{s['total_ms']:>9.4f} {s['gyrator_share']:>14.3f} {pair_share:>11}\n")

    # summary
    w("\nRf of the sizes file's rppd drawn at each cut's least length\n")
    w(f"{'cut':<8} {'least_l_um':>10}" + "".join(f" {name + '_ohm':>16}" for name in REFERENCE_CORNERS) + "\n")
    for title, key, _ in CUTS:
        ohms = "".join(f" {_ohm(reference[title][name]):>16}" for name in REFERENCE_CORNERS)
        w(f"{title:<8} {_length(least(every, key)[0]):>10}{ohms}\n")
    length_um, name, point = least(every)
    w(f"\nrf_cut_least_l_um = {_length(length_um)} ({name}, {point})\n")
    length_um, name, point = least(every, "rf_cut_loaded")
    row = next(row for n, row in every if n == name and row["point"] == point)
    w(f"rf_cut_loaded_least_l_um = {_length(length_um)} ({name}, {point}), {row['rf_cut_loaded_ohm']:.1f} Ohm\n")
    return all(drawable)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline negative",
                                 description="The Rf under which the gyrator's Re(Zin) at X is above zero over the "
                                             "whole band, alone and with the core's load on Y, at every corner and "
                                             "point of the map, as an rppd length, and the gyrator's and the pair's "
                                             "shares of the negative conductance at X at the map's ends.",
                                 epilog="Exit status 1 when a point cannot be computed, 2 on input that cannot be "
                                        "read, 3 when some point's cut Rf, alone or loaded, is under the rppd's end "
                                        "resistance.")
    ap.add_argument("--sizes", default=str(SIZES))
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--config", default=str(corners.CONFIG))
    ap.add_argument("--corners", nargs="+", help="a subset of the limits file's corners")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--run-dir", default="build/negative")
    args = ap.parse_args(argv)

    try:
        source = Path(args.sizes).as_posix()
        sz = sizes_mod.check(sizes_mod.load(args.sizes), source)
        _, all_corners = corners.load(args.limits)
        names = args.corners or list(all_corners)
        unknown = [n for n in names + list(REFERENCE_CORNERS) if n not in all_corners]
        if unknown:
            raise corners.CornerError(f"{args.limits}: no corner named {', '.join(unknown)}")
        found_limits = stages.limits(args.config)
        if args.workers < 1:
            raise NegativeError(f"--workers {args.workers}: at least one worker")
    except (sizes_mod.SizesError, corners.CornerError, NegativeError) as err:
        print(f"hopline negative: {err}", file=sys.stderr)
        return 2

    f_hz = band_hz(found_limits["band_low_ghz"], found_limits["band_high_ghz"])
    run_dir = Path(args.run_dir)
    jobs = [(all_corners[n], sz, source, run_dir / "corners" / n, f_hz) for n in names]
    if args.workers > 1:
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(_corner_job, jobs))
    else:
        results = [_corner_job(job) for job in jobs]

    errors = [r for r in results if isinstance(r, str)]
    print(f"hopline negative: gyrator of {source}, band {found_limits['band_low_ghz']:g} to "
          f"{found_limits['band_high_ghz']:g} GHz; run folder {run_dir}")
    if errors:
        for error in errors:
            print(f"hopline negative: {error}", file=sys.stderr)
        return 1
    results = dict(zip(names, results))
    try:
        reference = reference_ohm(results, all_corners, sz["gyrator"]["rf"], run_dir / "reference")
    except spice.SpiceError as err:
        print(f"hopline negative: the rppd at the least cut lengths: {err}", file=sys.stderr)
        return 1
    return 0 if report(results, reference) else modes.VERDICT_FAIL
