import argparse
import copy
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hopline import corners, kit, model, modes, netlist, op, sizes as sizes_mod, spice

AC_DECK = Path("benches/gyrator_ac.sp")
SIZES = Path("sizes/vco.toml")
EXTRACTED = Path("build/extracted/gyrator.spice")
RUN_DIR = Path("build/compare")
WORKERS = 4

# the gyrator paper, section III: Rf swept with equal currents, then M1's current with Rf and M2's fixed
CORNERS = ("tt", "ss_cold_bcs", "ff_hot")
EXTRACTED_CORNER = "tt"
RF_OHM = (1000, 2000, 4000, 6000, 8000, 10000)
M1_STUDY_RF_OHM = 4000
M1_RATIOS = (0.7, 1.0, 1.3)
SWEEP = (0.5e9, 5e9, 46)

# relative complex error |Zm - Zs| / |Zs|; a point above it is reported
LIMIT = 0.20

# the band search: equal currents in M1 and M2, Rf, and the band that (6) must cover
SEARCH_CORNERS = ("tt", "ss_cold_bcs", "ff_hot")
JOINT_CORNERS = ("tt", "ss_cold_bcs")
SEARCH_I_MA = tuple(round(0.2 + 0.1 * k, 1) for k in range(19))
SEARCH_RF_OHM = tuple(1000 * k for k in range(1, 21))
SEARCH_SWEEP = (0.1e9, 5e9, 491)
BAND_HZ = (1.5e9, 1.9e9)

RF_GRID_UM = 0.005
RF_PROBE_FRACTION = 0.25
RF_TOLERANCE = 0.01


class CompareError(ValueError):
    """A sweep, netlist or result that can't be compared."""


@dataclass(frozen=True)
class Case:
    study: str
    netlist: str
    corner: str
    rf_ohm: float
    i_m1_ma: float
    i_m2_ma: float

    def label(self):
        return (f"{self.study} {self.netlist} {self.corner} Rf {self.rf_ohm / 1e3:g}k "
                f"I1 {self.i_m1_ma:g} mA I2 {self.i_m2_ma:g} mA")


@dataclass
class Result:
    case: Case
    op: dict
    f_hz: np.ndarray
    zs: np.ndarray
    zm: np.ndarray
    rf_ohm: float

    @property
    def error(self):
        return relative_error(self.zm, self.zs)


def grid(sweep):
    start, stop, points = sweep
    return np.linspace(start, stop, points)


def relative_error(zm, zs):
    """|Zm - Zs| / |Zs| at each point; it stays finite where Re or Im of Zs crosses zero."""
    zm, zs = np.asarray(zm, dtype=complex), np.asarray(zs, dtype=complex)
    if zm.shape != zs.shape:
        raise CompareError(f"model and simulation have {zm.size} and {zs.size} points")
    if not (np.all(np.isfinite(zm)) and np.all(np.isfinite(zs))):
        raise CompareError("a point of the model or the simulation is not finite")
    if not np.all(np.abs(zs) > 0):
        raise CompareError("the simulated Zin is zero at a point")
    return np.abs(zm - zs) / np.abs(zs)


def over_limit(error, limit=LIMIT):
    """Indices of the points whose error is strictly above limit."""
    return np.flatnonzero(np.asarray(error) > limit)


def worst(error):
    """Index of the largest error; on a tie the first."""
    error = np.asarray(error, dtype=float)
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise CompareError("no finite errors to pick a worst point from")
    return int(np.argmax(error))


def disagreements(zm, zs):
    """Indices where test (6) holds in one of model and simulation but not in the other."""
    zm, zs = np.asarray(zm, dtype=complex), np.asarray(zs, dtype=complex)
    return np.flatnonzero(model.holds(zm.real, zm.imag) != model.holds(zs.real, zs.imag))


