import argparse
import math
import sys
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize

from hopline import core, corners, netlist, sizes as sizes_mod, spice

DECK = Path("benches/modes_op.sp")
SIZES = Path("sizes/vco.toml")

# the swing row's load on each buffer output
C_LOAD_F = 200e-15

# one side of the core and its buffer, and the two mirror diodes the sides share: instance path, sizes table
DEVICES = {"m1": ("xcore.xgp.xm1", "gyrator.m1"), "m2": ("xcore.xgp.xm2", "gyrator.m2"),
           "load": ("xcore.xmlp", "core.load"), "tune": ("xcore.xmtp", "core.tune"),
           "load_mirror": ("xcore.xmref", "core.mirror"),
           "follower": ("xbuf.xmfp", "buffer.follower"), "tail": ("xbuf.xmtp", "buffer.tail"),
           "tail_mirror": ("xbuf.xmref", "buffer.mirror"), "pair": ("xcore.xmxp", "core.pair")}
# devices that a sizes file may leave out
OPTIONAL = ("pair",)
TERMINALS = "dgsb"
# PSP's intrinsic charge derivatives, cij being dQi/dVj on the diagonal and -dQi/dVj off it
CHARGES = tuple(f"c{i}{j}_f" for i in TERMINALS for j in TERMINALS)
SMALL_SIGNAL = ("gm_s", "gds_s", "gmb_s") + CHARGES + ("cgsol_f", "cgdol_f", "cjd_f", "cjs_f")
QUANTITIES = ("ids_a", "vds_v", "vdss_v") + SMALL_SIGNAL
PASSIVES = ("vctrl_v", "rf_ohm", "damping_ohm", "gate_ohm", "tank_f", "coupling_f", "decoupling_f")
NAMES = PASSIVES + tuple(f"{dev}.{q}" for dev in DEVICES if dev not in OPTIONAL for q in QUANTITIES)

# generalised eigenvalues past this are the infinite ones of a singular C (a network with inductors)
INFINITE_ROOT_PER_S = 1e15

# the cm_decay_ns row's figure when the envelope does not fall
NO_DECAY_NS = 1000.0
MODES = ("differential", "common")

# the exit status when the roots break the rule, apart from 1 for a crash and 2 for input that can't be read
VERDICT_FAIL = 3

# Newton on VCTRL for a tuning current: a count of operating points, a relative tolerance, a largest step
VCTRL_START_V = 0.6
TUNE_STEPS = 8
TUNE_TOLERANCE = 1e-3
TUNE_STEP_MAX_V = 0.2


class ModesError(ValueError):
    pass


