import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from hopline import band, core, corners, modes, netlist, spice, trace
from hopline.tuning_map import (MAP_HIGH_V, MAP_LOW_V, TrialError, load_current_ma, map_at, margins_v, op_at,
                                sweep, swung_margins_v, with_load)

TRAN_DECK = Path("benches/size_tran.sp")

# The map on sign-off's 0.05 V grid. A varactor's capacitance can fall steeply between two coarser points,
# which hides a KVCO ratio over the row, and a large varactor at high current can grow a common mode
# between them.
GRID_STEP_V = 0.05
MAP_GRID_V = tuple(round(MAP_LOW_V + i * GRID_STEP_V, 2)
                   for i in range(round((MAP_HIGH_V - MAP_LOW_V) / GRID_STEP_V) + 1))

# the transient's points; 0.1 and 1.1 V carry the currents of 0.3 and 0.9 V, where the map is held
TRAN_VTUNE_V = (0.1,) + MAP_GRID_V[1:-1] + (1.1,)
CURVE_VTUNE_V = (0.1,) + MAP_GRID_V + (1.1,)

# the cheap stage's points, every point of the map's grid
CHEAP_POINTS_V = tuple((("low end" if v == MAP_LOW_V else "high end" if v == MAP_HIGH_V else f"Vtune {v:.2f} V"),
                        v) for v in MAP_GRID_V)

# a point whose swing moves by this much across its window has not settled
SETTLE_LIMIT_PCT = 1.0

# the transient: the first point held for R21's settling, then each later point
FIRST_HOLD_NS, HOLD_NS, WINDOW_NS, RAMP_NS = 100.0, 30.0, 20.0, 1.0
IC_MV = 40

# The predicted frequency runs under 1% above a kicked transient in small signal and above the settled
# oscillation by 13% on the first sizes ("The oscillation modes of the core") and by 21 to 29% at the map's
# low end on a core with a cross-coupled pair ("The sizing loop"). A prediction above the band's low edge is
# therefore no fault; past this slack it ranks a pruned trial lower. One below the high edge is a fault,
# since the settled oscillation runs lower still.
PREDICTED_LOW_SLACK = 1.15

# a score for a trial that does not oscillate somewhere, below any row's margin
NO_OSCILLATION = -2.0
# a row's margin is held here, so that a KVCO ratio of 1000 (-332) cannot rank below no oscillation
ROW_FLOOR = -1.0

# the cheap stage's shortfalls are normalised by these; an unreachable map counts as a wide miss
SIGMA_SCALE_PER_NS = 1.0
MARGIN_SCALE_V = 0.1
UNREACHABLE_VIOLATION = 4.0

# rows the score is taken over: (row, figure, bound)
ROWS = (("band_pump_low_ghz", "f_min_pump_ghz", "max"), ("band_pump_high_ghz", "f_max_pump_ghz", "min"),
        ("band_low_ghz", "f_min_ghz", "max"), ("band_high_ghz", "f_max_ghz", "min"),
        ("swing_mvpp", "swing_min_mvpp", "min"), ("core_current_ma", "i_core_max_ma", "max"),
        ("kvco_ratio", "kvco_ratio", "max"), ("cm_ratio", "cm_ratio_max", "max"))
BAND_ROWS = ("band_pump_low_ghz", "band_pump_high_ghz", "band_low_ghz", "band_high_ghz")