def read_sweep(path, f_hz):
    """Zin from the AC bench's wrdata file: f_hz, Re and Im a line, exactly on the grid f_hz."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no sweep file") from None
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        try:
            values = [float(p) for p in parts]
        except ValueError:
            raise CompareError(f"{path}:{n}: not three numbers: {line!r}") from None
        if len(values) != 3:
            raise CompareError(f"{path}:{n}: not three numbers: {line!r}")
        if not all(np.isfinite(values)):
            raise CompareError(f"{path}:{n}: a value that is not finite: {line!r}")
        rows.append(values)
    f_hz = np.asarray(f_hz, dtype=float)
    if len(rows) != f_hz.size:
        raise CompareError(f"{path}: {len(rows)} points, expected {f_hz.size}")
    data = np.array(rows)
    if not np.allclose(data[:, 0], f_hz, rtol=1e-9, atol=0):
        raise CompareError(f"{path}: the frequencies are not the grid from {f_hz[0]:g} to {f_hz[-1]:g} Hz")
    return data[:, 1] + 1j * data[:, 2]


def zin_shared(p, f_hz):
    """Zin with each capacitance the mean of M1's and M2's, as the paper's equal devices take it."""
    shared = model.GyratorParams.equal(p.gm1, p.gm2, p.gout1, p.gout2, (p.cin1 + p.cin2) / 2,
                                       (p.cout1 + p.cout2) / 2, (p.cgd1 + p.cgd2) / 2, p.rf)
    return model.zin(shared, f_hz)


def zin_charges(op_figures, f_hz):
    """Zin by a nodal solve of the gyrator with PSP's whole charge matrix of each device, transcapacitances
    included, which Fig. 2 leaves out."""
    try:
        devices = {d: {q: op_figures[f"x{d}.{q}"] for q in modes.SMALL_SIGNAL} for d in ("m1", "m2")}
    except KeyError as err:
        raise CompareError(f"operating point: no value for {err.args[0]}") from None
    net = modes.gyrator(devices["m1"], devices["m2"], op_figures["rf_ohm"], op_figures.get("isolbox_f"))
    return net.impedance("x", f_hz)


def sized(sz, rf_l_um, i_m1_ma, i_m2_ma):
    """A copy of the sizes with Rf's length and the two bias currents replaced."""
    out = copy.deepcopy(sz)
    out["gyrator"]["rf"]["l_um"] = rf_l_um
    out["gyrator"]["bias"] = {"i_m1_ma": i_m1_ma, "i_m2_ma": i_m2_ma}
    return out


def _um(text, where):
    length = kit.length_um(text)
    if length is None:
        raise CompareError(f"{where}: {text!r} is not a length")
    return length


def extracted_cell(text, sz, rf_l_um, source):
    """The extracted gyrator with its one rppd's length set to rf_l_um; its width and b must be the drawn ones."""
    if not re.search(r"^\.subckt gyrator X Y VDDC VSS\s*$", text, re.M):
        raise CompareError(f"{source}: no '.subckt gyrator X Y VDDC VSS'")
    lines = [i for i, line in enumerate(text.splitlines()) if re.match(r"^X\S*(\s+\S+){3}\s+rppd\s", line)]
    if len(lines) != 1:
        raise CompareError(f"{source}: {len(lines)} rppd lines, expected one")
    out = text.splitlines()
    line = out[lines[0]]
    params = dict(re.findall(r"(\w+)=(\S+)", line))
    rf = sz["gyrator"]["rf"]
    for key in ("l", "w", "b"):
        if key not in params:
            raise CompareError(f"{source}: the rppd line has no {key}=")
    # the AC bench's Rf probe runs with postsim=1 for an extracted cell
    if params.get("postsim") != "1":
        raise CompareError(f"{source}: the rppd line has no postsim=1")
    if not re.fullmatch(r"\d+", params["b"]):
        raise CompareError(f"{source}: the rppd's b={params['b']} is not a whole number")
    if abs(_um(params["w"], source) - rf["w_um"]) > 1e-9 or int(params["b"]) != rf["b"]:
        raise CompareError(f"{source}: the rppd is w={params['w']} b={params['b']}, the sizes file has "
                           f"w={rf['w_um']}u b={rf['b']}")
    if abs(_um(params["l"], source) - rf["l_um"]) > 1e-9:
        raise CompareError(f"{source}: the rppd is l={params['l']}, the sizes file has l={rf['l_um']}u; "
                           "extract the layout of these sizes again")
    out[lines[0]] = re.sub(r"\bl=\S+", f"l={rf_l_um:g}u", line)
    return "\n".join(out) + "\n"


