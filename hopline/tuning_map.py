import copy
from pathlib import Path

import numpy as np

from hopline import core, modes, spice, trace

SWEEP_DECK = Path("benches/size_sweep.sp")

# the sweep of VCTRL that maps each corner's gm2 targets onto gate voltages
VCTRL_START_V, VCTRL_STOP_V, VCTRL_STEP_V = 0.2, 1.2, 0.005

# The loads are fed from the constant-gm reference as well, so each corner's load current is the one that
# gives M1 the gm k_load / R; it is found on a sweep of the load current with VCTRL held here.
LOAD_START_MA, LOAD_STOP_MA, LOAD_STEPS = 0.02, 1.5, 148
LOAD_SWEEP_VCTRL_V = 0.5

# the map's ends, held outside
MAP_LOW_V, MAP_HIGH_V = 0.3, 0.9

# The varactor's capacitance depends on its gate to well voltage alone, so a lone copy of it is swept
# over this range once a corner and read at each point's V(X) - VVAR.
VARACTOR_START_V, VARACTOR_STOP_V, VARACTOR_STEP_V = -1.2, 1.2, 0.01
VARACTOR_PROBE = "xvaractor_probe"


class TrialError(RuntimeError):
    """A simulation of the trial failed or printed no figure: a failed trial, never a score."""


def _along_map(vtune_v, low, high):
    v = np.clip(np.asarray(vtune_v, dtype=float), MAP_LOW_V, MAP_HIGH_V)
    return low + (high - low) * (v - MAP_LOW_V) / (MAP_HIGH_V - MAP_LOW_V)


def gm_targets_s(sz, ref_ohm, vtune_v):
    """M2's gm at each Vtune: ratio(Vtune) K / R, the ratio 1 at 0.3 V, ratio_top at 0.9 V, clamped outside."""
    tuning = sz["core"]["tuning"]
    return _along_map(vtune_v, 1.0, tuning["ratio_top"]) * tuning["k"] / ref_ohm


def vvar_v(sz, vtune_v):
    """VVAR at each Vtune, linear between the map's two levels and held outside."""
    tuning = sz["core"]["tuning"]
    return _along_map(vtune_v, tuning["vvar_map_low_v"], tuning["vvar_map_high_v"])


def map_at(sz, swept, vtune_v):
    """(VCTRL, VVAR) at each Vtune: VCTRL where M2's own gm meets the map's target at this corner, VVAR from its
    levels."""
    vctrl = vctrl_for(swept, gm_targets_s(sz, reference_ohm(sz, swept), vtune_v))
    return vctrl, [float(v) for v in np.atleast_1d(vvar_v(sz, vtune_v))]


def reference_ohm(sz, swept):
    """The constant-gm reference's R at the swept corner: the rppd's, or the outside resistor's on RBIAS."""
    tuning = sz["core"]["tuning"]
    return tuning["rbias_ohm"] if tuning["reference"] == "pin" else swept["ref_ohm"]


def _bench_params(sz):
    rf, damping, gate = sz["gyrator"]["rf"], sz["core"]["damping"], sz["buffer"]["gate"]
    ref = sz["core"]["tuning"]
    return (f".param c_load={modes.C_LOAD_F:g} rf_w={rf['w_um']:g}u rf_l={rf['l_um']:g}u rf_b={rf['b']}\n"
            f".param damping_w={damping['w_um']:g}u damping_l={damping['l_um']:g}u damping_b={damping['b']}\n"
            f".param gate_w={gate['w_um']:g}u gate_l={gate['l_um']:g}u gate_b={gate['b']}\n"
            f".param ref_w={ref['reference_w_um']:g}u ref_l={ref['reference_l_um']:g}u ref_b=0\n")


def _paths(sz):
    out = {}
    for dev, (path, table) in modes.present(sz).items():
        cell, key = table.split(".")
        model = sz[cell][key]["model"]
        for q in modes.QUANTITIES:
            out[f"{dev}.{q}"] = f"@n.{path}.n{model}[{q.rsplit('_', 1)[0]}]"
    return out


SWEEP_NODES = {"vx_v": "v(xp)", "vy_v": "v(xcore.yp)", "vout_v": "v(outp)", "i_vddc_a": "i(vddc)"}
SWEEP_PASSIVES = ("rf_ohm", "damping_ohm", "gate_ohm", "ref_ohm", "tank_f", "coupling_f", "decoupling_f")


def _varactor_probe(sz):
    """A lone copy of one varactor, gate on its own source, drain, source and well at ground, and its well's
    rppd alone with 0.1 V across it."""
    if "varactor" not in sz["core"]:
        return "", ("", ""), ()
    v = sz["core"]["varactor"]
    vectors = tuple(f"@n.{VARACTOR_PROBE}.n{v['model']}[{q}]" for q in modes.VARACTOR_CHARGES)
    instance = (f"{VARACTOR_PROBE} 0 varactor_gate 0 0 {v['model']} w={v['w_um']:g}u l={v['l_um']:g}u "
                f"ng={v['ng']} m=1\nvvaractor_probe varactor_gate 0 0\n" + modes.varactor_damping_probe(sz))
    # the rppd is read at the operating point, before the sweeps
    analysis = ("\n".join(modes.varactor_damping_lines()),
                f"dc vvaractor_probe {VARACTOR_START_V:g} {VARACTOR_STOP_V:g} {VARACTOR_STEP_V:g}\n"
                f"wrdata size_varactor.dat {' '.join(vectors)}")
    return instance, analysis, vectors