def cheap(corner, sz, source, folder, low_ghz, high_ghz, cm_decay_max_ns, swing_min_mvpp):
    """The cheap stage at one corner: (faults, figures) from the sweeps and the modes at every point of
    the map's grid.

    figures["violation"] sums each check's shortfall, normalised, so that a pruned trial tells the sampler
    how far it missed. Saturation margins, at DC and less the peak swing at each device's node with the swing
    row's least swing at X, are reported and count in the shortfall but are no fault: a design whose tuning
    source is out of saturation at DC can meet every row of the transient stage.
    """
    # the row's differential swing at XP - XN puts a quarter of it, peak, on each X
    peak_x_v = swing_min_mvpp / 4 * 1e-3
    follower_pmos = sz["buffer"]["follower"]["model"] == netlist.PMOS
    try:
        i_load_ma = load_current_ma(corner, sz, source, folder)
    except ValueError as err:
        return [f"{corner.name}: {err}"], {"violation": UNREACHABLE_VIOLATION}
    sz = with_load(sz, i_load_ma)
    swept = sweep(corner, sz, source, folder)
    try:
        vctrl, vvar = map_at(sz, swept, [v for _, v in CHEAP_POINTS_V])
        tran_vctrl, tran_vvar = map_at(sz, swept, TRAN_VTUNE_V)
    except ValueError as err:
        return [f"{corner.name}: {err}"], {"violation": UNREACHABLE_VIOLATION}
    faults, point_shortfalls, edge_shortfalls = [], [], []
    figures = {"vctrl_v": vctrl, "vvar_v": vvar, "tran_vctrl_v": tran_vctrl, "tran_vvar_v": tran_vvar,
               "i_load_ma": i_load_ma, "vx_ic_v": float(np.interp(tran_vctrl[0], swept["vctrl_v"], swept["vx_v"]))}
    for (point, _), v, w in zip(CHEAP_POINTS_V, vctrl, vvar):
        op = op_at(swept, v, w)
        end = point.split()[0] if point.endswith(" end") else None
        if "varactor_f" in op and end:
            figures[f"varactor_{end}_ff"] = op["varactor_f"] * 1e15
        try:
            _, found, problems = modes.solve(op, follower_pmos)
        except (modes.ModesError, np.linalg.LinAlgError) as err:
            raise TrialError(f"{corner.name}: modes at the {_at(point)}: {err}") from None
        faults += [f"{corner.name}, {_at(point)}: {p}" for p in problems]
        decay_ns = found["cm_decay_ns"]
        figures["cm_decay_max_ns"] = max(figures.get("cm_decay_max_ns", 0.0), decay_ns)
        if decay_ns > cm_decay_max_ns and not found["cm_sigma_per_ns"] >= 0:
            faults.append(f"{corner.name}, {_at(point)}: common mode: decays tenfold in {decay_ns:.1f} ns, "
                          f"over {cm_decay_max_ns:g} ns")
        margins = margins_v(op)
        swung = swung_margins_v(margins, found, peak_x_v) if "dm_y_over_x" in found else margins
        for kind, values in (("margin", margins), ("swung_margin", swung)):
            least = min(values, key=values.get)
            if values[least] < figures.get(f"least_{kind}_v", math.inf):
                figures[f"least_{kind}_v"], figures[f"least_{kind}_device"] = values[least], f"{least}, {_at(point)}"
            if end:
                figures[f"least_{kind}_{end}_v"], figures[f"least_{kind}_{end}_device"] = values[least], least
        f = found.get("f_predicted_ghz")
        if f is not None and end:
            figures[f"f_predicted_{end}_ghz"] = f
            if point == "high end" and f < high_ghz:
                faults.append(f"{corner.name}: predicted f0 at the map's high end {f:.3f} GHz is below "
                              f"{high_ghz:g} GHz")

        # shortfalls: the differential pair's damping, the common mode's growth and decay, saturation with
        # the swing, and the frequency at the ends
        f_pair = found.get("dm_pair_ghz", 0.0)
        point_shortfalls.append(sum(max(0.0, x) for x in (
            -found.get("dm_pair_sigma_per_ns", -1.0) / SIGMA_SCALE_PER_NS, found["cm_sigma_per_ns"] / SIGMA_SCALE_PER_NS,
            min(1.0, (decay_ns - cm_decay_max_ns) / cm_decay_max_ns), -min(swung.values()) / MARGIN_SCALE_V)))
        if point == "low end":
            edge_shortfalls.append((f_pair - low_ghz * PREDICTED_LOW_SLACK) / low_ghz)
        elif point == "high end":
            edge_shortfalls.append((high_ghz - f_pair) / high_ghz)

    # the points' shortfalls averaged, so that the grid's fineness does not outweigh the frequency
    figures["violation"] = float(np.mean(point_shortfalls) + sum(max(0.0, x) for x in edge_shortfalls))
    return faults, figures


def _at(point):
    return point if point.startswith("Vtune") else f"map's {point}"


def _pwl(points):
    """A held level at each point, the first held FIRST_HOLD_NS and each later HOLD_NS, with RAMP_NS ramps."""
    pwl, t_ns = [], 0.0
    for i, v in enumerate(points):
        pwl.append(f"{t_ns + RAMP_NS:g}n {v:.6g}" if i else f"0 {v:.6g}")
        t_ns += FIRST_HOLD_NS if i == 0 else HOLD_NS
        pwl.append(f"{t_ns:g}n {v:.6g}")
    return f"pwl({' '.join(pwl)})", t_ns