def wiring_caps(text, source):
    """The extracted cell's capacitors summed by net pair (F), each node named by its net, Magic's
    __suffix dropped."""
    pairs = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("C"):
            continue
        parts = line.split()
        try:
            value = float(parts[3])
        except (IndexError, ValueError):
            raise CompareError(f"{source}:{n}: not a capacitor line: {line!r}") from None
        pair = tuple(sorted(node.split("__")[0] for node in parts[1:3]))
        pairs[pair] = pairs.get(pair, 0.0) + value
    return dict(sorted(pairs.items(), key=lambda item: -item[1]))


def print_wiring(pairs, out=sys.stdout):
    out.write("\nwiring capacitance of the extracted cell by net pair\n")
    for (a, b), value in pairs.items():
        out.write(f"  {a:<18} {b:<18} {value * 1e15:7.2f} fF\n")


def _op_job(corner, sz, source):
    return (op.deck_text(sz, Path(op.DECK).read_text()), op.names(sz), op.files(corner, sz, source))


def _ac_job(corner, sz, cell, sweep, job, postsim):
    start, stop, points = sweep
    files = {"header.sp": op.header(corner, sz)
             + f".param f_start_hz={start:.9g} f_stop_hz={stop:.9g} points={points} job={job}\n"
             + f".param rf_postsim={postsim}\n",
             "gyrator.spice": cell}
    return (Path(AC_DECK).read_text(), ("points", "rf_ohm"), files)


def rf_lengths(sz, values_ohm, limits, base, workers, source):
    """Rf's drawn length (um) for each resistance named at tt, width and b kept.

    The rppd is a sheet in series with two heads, so R is affine in l: two probe lengths give it.
    """
    tt = corners.get("tt", limits)
    rf = sz["gyrator"]["rf"]
    bias = sz["gyrator"]["bias"]
    probes_um = (rf["l_um"], rf["l_um"] * RF_PROBE_FRACTION)
    jobs = [_op_job(tt, sized(sz, l, bias["i_m1_ma"], bias["i_m2_ma"]), source) for l in probes_um]
    r = [f["rf_ohm"] for f in spice.run_many(jobs, base, workers)]
    per_um = (r[0] - r[1]) / (probes_um[0] - probes_um[1])
    if not per_um > 0:
        raise CompareError(f"rppd: {r[1]:g} Ohm at {probes_um[1]:g} um and {r[0]:g} at {probes_um[0]:g} um")
    least = kit.rules().um(sizes_mod.MIN_RULE[rf["model"]]["l_um"])
    out = {}
    for value in values_ohm:
        l_um = round(round((probes_um[0] + (value - r[0]) / per_um) / RF_GRID_UM) * RF_GRID_UM, 3)
        if l_um < least:
            raise CompareError(f"rppd: {value:g} Ohm needs l = {l_um:g} um, below the least {least:g} um")
        out[value] = l_um
    return out


def section_cases(sz, extracted=True):
    """The gyrator paper's section III on this cell: Rf swept at equal currents, then M1's current."""
    i2 = sz["gyrator"]["bias"]["i_m2_ma"]
    i1 = sz["gyrator"]["bias"]["i_m1_ma"]
    netlists = ("schematic", "extracted") if extracted else ("schematic",)
    cases = []
    for nl in netlists:
        for corner in (CORNERS if nl == "schematic" else (EXTRACTED_CORNER,)):
            cases += [Case("rf", nl, corner, rf, i1, i2) for rf in RF_OHM]
            cases += [Case("m1", nl, corner, M1_STUDY_RF_OHM, round(i2 * k, 4), i2) for k in M1_RATIOS]
    return cases


def search_cases():
    return [Case("search", "schematic", corner, rf, i, i)
            for corner in SEARCH_CORNERS for i in SEARCH_I_MA for rf in SEARCH_RF_OHM]


