import argparse
import sys
from pathlib import Path

import numpy as np

from hopline import corners, model, op, sizes as sizes_mod, spice

F_LO_HZ, F_HI_HZ, POINTS = 0.1e9, 20e9, 4001


def report(corner_name, op_figures, params, out=sys.stdout):
    w = out.write
    t = op.device_terms(op_figures)
    w(f"operating point at {corner_name}:\n")
    w(f"  VX {op_figures['vx_v']:.4f} V, VY {op_figures['vy_v']:.4f} V, headroom VDDC - VY "
      f"{op_figures['headroom_v']:.4f} V, Rf {op_figures['rf_ohm']:.1f} Ohm\n")
    if "isolbox_f" in op_figures:
        w(f"  M2 in an isolbox, its bulk on X; the isolbox's junction on X {op_figures['isolbox_f'] * 1e15:.2f} fF\n")
    w("  dev  ids_mA  vgs_V   vds_V   vth_V   vdss_V  gm_mS   gds_uS  gmb_uS  Cin_fF  Cgd_fF  Cout_fF\n")
    for dev, key in (("M1", "xm1"), ("M2", "xm2")):
        g = lambda q: op_figures[f"{key}.{q}"]
        w(f"  {dev}   {g('ids_a') * 1e3:<7.4f} {g('vgs_v'):<7.4f} {g('vds_v'):<7.4f} {g('vth_v'):<7.4f} "
          f"{g('vdss_v'):<7.4f} {g('gm_s') * 1e3:<7.3f} {g('gds_s') * 1e6:<7.1f} {g('gmb_s') * 1e6:<7.1f} "
          f"{t[dev.lower()]['cin'] * 1e15:<7.2f} {t[dev.lower()]['cgd'] * 1e15:<7.2f} {t[dev.lower()]['cout'] * 1e15:.2f}\n")
    p = params
    w("model parameters (the gyrator paper, Fig. 2, each device with its own capacitances):\n")
    w(f"  gm1 {p.gm1 * 1e3:.4f} mS, gm2 {p.gm2 * 1e3:.4f} mS, gout1 {p.gout1 * 1e6:.2f} uS, "
      f"gout2 {p.gout2 * 1e6:.2f} uS, Rf {p.rf:.1f} Ohm\n")
    w(f"  Cin1 {p.cin1 * 1e15:.2f} fF, Cout1 {p.cout1 * 1e15:.2f} fF, Cgd1 {p.cgd1 * 1e15:.2f} fF; "
      f"Cin2 {p.cin2 * 1e15:.2f} fF, Cout2 {p.cout2 * 1e15:.2f} fF, Cgd2 {p.cgd2 * 1e15:.2f} fF\n")
    # M1's drain against its gate, M2's source against its gate: the pairs whose charge Fig. 2 takes as one capacitor
    pairs = (("M1", "xm1", "cdg", "cgd"), ("M2", "xm2", "csg", "cgs"))
    try:
        text = "; ".join(f"{dev} {a} {op_figures[f'{key}.{a}_f'] * 1e15:.2f} fF against "
                         f"{b} {op_figures[f'{key}.{b}_f'] * 1e15:.2f} fF" for dev, key, a, b in pairs)
    except KeyError:
        text = "not in the operating point"
    w(f"  left out of Fig. 2, PSP's transcapacitances: {text}\n")
    (a0, a1, a2), (b0, b1, b2, b3) = model.coefficients(p)
    w(f"  coefficients: a0 {a0:.5e}, a1 {a1:.5e}, a2 {a2:.5e}; b0 {b0:.5e}, b1 {b1:.5e}, b2 {b2:.5e}, b3 {b3:.5e}\n")
    w(f"  Zin(0) = a0/b0 = {a0 / b0:.4f} Ohm\n")
    f = np.logspace(np.log10(F_LO_HZ), np.log10(F_HI_HZ), POINTS)
    re, im = model.re_im(p, f)
    found = model.bands(f, re, im)
    w(f"band where (6) holds, Re(Zin) < 0 and Im(Zin) > 0, from {F_LO_HZ / 1e9:g} to {F_HI_HZ / 1e9:g} GHz "
      f"on {POINTS} points:\n")
    if not found:
        i = int(np.argmin(re))
        w(f"  none: the least Re(Zin) is {re[i]:.2f} Ohm at {f[i] / 1e9:.3f} GHz, where Im(Zin) is {im[i]:.2f} Ohm\n")
    for lo, hi in found:
        inside = (f >= lo) & (f <= hi)
        i = int(np.argmin(np.where(inside, re, np.inf)))
        lh, rr = model.series_lr(p, f[i])
        ends = " (the band reaches an end of the scan)" if lo <= f[0] or hi >= f[-1] else ""
        w(f"  {lo / 1e9:.3f} to {hi / 1e9:.3f} GHz{ends}; the least Re(Zin) in it {rr:.2f} Ohm at {f[i] / 1e9:.3f} GHz, "
          f"where L = {lh * 1e9:.2f} nH\n")
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline model",
                                 description="The gyrator's operating point, model parameters and the band where (6) holds.")
    ap.add_argument("--corner", required=True, help="a corner of the limits file, such as tt")
    ap.add_argument("--sizes", default="sizes/vco.toml")
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--run-dir", default="build/model", help="run folders go under it (default %(default)s)")
    args = ap.parse_args(argv)
    folder = Path(args.run_dir) / args.corner
    try:
        c = corners.get(args.corner, args.limits)
        figures = op.run(args.corner, folder, args.sizes, args.limits)
        params = op.to_params(figures)
    except (corners.CornerError, sizes_mod.SizesError, op.OpError, spice.SpiceError) as err:
        print(f"hopline model: {err}", file=sys.stderr)
        return 2
    print(f"hopline model: gyrator of {args.sizes} at corner {c.name} ({c.process}, res {c.res}, cap {c.cap}, "
          f"{c.temp:g} C, {c.vdd:g} V); run folder {folder}")
    report(c.name, figures, params)
    return 0


if __name__ == "__main__":
    sys.exit(main())