class Network:
    """A linear network's nodal matrices G and C, so that (G + sC) v = i; node "0" is ground."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {n: i for i, n in enumerate(self.nodes)}
        self.g = np.zeros((len(self.nodes),) * 2)
        self.c = np.zeros((len(self.nodes),) * 2)

    def _at(self, node):
        return None if node == "0" else self.index[node]

    def _grow(self):
        n = len(self.g) + 1
        self.g = np.pad(self.g, ((0, 1), (0, 1)))
        self.c = np.pad(self.c, ((0, 1), (0, 1)))
        return n - 1

    @staticmethod
    def _two_terminal(m, a, b, value):
        if a is not None:
            m[a, a] += value
        if b is not None:
            m[b, b] += value
        if a is not None and b is not None:
            m[a, b] -= value
            m[b, a] -= value

    def conductance(self, a, b, g):
        self._two_terminal(self.g, self._at(a), self._at(b), g)

    def capacitance(self, a, b, c):
        self._two_terminal(self.c, self._at(a), self._at(b), c)

    def vccs(self, p, n, cp, cn, gm):
        """gm (v(cp) - v(cn)) flowing out of node p, through the source, into node n."""
        p, n, cp, cn = (self._at(x) for x in (p, n, cp, cn))
        for row, sign_row in ((p, 1), (n, -1)):
            for col, sign_col in ((cp, 1), (cn, -1)):
                if row is not None and col is not None:
                    self.g[row, col] += sign_row * sign_col * gm

    def inductor(self, a, b, henry):
        """A branch current k from a to b, with v(a) - v(b) = s L i(k)."""
        k = self._grow()
        a, b = self._at(a), self._at(b)
        for node, sign in ((a, 1), (b, -1)):
            if node is not None:
                self.g[node, k] += sign
                self.g[k, node] += sign
        self.c[k, k] = -henry

    def mos(self, d, g, s, b, dev):
        """The drain current gm vgs + gds vds + gmb vbs, the intrinsic charges, overlaps and junctions."""
        self.vccs(d, s, g, s, dev["gm_s"])
        self.conductance(d, s, dev["gds_s"])
        self.vccs(d, s, b, s, dev["gmb_s"])

        # the intrinsic charge matrix is not symmetric, so it goes in entry by entry
        nodes = dict(zip(TERMINALS, (self._at(d), self._at(g), self._at(s), self._at(b))))
        for i in TERMINALS:
            for j in TERMINALS:
                if nodes[i] is not None and nodes[j] is not None:
                    value = dev[f"c{i}{j}_f"]
                    self.c[nodes[i], nodes[j]] += value if i == j else -value

        self.capacitance(g, s, dev["cgsol_f"])
        self.capacitance(g, d, dev["cgdol_f"])
        self.capacitance(d, b, dev["cjd_f"])
        self.capacitance(s, b, dev["cjs_f"])

    def fold(self, node, image, sign):
        """Ties image to sign times node and drops image's own equation.

        In a half circuit, image is the other side's node, which the mode holds at -v(node) or +v(node);
        its own equation is the mirror of node's.
        """
        k, m = self.index[node], self.index[image]
        self.g[:, k] += sign * self.g[:, m]
        self.c[:, k] += sign * self.c[:, m]
        keep = [i for i in range(len(self.g)) if i != m]
        self.g, self.c = self.g[np.ix_(keep, keep)], self.c[np.ix_(keep, keep)]
        self.nodes.remove(image)
        self.index = {n: i for i, n in enumerate(self.nodes)}

    def roots(self):
        """The natural frequencies, s with det(G + sC) = 0, in 1/s, by rising frequency."""
        s = scipy.linalg.eig(self.g, -self.c, right=False)
        s = s[np.isfinite(s) & (np.abs(s) < INFINITE_ROOT_PER_S)]
        return np.array(sorted(s, key=lambda r: (abs(r.imag), r.real)))

    def impedance(self, node, f_hz):
        """The impedance from node to ground at each frequency."""
        k = self.index[node]
        out = []
        for f in np.atleast_1d(f_hz):
            current = np.zeros(len(self.g), dtype=complex)
            current[k] = 1.0
            out.append(np.linalg.solve(self.g + 2j * np.pi * f * self.c, current)[k])
        return np.array(out)


def gyrator(m1, m2, rf_ohm, isolbox_f=None, load=None):
    """The grounded gyrator alone: nodes X, Y, Z, with VDDC at AC ground.

    With isolbox_f, M2 sits in an isolbox as in half_circuit: its bulk on X and the junction isolbox_f on X.
    With load, the PMOS load sits on Y as in half_circuit's differential mode, its gate at AC ground.
    """
    net = Network(("x", "y", "z"))
    net.mos("y", "x", "0", "0", m1)
    if isolbox_f is None:
        net.mos("0", "z", "x", "0", m2)
    else:
        net.mos("0", "z", "x", "x", m2)
        net.capacitance("x", "0", isolbox_f)
    net.conductance("y", "z", 1 / rf_ohm)
    if load is not None:
        net.mos("y", "0", "0", "0", load)
    return net


def half_circuit(op, mode, follower_pmos=True, c_load_f=C_LOAD_F):
    """One side of the core with its buffer, in the differential or the common mode."""
    if mode not in MODES:
        raise ModesError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    dev = devices(op)
    nodes = ["x", "y", "z", "g", "o"] + (["mid", "load_gate", "tail_gate"] if mode == "common" else [])
    if mode == "common" and "varactor_f" in op:
        nodes.append("well")
    if "pair" in dev:
        nodes.append("x_image")
    net = Network(nodes)

    # gyrator, VDDC at AC ground; in an isolbox M2's bulk is X and the p-well's junction hangs on X
    net.mos("y", "x", "0", "0", dev["m1"])
    if "isolbox_f" in op:
        net.mos("0", "z", "x", "x", dev["m2"])
        net.capacitance("x", "0", op["isolbox_f"])
    else:
        net.mos("0", "z", "x", "0", dev["m2"])
    net.conductance("y", "z", 1 / op["rf_ohm"])

    # tuning source, its gate on the ideal VCTRL
    net.mos("x", "0", "0", "0", dev["tune"])

    # varactor, its drain, source and well at VW, which is a virtual ground in differential mode and in
    # common mode carries both sides' current through its rppd to the held VVAR
    if "varactor_f" in op:
        for key in ("varactor_f", "varactor_damping_ohm"):
            if not op.get(key, 0) > 0:
                raise ModesError(f"operating point: {key} = {op.get(key)} is not above zero")
        if mode == "differential":
            net.capacitance("x", "0", op["varactor_f"])
        else:
            net.capacitance("x", "well", op["varactor_f"])
            net.conductance("well", "0", 1 / (2 * op["varactor_damping_ohm"]))

    # The two sides share each mirror's diode. Its gate node is a virtual ground in differential mode;
    # in common mode each side sees half the diode and half the decoupling.
    if mode == "differential":
        load_gate, tail_gate = "0", "0"
    else:
        load_gate, tail_gate = "load_gate", "tail_gate"
        net.mos("load_gate", "load_gate", "0", "0", scaled(dev["load_mirror"], 0.5))
        net.capacitance("load_gate", "0", op["decoupling_f"] / 2)
        net.mos("tail_gate", "tail_gate", "0", "0", scaled(dev["tail_mirror"], 0.5))
    net.mos("y", load_gate, "0", "0", dev["load"])

    # buffer: coupling cap, gate rppd to VBB, follower, tail, output load
    net.capacitance("x", "g", op["coupling_f"])
    net.conductance("g", "0", 1 / op["gate_ohm"])
    net.mos("0", "g", "o", "o" if follower_pmos else "0", dev["follower"])
    net.mos("o", tail_gate, "0", "0", dev["tail"])
    net.capacitance("o", "0", c_load_f)

    # tank: the midpoint is a virtual ground in differential mode, and carries both sides' current in common
    if mode == "differential":
        net.capacitance("x", "0", op["tank_f"])
    else:
        net.capacitance("x", "mid", op["tank_f"])
        net.conductance("mid", "0", 1 / (2 * op["damping_ohm"]))

    # cross-coupled pair: this side's device and the gate of the other side's on X, the other X held at
    # -v(x) in differential mode and +v(x) in common mode
    if "pair" in dev:
        net.mos("x", "x_image", "0", "0", dev["pair"])
        net.mos("x_image", "x", "0", "0", dev["pair"])
        net.fold("x", "x_image", -1.0 if mode == "differential" else 1.0)
    return net


def scaled(dev, factor):
    """A device's small-signal figures times factor, as for a part of a device shared by both sides."""
    return {q: v * factor if q in SMALL_SIGNAL else v for q, v in dev.items()}