def tran_deck(corner, sz, source, vctrl_points_v, vx_ic_v, vvar_points_v):
    text = TRAN_DECK.read_text()
    for line in ("* tuning steps", "* transient"):
        if line not in text:
            raise TrialError(f"{TRAN_DECK}: no '{line}' line")
    if len(vvar_points_v) != len(vctrl_points_v):
        raise TrialError(f"{len(vctrl_points_v)} VCTRL points against {len(vvar_points_v)} VVAR points")
    vctrl, t_ns = _pwl(vctrl_points_v)
    vvar, _ = _pwl(vvar_points_v)
    text = text.replace("* tuning steps", f"vctrl vctrl 0 {vctrl}\nvvar vvar 0 {vvar}")
    text = text.replace("* transient", f"tran 5p {t_ns:g}n")
    deck = core.deck(corner, sz, source, vctrl_points_v[0], text, vvar_points_v[0])
    # core.deck puts the core bench's .ic level in; this bench starts from the operating point's X
    return deck.replace(f".param vx_ic={core.VX_IC_V:g} ", f".param vx_ic={vx_ic_v:.6g} ", 1), t_ns


def windows_ns(count):
    """(start, end) of each point's window, the last WINDOW_NS of its hold."""
    out, t = [], 0.0
    for i in range(count):
        t += FIRST_HOLD_NS if i == 0 else HOLD_NS
        out.append((t - WINDOW_NS, t))
    return out


def transient(corner, sz, source, folder, vctrl_points_v, vx_ic_v, vvar_points_v):
    """Each point's trace figures from one transient through the map."""
    text, _ = tran_deck(corner, sz, source, vctrl_points_v, vx_ic_v, vvar_points_v)
    try:
        spice.run(text, folder, ("i_core_mean_ma",))
        columns = trace.read(Path(folder) / "size_tran.dat")
    except (spice.SpiceError, trace.TraceError) as err:
        raise TrialError(f"{corner.name}: transient: {err}") from None
    points = []
    for start_ns, end_ns in windows_ns(len(vctrl_points_v)):
        keep = (columns["time"] >= start_ns * 1e-9) & (columns["time"] < end_ns * 1e-9)
        points.append(trace.figures({name: values[keep] for name, values in columns.items()}))
    return points


def corner_figures(points):
    """A corner's figures from the transient's points at TRAN_VTUNE_V, as the rows name them."""
    f = [p.get("f0_ghz") for p in points]
    oscillates = all(p["oscillates"] for p in points)
    out = {"oscillates": oscillates,
           "swing_points_mvpp": [p["swing_mvpp"] for p in points],
           "swing_min_mvpp": min(p["swing_mvpp"] for p in points),
           "i_core_max_ma": max(p["i_core_ma"] for p in points),
           "cm_ratio_max": max(p["cm_ratio"] for p in points),
           "settle_max_pct": max(abs(p["settle_pct"]) for p in points)}
    if oscillates:
        by_vtune = dict(zip(TRAN_VTUNE_V, f))
        by_vtune[MAP_LOW_V], by_vtune[MAP_HIGH_V] = by_vtune[0.1], by_vtune[1.1]
        out["curve"] = [by_vtune[v] for v in CURVE_VTUNE_V]
    return out


def curve(figures):
    n = len(CURVE_VTUNE_V)
    return band.check("corner", {"vtune_v": list(CURVE_VTUNE_V), "f_ghz": figures["curve"],
                                 "swing_mvpp": [figures["swing_min_mvpp"]] * n,
                                 "i_core_ma": [figures["i_core_max_ma"]] * n})