def sweep(corner, sz, source, folder, swept_source="vctrl", start=VCTRL_START_V, stop=VCTRL_STOP_V,
          step=VCTRL_STEP_V, vctrl_v=VCTRL_START_V):
    """{name: array over the swept source} of every device figure and node, and the corner's passives.

    A sweep of VCTRL with a varactor in the sizes also gives the varactor's capacitance against its gate to
    well voltage, varactor_vgb_v and varactor_f.
    """
    paths = _paths(sz)
    vectors = list(SWEEP_NODES.values()) + list(paths.values())
    if "isolbox" in sz["gyrator"]:
        vectors += list(modes.ISOLBOX_DIODES)
    probe, (probe_op, probe_analysis), probe_vectors = (_varactor_probe(sz) if swept_source == "vctrl"
                                                         else ("", ("", ""), ()))
    probes = "i(vrf_probe) i(vdamping_probe) i(vgate_probe) i(vref_probe)" + (
        " i(vvaractor_damping_probe)" if probe_vectors else "")
    text = SWEEP_DECK.read_text()
    for line in ("* device figures", "* sweep output", "* varactor probe"):
        if line not in text:
            raise TrialError(f"{SWEEP_DECK}: no '{line}' line")
    text = text.replace("* varactor probe", probe)
    text = text.replace("* device figures", f"save {' '.join(vectors + list(probe_vectors))} {probes}")
    text = text.replace("* sweep output", f"{probe_op}\ndc {swept_source} {start:g} {stop:g} {step:g}\n"
                                          f"wrdata size_sweep.dat {' '.join(vectors)}\n{probe_analysis}")
    deck = core.deck(corner, sz, source, vctrl_v, text)
    title, _, body = deck.partition("\n")
    scale = "v-sweep" if swept_source.startswith("v") else "i-sweep"
    try:
        found = spice.run(f"{title}\n{_bench_params(sz)}{body}", folder,
                          SWEEP_PASSIVES + (("varactor_damping_ohm",) if probe_vectors else ()))
        columns = read_columns(Path(folder) / "size_sweep.dat", [scale] + vectors)
        if probe_vectors:
            varactor = read_columns(Path(folder) / "size_varactor.dat", ["v-sweep"] + list(probe_vectors))
    except (spice.SpiceError, trace.TraceError) as err:
        raise TrialError(f"{corner.name}: sweep of {swept_source}: {err}") from None
    out = {name: found[name] for name in SWEEP_PASSIVES}
    out["vctrl_v" if scale == "v-sweep" else "swept_a"] = columns[scale]
    for name, vector in list(SWEEP_NODES.items()) + list(paths.items()):
        out[name] = columns[vector]
    if "isolbox" in sz["gyrator"]:
        out["isolbox_f"] = sum(columns[d] for d in modes.ISOLBOX_DIODES)
    if probe_vectors:
        out["varactor_damping_ohm"] = found["varactor_damping_ohm"]
        out["varactor_vgb_v"] = varactor["v-sweep"]
        out["varactor_f"] = sum(varactor[v] for v in probe_vectors)
    return out


def rising(x, y):
    """x and y up to y's peak, with the steps where y does not rise left out."""
    peak = int(np.argmax(y))
    x, y = x[:peak + 1], y[:peak + 1]
    keep = np.concatenate([[True], np.diff(y) > 0])
    return x[keep], y[keep]


def load_current_ma(corner, sz, source, folder):
    """The load current at which M1's gm is k_load / R, R the reference rppd's at this corner."""
    ratio = sz["core"]["load"]["w_um"] / sz["core"]["mirror"]["w_um"]
    swept = sweep(corner, sz, source, folder, "ibp", LOAD_START_MA * 1e-3 / ratio, LOAD_STOP_MA * 1e-3 / ratio,
                  (LOAD_STOP_MA - LOAD_START_MA) * 1e-3 / ratio / LOAD_STEPS, vctrl_v=LOAD_SWEEP_VCTRL_V)
    target = sz["core"]["tuning"]["k_load"] / reference_ohm(sz, swept)
    current, gm1 = rising(swept["swept_a"] * ratio, swept["m1.gm_s"])
    if not gm1[0] <= target <= gm1[-1]:
        raise ValueError(f"M1's gm target {target * 1e3:.3f} mS is outside {gm1[0] * 1e3:.3f} to "
                         f"{gm1[-1] * 1e3:.3f} mS over a load current of {LOAD_START_MA:g} to {LOAD_STOP_MA:g} mA")
    return float(np.interp(target, gm1, current)) * 1e3