def devices(op):
    """Each device's figures from the operating point, checked."""
    out = {}
    for dev in DEVICES:
        if dev in OPTIONAL and f"{dev}.gm_s" not in op:
            continue
        out[dev] = {}
        for q in QUANTITIES:
            key = f"{dev}.{q}"
            if key not in op:
                raise ModesError(f"operating point: no {key}")
            value = op[key]
            if not math.isfinite(value):
                raise ModesError(f"operating point: {key} = {value} is not finite")
            out[dev][q] = value
        for q in ("cgsol_f", "cgdol_f", "cjd_f", "cjs_f"):
            if out[dev][q] < 0:
                raise ModesError(f"operating point: {dev}.{q} = {out[dev][q]:g} F is below zero")
        if out[dev]["gm_s"] <= 0 or out[dev]["gds_s"] <= 0:
            raise ModesError(f"operating point: {dev} has gm {out[dev]['gm_s']:g} S and gds {out[dev]['gds_s']:g} S, "
                             f"not both above zero")
    for key in PASSIVES:
        if key not in op:
            raise ModesError(f"operating point: no {key}")
        if key != "vctrl_v" and not op[key] > 0:
            raise ModesError(f"operating point: {key} = {op[key]} is not above zero")
    return out


def verdict(differential, common):
    """Figures and faults of the two modes' roots: one growing pair in the first, none in the second."""
    faults = []
    growing = [r for r in differential if r.real > 0 and r.imag > 0]
    latching = [r for r in differential if r.real > 0 and r.imag == 0]
    if len(growing) != 1:
        faults.append(f"differential mode: {len(growing)} growing complex pairs, not one")
    if latching:
        faults.append(f"differential mode: {len(latching)} growing real roots")
    found = {}
    pairs = [r for r in differential if r.imag > 0]
    if pairs:
        least_damped = max(pairs, key=lambda r: r.real)
        found["dm_pair_sigma_per_ns"] = least_damped.real / 1e9
        found["dm_pair_ghz"] = least_damped.imag / (2 * np.pi) / 1e9
    if growing:
        pair = max(growing, key=lambda r: r.real)
        found["f_predicted_ghz"] = pair.imag / (2 * np.pi) / 1e9
        found["dm_growth_per_ns"] = pair.real / 1e9

    pairs = [r for r in common if r.imag > 0]
    if pairs:
        pair = max(pairs, key=lambda r: r.real)
        found["cm_pair_sigma_per_ns"] = pair.real / 1e9
        found["cm_pair_ghz"] = pair.imag / (2 * np.pi) / 1e9
    least_damped = max(common, key=lambda r: r.real)
    found["cm_sigma_per_ns"] = least_damped.real / 1e9
    found["cm_least_damped_ghz"] = abs(least_damped.imag) / (2 * np.pi) / 1e9
    if not least_damped.real < 0:
        faults.append(f"common mode: a root at {least_damped.real:.4g} + j{abs(least_damped.imag):.4g} 1/s "
                      f"is not in the left half-plane")
    return found, faults