def run_cases(cases, sz, source, limits, sweep, base, workers, extracted_text=None, extracted_source=None):
    """Runs the OP of each schematic bias point and the AC of each case in one pool; the model from the OP."""
    base = Path(base)
    lengths = rf_lengths(sz, sorted({c.rf_ohm for c in cases}), limits, base / "rf", workers, source)
    corner_of = {name: corners.get(name, limits) for name in {c.corner for c in cases}}

    op_keys = sorted({(c.corner, c.rf_ohm, c.i_m1_ma, c.i_m2_ma) for c in cases})
    jobs = []
    for corner, rf, i1, i2 in op_keys:
        jobs.append(_op_job(corner_of[corner], sized(sz, lengths[rf], i1, i2), source))
    for job, c in enumerate(cases):
        s = sized(sz, lengths[c.rf_ohm], c.i_m1_ma, c.i_m2_ma)
        if c.netlist == "extracted":
            cell, postsim = extracted_cell(extracted_text, sz, lengths[c.rf_ohm], extracted_source), 1
        else:
            cell, postsim = netlist.gyrator(s, source), 0
        jobs.append(_ac_job(corner_of[c.corner], s, cell, sweep, job, postsim))

    # a worker's folder serves many jobs, so each AC job writes its own zin_JOB there
    base.mkdir(parents=True, exist_ok=True)
    for old in base.glob("worker_*/zin_*"):
        old.unlink()
    got = spice.run_many(jobs, base, workers)
    ops = dict(zip(op_keys, got[:len(op_keys)]))

    f_hz = grid(sweep)
    results = []
    for job, (c, figures) in enumerate(zip(cases, got[len(op_keys):])):
        if figures["points"] != f_hz.size:
            raise CompareError(f"{c.label()}: the AC run made {figures['points']:g} points, expected {f_hz.size}")
        found = sorted(base.glob(f"worker_*/zin_{job}"))
        if len(found) != 1:
            raise CompareError(f"{c.label()}: {len(found)} sweep files zin_{job} under {base}, expected one")
        op_figures = ops[(c.corner, c.rf_ohm, c.i_m1_ma, c.i_m2_ma)]
        zm = model.zin(op.to_params(op_figures), f_hz)
        results.append(Result(c, op_figures, f_hz, read_sweep(found[0], f_hz), zm, figures["rf_ohm"]))
    for r in results:
        if r.case.netlist == "schematic" and r.case.corner == "tt" and abs(r.rf_ohm / r.case.rf_ohm - 1) > RF_TOLERANCE:
            raise CompareError(f"{r.case.label()}: Rf is {r.rf_ohm:.1f} Ohm at tt, not the named value")
    return results


def _z(z):
    return f"{z.real:9.2f} {z.imag:+9.2f}j"


def _bands(f_hz, z):
    found = model.bands(f_hz, z.real, z.imag)
    return ", ".join(f"{lo / 1e9:.2f}-{hi / 1e9:.2f}" for lo, hi in found) or "none"


def print_points(results, out=sys.stdout):
    w = out.write
    w(f"\npoints where |Zm - Zs| / |Zs| > {LIMIT:.2f} (Zs ngspice AC, Zm the model, Ohm)\n")
    w(f"  {'case':<62} {'f_GHz':>6} {'Zs':>21} {'Zm':>21} {'error':>7}\n")
    for r in results:
        e = r.error
        for i in over_limit(e):
            w(f"  {r.case.label():<62} {r.f_hz[i] / 1e9:6.2f} {_z(r.zs[i])} {_z(r.zm[i])} {e[i]:7.3f}\n")


def print_disagreements(results, out=sys.stdout):
    w = out.write
    w("\npoints where test (6), Re(Zin) < 0 and Im(Zin) > 0, holds in one of model and simulation only\n")
    w(f"  {'case':<62} {'f_GHz':>6} {'Zs':>21} {'Zm':>21} {'holds in':>9}\n")
    for r in results:
        for i in disagreements(r.zm, r.zs):
            where = "ngspice" if model.holds(r.zs[i].real, r.zs[i].imag) else "model"
            w(f"  {r.case.label():<62} {r.f_hz[i] / 1e9:6.2f} {_z(r.zs[i])} {_z(r.zm[i])} {where:>9}\n")