def score(per_corner, limits, weights):
    """(score, worst corner, {corner: {row: margin}}): the worst corner's least weighted normalised margin."""
    margins = {}
    for name, figures in per_corner.items():
        if not figures["oscillates"]:
            margins[name] = {"oscillation": NO_OSCILLATION}
            continue
        c = curve(figures)
        found = dict(figures)
        found["f_min_ghz"], found["f_max_ghz"] = band.band(c, band.VTUNE_FULL_V)
        found["f_min_pump_ghz"], found["f_max_pump_ghz"] = band.band(c, band.VTUNE_PUMP_V)
        found["kvco_ratio"] = band.kvco_ratio(c, limits["band_low_ghz"], limits["band_high_ghz"])
        margins[name] = {}
        for row, figure, bound in ROWS:
            limit = limits[row]
            m = (limit - found[figure]) / limit if bound == "max" else (found[figure] - limit) / limit
            margins[name][row] = max(ROW_FLOOR, weights.get(row, 1.0) * m)

        # A band that stops inside 1.5 to 1.9 GHz has a flat piece there, so its KVCO ratio reads 1000 however
        # near the edge it stops. It takes the band's own miss instead, so that the sampler can rank near misses.
        covered = band.covers((found["f_min_ghz"], found["f_max_ghz"]), limits["band_low_ghz"],
                              limits["band_high_ghz"])
        if found["kvco_ratio"] == band.NO_RATIO and not covered:
            margins[name]["kvco_ratio"] = min(margins[name][row] for row in BAND_ROWS)

        # the bench's own rule: a point still settling fails it
        margins[name]["settled"] = max(ROW_FLOOR, (SETTLE_LIMIT_PCT - figures["settle_max_pct"]) / SETTLE_LIMIT_PCT)
    least = {name: min(m.values()) for name, m in margins.items()}
    worst = min(least, key=lambda name: (least[name], name))
    return least[worst], worst, margins


def limits(config=corners.CONFIG):
    found = band.limits(config)
    found.update({"swing_mvpp": corners.spec_bound("swing_mvpp", "min", config),
                  "core_current_ma": corners.spec_bound("core_current_ma", "max", config),
                  "cm_ratio": corners.spec_bound("cm_ratio", "max", config),
                  "cm_decay_ns": corners.spec_bound("cm_decay_ns", "max", config)})
    return found


def _cheap_job(job):
    return cheap(*job)


def _tran_job(job):
    corner, sz, source, folder, mapped = job
    if mapped is None:
        # the baseline has no cheap stage, so its sweeps run here for the map alone
        try:
            i_load_ma = load_current_ma(corner, sz, source, folder)
            swept = sweep(corner, with_load(sz, i_load_ma), source, folder)
            vctrl, vvar = map_at(sz, swept, TRAN_VTUNE_V)
        except ValueError:
            return None
        mapped = {"tran_vctrl_v": vctrl, "tran_vvar_v": vvar, "i_load_ma": i_load_ma,
                  "vx_ic_v": float(np.interp(vctrl[0], swept["vctrl_v"], swept["vx_v"]))}
    return transient(corner, with_load(sz, mapped["i_load_ma"]), source, folder, mapped["tran_vctrl_v"],
                     mapped["vx_ic_v"], mapped["tran_vvar_v"])


class Evaluator:
    """Both stages of a trial over every corner, in a pool of workers, one folder each."""

    def __init__(self, corner_list, source, run_dir, workers, config=corners.CONFIG, weights=None):
        self.corners = corner_list
        self.source = source
        self.run_dir = Path(run_dir)
        self.workers = workers
        self.limits = limits(config)
        self.weights = weights or {}
        self.transient_runs = 0
        self.pool = ProcessPoolExecutor(max_workers=workers) if workers > 1 else None

    def _map(self, fn, jobs):
        return list(self.pool.map(fn, jobs)) if self.pool else [fn(j) for j in jobs]

    def _folder(self, corner):
        return self.run_dir / "corners" / corner.name

    def cheap(self, sz):
        jobs = [(c, sz, self.source, self._folder(c), self.limits["band_pump_low_ghz"],
                 self.limits["band_pump_high_ghz"], self.limits["cm_decay_ns"], self.limits["swing_mvpp"])
                for c in self.corners]
        results = self._map(_cheap_job, jobs)
        faults = [f for problems, _ in results for f in problems]
        return faults, {c.name: fig for c, (_, fig) in zip(self.corners, results)}

    def transient(self, sz, cheap_figures=None):
        """(score, worst corner, margins, figures); a corner whose map M2 cannot reach does not oscillate."""
        jobs = [(c, sz, self.source, self._folder(c), (cheap_figures or {}).get(c.name)) for c in self.corners]
        results = self._map(_tran_job, jobs)
        self.transient_runs += sum(r is not None for r in results)
        per_corner = {c.name: corner_figures(points) if points is not None else {"oscillates": False}
                      for c, points in zip(self.corners, results)}
        return score(per_corner, self.limits, self.weights) + (per_corner,)

    def close(self):
        if self.pool:
            self.pool.shutdown()


def cheap_value(figures):
    """A pruned trial's value: below any scored one, a smaller shortfall ranking higher, so that TPE learns."""
    return NO_OSCILLATION - sum(f["violation"] for f in figures.values()) / len(figures)