def decay_ns(net, node="x"):
    """Time for the envelope of v(node) to fall tenfold from an .ic on node, the other nodes at their DC values.

    The envelope is the sum of the modes' magnitudes at node, an upper bound of |v(node)|, so that a slow
    root that hardly shows at node does not set the time. NO_DECAY_NS if a root that shows there does not decay.
    """
    k = net.index[node]
    others = [i for i in range(len(net.g)) if i != k]
    start = np.zeros(len(net.g))
    start[k] = 1.0
    start[others] = np.linalg.solve(net.g[np.ix_(others, others)], -net.g[others, k])
    s, modes = scipy.linalg.eig(net.g, -net.c)
    if not np.all(np.isfinite(s)):
        raise ModesError("decay: the network has roots at infinity, so its response has no modal form")
    weights = np.abs(modes[k, :] * np.linalg.solve(modes, start))
    if np.any((s.real >= 0) & (weights > 0)):
        return NO_DECAY_NS

    def above(t_ns):
        return float(np.sum(weights * np.exp(s.real * 1e-9 * t_ns))) - 0.1

    if above(0.0) <= 0:
        return 0.0
    t_hi_ns = 1.0
    while above(t_hi_ns) > 0:
        t_hi_ns *= 2
    return scipy.optimize.brentq(above, 0.0, t_hi_ns, xtol=1e-12)


ISOLBOX_DIODES = netlist.isolbox_diodes("xcore.xgp.xiso")


# the varactor's gate capacitance with drain, source and bulk at AC ground, overlaps included
VARACTOR_CHARGES = ("cgg", "cgsol", "cgdol")


def varactor_lines(path="xcore.xvp"):
    total = " + ".join(f"@n.{path}.nsg13_lv_pmos[{q}]" for q in VARACTOR_CHARGES)
    return [f"let varactor_f = {total}", 'echo "varactor_f = $&varactor_f"'] + varactor_damping_lines()


def varactor_damping_probe(sz):
    """The varactors' well rppd alone, 0.1 V across it, to read its resistance at the corner."""
    r = sz["core"]["varactor_damping"]
    return (f"xvaractor_damping_probe varactor_damping_probe 0 0 {r['model']} w={r['w_um']:g}u l={r['l_um']:g}u "
            f"b={r['b']}\nvvaractor_damping_probe varactor_damping_probe 0 0.1")


def varactor_damping_lines():
    return ["let varactor_damping_ohm = 0.1 / abs(i(vvaractor_damping_probe))",
            'echo "varactor_damping_ohm = $&varactor_damping_ohm"']


def isolbox_lines():
    return [f"let isolbox_f = {' + '.join(ISOLBOX_DIODES)}", 'echo "isolbox_f = $&isolbox_f"']


def figure_lines(dev, path, model):
    """ngspice control lines that print a device's QUANTITIES as DEV.QUANTITY = number."""
    lines = []
    for q in QUANTITIES:
        name = q.rsplit("_", 1)[0]
        lines.append(f"let {dev}_{name} = @n.{path}.n{model}[{name}]")
        lines.append(f'echo "{dev}.{q} = $&{dev}_{name}"')
    return lines