def print_table(results, out=sys.stdout):
    w = out.write
    w(f"\npoints above {LIMIT:.2f} and the worst point of each case; bands where (6) holds (GHz)\n")
    w(f"  {'study':<5} {'netlist':<10} {'corner':<12} {'Rf_kOhm':>7} {'Rf_run':>7} {'I1_mA':>6} {'I2_mA':>6} "
      f"{'over':>7} {'worst_GHz':>9} {'error':>6} {'shared':>13} {'charges':>13} {'(6) ngspice':<14} "
      f"{'(6) model':<14}\n")
    for r in results:
        c, e = r.case, r.error
        i = worst(e)
        shared = relative_error(zin_shared(op.to_params(r.op), r.f_hz), r.zs)
        charges = relative_error(zin_charges(r.op, r.f_hz), r.zs)
        w(f"  {c.study:<5} {c.netlist:<10} {c.corner:<12} {c.rf_ohm / 1e3:7g} {r.rf_ohm / 1e3:7.3f} "
          f"{c.i_m1_ma:6.3g} {c.i_m2_ma:6.3g} {len(over_limit(e)):3d}/{e.size:<3d} {r.f_hz[i] / 1e9:9.2f} "
          f"{e[i]:6.3f} {len(over_limit(shared)):3d}/{e.size:<3d} {shared[worst(shared)]:5.3f} "
          f"{len(over_limit(charges)):3d}/{e.size:<3d} {charges[worst(charges)]:5.3f} "
          f"{_bands(r.f_hz, r.zs):<14} {_bands(r.f_hz, r.zm):<14}\n")
    w("  over: points above the limit of the model; shared: the points above it and the worst error with Cin, Cout\n"
      "  and Cgd each the mean of M1's and M2's; charges: the same for a nodal solve with PSP's whole charge matrix\n")