def with_load(sz, i_load_ma):
    sz = copy.deepcopy(sz)
    sz["core"]["bias"]["i_load_ma"] = i_load_ma
    return sz


def read_columns(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise trace.TraceError(f"{path}: no such file") from None
    if len(lines) < 3:
        raise trace.TraceError(f"{path}: fewer than two rows")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise trace.TraceError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(w) for w in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise trace.TraceError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise trace.TraceError(f"{path}: rows of unequal length or values that are not finite")
    return {n: data[:, header.index(n)] for n in names}


def _column(swept, name):
    if name not in swept:
        raise TrialError(f"the sweep has no column {name}")
    return np.asarray(swept[name], float)


def vctrl_for(swept, gm_s):
    """The VCTRL at which M2's own gm meets each target, with whatever current the cross-coupled pair sends
    through M2 on top of the tuning source's.

    Up to its peak M2's gm may dip where the tuning source starts and the pair gives way; a target that it
    meets more than once there has no single VCTRL and fails.
    """
    vctrl, gm = _column(swept, "vctrl_v"), _column(swept, "m2.gm_s")
    peak = int(np.argmax(gm))
    vctrl, gm = vctrl[:peak + 1], gm[:peak + 1]
    out = []
    for target in np.atleast_1d(gm_s):
        if not gm[0] <= target <= gm[-1]:
            raise ValueError(f"M2's gm target {target * 1e3:.4f} mS is outside {gm[0] * 1e3:.4f} to "
                             f"{gm[-1] * 1e3:.4f} mS over VCTRL {vctrl[0]:g} to {vctrl[-1]:g} V")
        below = gm - target
        up = np.nonzero((below[:-1] <= 0) & (below[1:] > 0))[0]
        down = np.nonzero((below[:-1] > 0) & (below[1:] <= 0))[0]
        if len(up) + len(down) > 1:
            raise TrialError(f"M2's gm falls and rises again through {target * 1e3:.4f} mS, near VCTRL "
                             f"{', '.join(f'{vctrl[i]:.3f}' for i in sorted(np.concatenate([up, down])))} V")
        if not len(up):
            # the target is the peak itself
            out.append(float(vctrl[-1]))
            continue
        i = up[0]
        out.append(float(vctrl[i] + (vctrl[i + 1] - vctrl[i]) * -below[i] / (gm[i + 1] - gm[i])))
    return out


def pair_share(swept, vctrl_v):
    """The pair's share of M2's current at each VCTRL."""
    vctrl = _column(swept, "vctrl_v")
    m2, tune = _column(swept, "m2.ids_a"), _column(swept, "tune.ids_a")
    return [1.0 - float(np.interp(v, vctrl, tune)) / float(np.interp(v, vctrl, m2)) for v in np.atleast_1d(vctrl_v)]


def op_at(swept, vctrl_v, vvar_v=None):
    """The operating point at one VCTRL, interpolated between the sweep's steps, and the varactor's
    capacitance at this V(X) with VVAR at vvar_v."""
    op = {name: float(np.interp(vctrl_v, swept["vctrl_v"], values))
          for name, values in swept.items() if isinstance(values, np.ndarray) and not name.startswith("varactor_")}
    op.update({name: swept[name] for name in SWEEP_PASSIVES})
    op["vctrl_v"] = vctrl_v
    if "varactor_f" in swept:
        if vvar_v is None:
            raise TrialError("the sizes have a varactor, so its operating point needs VVAR")
        vgb_v = op["vx_v"] - vvar_v
        grid = swept["varactor_vgb_v"]
        if not grid[0] <= vgb_v <= grid[-1]:
            raise TrialError(f"the varactor's gate to well voltage {vgb_v:.3f} V is outside its sweep, "
                             f"{grid[0]:g} to {grid[-1]:g} V")
        op["varactor_f"] = float(np.interp(vgb_v, grid, swept["varactor_f"]))
        op["varactor_damping_ohm"] = swept["varactor_damping_ohm"]
    return op


def margins_v(op):
    """VDS - VDSAT of every device at an operating point."""
    return {dev: abs(op[f"{dev}.vds_v"]) - abs(op[f"{dev}.vdss_v"]) for dev in modes.DEVICES
            if not dev.endswith("mirror") and f"{dev}.vds_v" in op}


# the half circuit's node whose swing takes from each device's VDS: M2's source, every other's drain
SWING_NODE = {"m1": "y", "m2": "x", "load": "y", "tune": "x", "pair": "x", "follower": "o", "tail": "o"}


def swung_margins_v(margins, found, peak_x_v):
    """Each margin less the peak swing at its node, the swing at X given and the others' from the differential
    mode's shape at the operating point."""
    ratio = {"x": 1.0, "y": found["dm_y_over_x"], "o": found["dm_out_over_x"]}
    return {dev: m - peak_x_v * ratio[SWING_NODE[dev]] for dev, m in margins.items()}