def deck(corner, sz, source, vctrl_v, bench_text=None, vvar_v=None):
    bench_text = DECK.read_text() if bench_text is None else bench_text
    b = core.bias(sz, source)
    lines = []
    for dev, (path, table) in present(sz).items():
        cell, key = table.split(".")
        lines += figure_lines(dev, path, sz[cell][key]["model"])
    if "isolbox" in sz["gyrator"]:
        lines += isolbox_lines()
    if "varactor" in sz["core"]:
        lines += varactor_lines()
    for line in ("* device figures", "* varactor probe"):
        if line not in bench_text:
            raise ModesError(f"{DECK}: no '{line}' line")
    bench_text = bench_text.replace("* varactor probe", varactor_damping_probe(sz) if "varactor" in sz["core"] else "")
    rf, damping, gate = sz["gyrator"]["rf"], sz["core"]["damping"], sz["buffer"]["gate"]
    params = (f".param c_load={C_LOAD_F:g} rf_w={rf['w_um']:g}u rf_l={rf['l_um']:g}u rf_b={rf['b']}\n"
              f".param damping_w={damping['w_um']:g}u damping_l={damping['l_um']:g}u damping_b={damping['b']}\n"
              f".param gate_w={gate['w_um']:g}u gate_l={gate['l_um']:g}u gate_b={gate['b']}\n")
    text = core.deck(corner, sz, source, vctrl_v, bench_text.replace("* device figures", "\n".join(lines)), vvar_v)
    title, _, body = text.partition("\n")
    return f"{title}\n{params}{body}", b["follower_pmos"]


def operating_point(corner, sz, source, folder, vctrl_v=None, i_tune_ma=None, vvar_v=None):
    """The operating point at a VCTRL, or at the VCTRL where the tuning source carries i_tune_ma (Newton on gm)."""
    if (vctrl_v is None) == (i_tune_ma is None):
        raise ModesError("give the tuning as one of a VCTRL voltage or a tuning current")
    if vctrl_v is not None:
        text, follower_pmos = deck(corner, sz, source, vctrl_v, vvar_v=vvar_v)
        return spice.run(text, folder, names(sz)), follower_pmos
    if not i_tune_ma > 0:
        raise ModesError(f"tuning current {i_tune_ma:g} mA is not above zero")
    target_a, vctrl_v = i_tune_ma * 1e-3, VCTRL_START_V
    for _ in range(TUNE_STEPS):
        text, follower_pmos = deck(corner, sz, source, vctrl_v, vvar_v=vvar_v)
        op = spice.run(text, folder, names(sz))
        error_a = target_a - op["tune.ids_a"]
        if abs(error_a) <= TUNE_TOLERANCE * target_a:
            return op, follower_pmos
        step_v = error_a / op["tune.gm_s"] if op["tune.gm_s"] > 0 else TUNE_STEP_MAX_V
        vctrl_v += max(-TUNE_STEP_MAX_V, min(TUNE_STEP_MAX_V, step_v))
    raise ModesError(f"no VCTRL found for a tuning current of {i_tune_ma:g} mA in {TUNE_STEPS} operating points "
                     f"(last {vctrl_v:.4f} V, {op['tune.ids_a'] * 1e3:.4f} mA)")


def present(sz):
    """DEVICES that the sizes hold."""
    out = {}
    for dev, (path, table) in DEVICES.items():
        cell, key = table.split(".")
        if dev in OPTIONAL and key not in sz[cell]:
            continue
        out[dev] = (path, table)
    return out


def names(sz):
    optional = tuple(f"{dev}.{q}" for dev in present(sz) if dev in OPTIONAL for q in QUANTITIES)
    return (NAMES + optional + (("isolbox_f",) if "isolbox" in sz["gyrator"] else ())
            + (("varactor_f", "varactor_damping_ohm") if "varactor" in sz["core"] else ()))


def parse(text):
    try:
        return spice.figures(text, NAMES)
    except spice.SpiceError as err:
        raise ModesError(f"operating point: {err}") from None


def amplitudes(net, root):
    """|v(node) / v(x)| of each node in the natural mode at root."""
    s, vectors = scipy.linalg.eig(net.g, -net.c)
    vector = vectors[:, int(np.argmin(np.abs(s - root)))]
    x = vector[net.index["x"]]
    if x == 0:
        raise ModesError(f"the mode at {root:.4g} 1/s does not show at X")
    return {node: float(abs(vector[i] / x)) for node, i in net.index.items()}