def band_verdict(f_hz, z, band=BAND_HZ):
    """Whether (6) holds at every point of the band, and the first point inside it where Re or Im fails."""
    inside = (f_hz >= band[0] * (1 - 1e-9)) & (f_hz <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise CompareError("no point of the sweep lies in the band")
    fails_re = inside & ~(z.real < 0)
    fails_im = inside & ~(z.imag > 0)
    first_re = f_hz[fails_re][0] if fails_re.any() else None
    first_im = f_hz[fails_im][0] if fails_im.any() else None
    return first_re is None and first_im is None, first_re, first_im


def band_margin(f_hz, z, band=BAND_HZ):
    """How far the (6) band holding all of band reaches past each end, the lesser of the two (Hz), and the
    greatest Re(Zin) inside band; None where no band holds all of it."""
    for lo, hi in model.bands(f_hz, z.real, z.imag):
        if lo <= band[0] and hi >= band[1]:
            inside = (f_hz >= band[0] * (1 - 1e-9)) & (f_hz <= band[1] * (1 + 1e-9))
            return min(band[0] - lo, hi - band[1]), float(np.max(z.real[inside]))
    return None


def print_search(results, out=sys.stdout):
    w = out.write
    lo, hi = BAND_HZ
    w(f"\nband search: equal currents in M1 and M2, Rf named at tt; (6) over the whole of {lo / 1e9:g} to "
      f"{hi / 1e9:g} GHz\n")
    w("  each cell: S if ngspice holds (6) over the band, M if the model does, SM both;\n"
      "  otherwise the test that fails in the band first in frequency, in ngspice: r (Re >= 0) or i (Im <= 0)\n")
    by = {(r.case.corner, r.case.i_m1_ma, r.case.rf_ohm): r for r in results}
    rfs = sorted({r.case.rf_ohm for r in results})
    currents = sorted({r.case.i_m1_ma for r in results})
    search_corners = sorted({r.case.corner for r in results}, key=SEARCH_CORNERS.index)
    for corner in search_corners:
        w(f"\n  {corner:<12} Rf_kOhm " + " ".join(f"{rf / 1e3:>3g}" for rf in rfs) + "  headroom_V\n")
        for i in currents:
            cells = []
            for rf in rfs:
                r = by[(corner, i, rf)]
                sim_ok, sim_re, sim_im = band_verdict(r.f_hz, r.zs)
                mod_ok = band_verdict(r.f_hz, r.zm)[0]
                if sim_ok or mod_ok:
                    cells.append(("S" if sim_ok else "") + ("M" if mod_ok else ""))
                elif sim_im is None or (sim_re is not None and sim_re <= sim_im):
                    cells.append("r")
                else:
                    cells.append("i")
            # with equal currents no DC current flows in Rf, so Y and the headroom do not depend on it
            head = by[(corner, i, rfs[0])].op["headroom_v"]
            w(f"  I {i:4.1f} mA    " + " ".join(f"{c:>3}" for c in cells) + f"  {head:10.3f}\n")

    joint = [c for c in search_corners if c in JOINT_CORNERS]
    others = [c for c in search_corners if c not in JOINT_CORNERS]
    w(f"\n  where ngspice holds (6) over the band at {' and '.join(joint)}: the band's reach past the nearer "
      f"end (MHz),\n  the greatest Re(Zin) in the band (Ohm) and the headroom (V), by corner; model: whether "
      f"the model holds it too;\n  {', '.join(others) or 'no other corner'}: the reach there, or no\n")
    head = f"  {'I_mA':>5} {'Rf_kOhm':>7}"
    for corner in joint:
        head += f"  {corner + ' reach':>17} {'Re':>7} {'headroom':>8}"
    head += f"  {'model':>5}" + "".join(f"  {corner:>12}" for corner in others)
    w(head + "\n")
    found = 0
    for i in currents:
        for rf in rfs:
            rows = [by[(corner, i, rf)] for corner in joint]
            margins = [band_margin(r.f_hz, r.zs) for r in rows]
            if any(m is None for m in margins):
                continue
            found += 1
            line = f"  {i:5.1f} {rf / 1e3:7g}"
            for r, (reach, re_max) in zip(rows, margins):
                line += f"  {reach / 1e6:17.0f} {re_max:7.1f} {r.op['headroom_v']:8.3f}"
            model_ok = all(band_verdict(r.f_hz, r.zm)[0] for r in rows)
            line += f"  {'yes' if model_ok else 'no':>5}"
            for corner in others:
                r = by[(corner, i, rf)]
                margin = band_margin(r.f_hz, r.zs)
                line += f"  {'no' if margin is None else f'{margin[0] / 1e6:.0f}':>12}"
            w(line + "\n")
    if not found:
        w("  none\n")


PARTS = (np.real, np.real, np.imag)
PANELS = ("Re(Zin) (Ohm)", "Re(Zin) near zero (Ohm)", "Im(Zin) (Ohm)")
NEAR_ZERO_OHM = 40


def plot(results, folder, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    by = {r.case: r for r in results}
    groups = {}
    for corner in CORNERS:
        groups[f"rf_{corner}"] = ([r for r in results if r.case.study == "rf" and r.case.netlist == "schematic"
                                   and r.case.corner == corner], "Rf", f"Rf swept, {corner}")
        groups[f"m1_{corner}"] = ([r for r in results if r.case.study == "m1" and r.case.netlist == "schematic"
                                   and r.case.corner == corner], "I1",
                                  f"M1's current, Rf {M1_STUDY_RF_OHM / 1e3:g}k, {corner}")
    written = []
    for name, (group, key, title) in groups.items():
        if not group:
            continue
        fig, axes = plt.subplots(1, 3, figsize=(12, 3.6))
        for n, r in enumerate(group):
            label = f"{r.case.rf_ohm / 1e3:g}k" if key == "Rf" else f"{r.case.i_m1_ma:g} mA"
            for ax, part in zip(axes, PARTS):
                ax.plot(r.f_hz / 1e9, part(r.zs), color=f"C{n}", label=f"{label} ngspice")
                ax.plot(r.f_hz / 1e9, part(r.zm), color=f"C{n}", linestyle="--", label=f"{label} model")
        _finish(fig, axes, f"{title}; solid ngspice AC, dashed model")
        written.append(_save(fig, folder / f"{name}.png", plt, command))

    pairs = [(r, by.get(Case(r.case.study, "extracted", r.case.corner, r.case.rf_ohm, r.case.i_m1_ma,
                             r.case.i_m2_ma)))
             for r in results if r.case.netlist == "schematic" and r.case.study == "rf"
             and r.case.corner == EXTRACTED_CORNER]
    pairs = [(schematic, extracted) for schematic, extracted in pairs if extracted is not None]
    if pairs:
        fig, axes = plt.subplots(1, 3, figsize=(12, 3.6))
        for n, (schematic, extracted) in enumerate(pairs):
            label = f"{schematic.case.rf_ohm / 1e3:g}k"
            for ax, part in zip(axes, PARTS):
                ax.plot(schematic.f_hz / 1e9, part(schematic.zs), color=f"C{n}", label=f"{label} schematic")
                ax.plot(extracted.f_hz / 1e9, part(extracted.zs), color=f"C{n}", linestyle=":",
                        label=f"{label} extracted")
                ax.plot(schematic.f_hz / 1e9, part(schematic.zm), color=f"C{n}", linestyle="--", linewidth=0.8,
                        label=f"{label} model")
        _finish(fig, axes, f"Rf swept, {EXTRACTED_CORNER}; ngspice AC of the schematic (solid) and the extracted "
                           "cell (dotted), the model (dashed)")
        written.append(_save(fig, folder / f"extracted_{EXTRACTED_CORNER}.png", plt, command))
    return written


def _finish(fig, axes, title):
    for ax, what in zip(axes, PANELS):
        ax.axhline(0, color="0.6", linewidth=0.6)
        ax.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92")
        ax.set_xlabel("f (GHz)")
        ax.set_ylabel(what)
        ax.grid(True, linewidth=0.3)
    axes[1].set_ylim(-NEAR_ZERO_OHM, NEAR_ZERO_OHM)
    axes[2].legend(fontsize=6, ncol=2, loc="upper right")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()


def _save(fig, path, plt, command):
    # a PNG has no first line, so the generator is named in its metadata
    fig.savefig(path, dpi=80, metadata={"Software": "hopline compare",
                                        "Description": f"Generated by `{command}`; do not edit."})
    plt.close(fig)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline compare",
                                 description="The gyrator's model against ngspice AC of the same cell.")
    ap.add_argument("--sizes", default=str(SIZES))
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--extracted", default=str(EXTRACTED), help="extracted gyrator (default %(default)s)")
    ap.add_argument("--band-search", action="store_true",
                    help=f"search currents and Rf for (6) over {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
    ap.add_argument("--plots", help="folder for PNG plots of Re and Im, model against ngspice")
    ap.add_argument("--run-dir", default=str(RUN_DIR), help="run folders go under it (default %(default)s)")
    ap.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once (default %(default)s)")
    args = ap.parse_args(argv)
    command = "hopline compare " + " ".join(sys.argv[1:] if argv is None else argv)
    start_s = time.monotonic()
    try:
        sz = sizes_mod.load(args.sizes)
        if args.band_search:
            results = run_cases(search_cases(), sz, args.sizes, args.limits, SEARCH_SWEEP,
                                Path(args.run_dir) / "search", args.workers)
        else:
            path = Path(args.extracted)
            if not path.is_file():
                raise CompareError(f"{path}: no extracted netlist (make netlists gds && "
                                   "signoff extract signoff/vco.toml gyrator writes it)")
            text = path.read_text()
            wiring = wiring_caps(text, path.as_posix())
            results = run_cases(section_cases(sz), sz, args.sizes, args.limits, SWEEP,
                                Path(args.run_dir) / "section", args.workers, text, path.as_posix())
    except (CompareError, corners.CornerError, kit.KitError, sizes_mod.SizesError, op.OpError, spice.SpiceError) as err:
        print(f"hopline compare: {err}", file=sys.stderr)
        return 2
    print(f"hopline compare: gyrator of {args.sizes}, {len(results)} cases, {args.workers} workers")
    if args.band_search:
        print_search(results)
    else:
        print_points(results)
        print_disagreements(results)
        print_table(results)
        print_wiring(wiring)
        if args.plots:
            for path in plot(results, args.plots, command):
                print(f"wrote {path}")
    print(f"\nwall time {time.monotonic() - start_s:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