def solve(op, follower_pmos=True):
    nets = {mode: half_circuit(op, mode, follower_pmos) for mode in MODES}
    roots = {mode: net.roots() for mode, net in nets.items()}
    found, faults = verdict(roots["differential"], roots["common"])
    found["cm_decay_ns"] = decay_ns(nets["common"]) if found["cm_sigma_per_ns"] < 0 else NO_DECAY_NS
    if "dm_pair_ghz" in found:
        root = (found["dm_pair_sigma_per_ns"] + 2j * np.pi * found["dm_pair_ghz"]) * 1e9
        ratios = amplitudes(nets["differential"], root)
        found["dm_y_over_x"], found["dm_out_over_x"] = ratios["y"], ratios["o"]
    return roots, found, faults


def report(op, roots, found, faults, out=sys.stdout):
    w = out.write
    dev = devices(op)
    w(f"operating point: VCTRL {op['vctrl_v']:.4f} V, tuning source {dev['tune']['ids_a'] * 1e3:.4f} mA, "
      f"load {abs(dev['load']['ids_a']) * 1e3:.4f} mA, follower tail {abs(dev['tail']['ids_a']) * 1e3:.4f} mA\n")
    w(f"  Rf {op['rf_ohm']:.1f} Ohm, midpoint {op['damping_ohm']:.2f} Ohm, gate rppd {op['gate_ohm']:.0f} Ohm, "
      f"tank cap {op['tank_f'] * 1e15:.2f} fF, coupling cap {op['coupling_f'] * 1e15:.2f} fF"
      + (f", varactor {op['varactor_f'] * 1e15:.2f} fF, its well's rppd {op['varactor_damping_ohm']:.1f} Ohm"
         if "varactor_f" in op else "") + "\n")
    w("  dev       gm_mS   gds_uS  gmb_uS  VDS-VDSAT_V\n")
    for name, d in dev.items():
        margin = abs(d["vds_v"]) - abs(d["vdss_v"])
        w(f"  {name:<9} {d['gm_s'] * 1e3:<7.3f} {d['gds_s'] * 1e6:<7.1f} {d['gmb_s'] * 1e6:<7.1f} {margin:.3f}\n")
    for mode in MODES:
        w(f"{mode} mode roots (sigma in 1/ns, f in GHz):\n")
        for r in roots[mode]:
            if r.imag < 0:
                continue
            kind = "growing" if r.real > 0 else "decaying" if r.real < 0 else "on the axis"
            w(f"  {r.real / 1e9:12.4f} {r.imag / (2 * np.pi) / 1e9:9.4f}  {kind}\n")
    for name, value in found.items():
        w(f"{name} = {value:.6g}\n")
    for fault in faults:
        w(f"FAIL {fault}\n")
    if not faults:
        w("PASS one growing differential pair, no growing common-mode root\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline modes",
                                 description="The core's small-signal roots in differential and common mode at a "
                                             "corner, the predicted frequency and the common-mode decay time.")
    ap.add_argument("--corner", required=True)
    tuning = ap.add_mutually_exclusive_group(required=True)
    tuning.add_argument("--tune", type=float, help="tuning current of each side in mA; VCTRL is found for it")
    tuning.add_argument("--vctrl", type=float, help="the tuning sources' gate voltage in V")
    ap.add_argument("--vvar", type=float, help="the varactors' VVAR in V, the map's low end's level by default")
    ap.add_argument("--size", action="append", default=[], help="CELL.DEVICE.KEY=VALUE over the sizes file")
    ap.add_argument("--sizes", default=str(SIZES))
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--run-dir", default="build/modes")
    args = ap.parse_args(argv)

    tuning_tag = f"tune_{args.tune:g}ma" if args.tune is not None else f"vctrl_{args.vctrl:g}"
    folder = Path(args.run_dir) / args.corner / tuning_tag
    try:
        corner = corners.get(args.corner, args.limits)
        source = Path(args.sizes).as_posix()
        sz = sizes_mod.check(core.override(sizes_mod.load(args.sizes), args.size), source)
        op, follower_pmos = operating_point(corner, sz, source, folder, args.vctrl, args.tune, args.vvar)
        roots, found, faults = solve(op, bool(follower_pmos))
    except (corners.CornerError, sizes_mod.SizesError, core.CoreError, ModesError, spice.SpiceError) as err:
        print(f"hopline modes: {err}", file=sys.stderr)
        return 2

    print(f"hopline modes: core of {source} {' '.join(args.size)} at {corner.name}; run folder {folder}")
    report(op, roots, found, faults)
    return VERDICT_FAIL if faults else 0
