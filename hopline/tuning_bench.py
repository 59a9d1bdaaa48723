import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hopline import band, corners, stages, trace
from hopline.stages import GRID_STEP_V, SETTLE_LIMIT_PCT

TRACE = "tuning.dat"

# The bench steps through the grid over the whole control range with the sizing loop's holds and windows,
# which benches/tuning.sp writes out in its PWL.
VTUNE_V = tuple(round(band.VTUNE_FULL_V[0] + GRID_STEP_V * i, 2)
                for i in range(round((band.VTUNE_FULL_V[1] - band.VTUNE_FULL_V[0]) / GRID_STEP_V) + 1))

# the block's nets in the trace, under the names that hopline.trace reads
NETS = {"v(xvco.xp)": "v(xp)", "v(xvco.xn)": "v(xn)", "v(outp)": "v(outp)", "v(outn)": "v(outn)",
        "i(vddc)": "i(vddc)"}
VTUNE_CURRENT = "i(vtune)"

# what a failed bench prints for each row, each past its limit whatever the limit
FAILED = {"f_min_ghz": 1000.0, "f_max_ghz": 0.0, "f_min_pump_ghz": 1000.0, "f_max_pump_ghz": 0.0,
          "swing_min_mvpp": 0.0, "kvco_ratio": 1000.0}


class BenchError(RuntimeError):
    pass


def windows_ns(count=len(VTUNE_V)):
    return stages.windows_ns(count)


def read(path):
    """The trace's columns under hopline.trace's names, with the VTUNE current."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: the bench wrote no trace")
    try:
        columns = trace.read(path, ("time",) + tuple(NETS) + (VTUNE_CURRENT,))
    except trace.TraceError as err:
        raise BenchError(str(err)) from None
    except OSError as err:
        raise BenchError(f"{path}: {err.strerror}") from None
    return {NETS.get(name, name): values for name, values in columns.items()}


def points(columns):
    """Each grid point's figures from its window, and the mean VTUNE current in nA."""
    out = []
    t = columns["time"]
    if t[-1] < windows_ns()[-1][1] * 1e-9 * (1 - 1e-6):
        raise BenchError(f"the trace ends at {t[-1] * 1e9:.1f} ns, before the last point's window")
    for start_ns, end_ns in windows_ns():
        keep = (t >= start_ns * 1e-9) & (t < end_ns * 1e-9)
        found = trace.figures({name: values[keep] for name, values in columns.items()})
        found["i_vtune_na"] = abs(columns[VTUNE_CURRENT][keep].mean()) * 1e9
        out.append(found)
    return out


def figures(found_points, low_ghz, high_ghz):
    """The rows' figures, and the reasons the bench fails, if any."""
    reasons = []
    for v, p in zip(VTUNE_V, found_points):
        if not p["oscillates"]:
            reasons.append(f"no oscillation at Vtune {v:.2f} V")
        elif abs(p["settle_pct"]) >= SETTLE_LIMIT_PCT:
            reasons.append(f"the swing moves {p['settle_pct']:+.2f}% across the window at Vtune {v:.2f} V")
    out = {"i_core_max_ma": max(p["i_core_ma"] for p in found_points),
           "cm_ratio_max": max(p["cm_ratio"] for p in found_points),
           "settle_max_pct": max(abs(p["settle_pct"]) for p in found_points)}
    if reasons:
        out.update(FAILED)
        return out, reasons
    curve = band.check("tuning", {"vtune_v": list(VTUNE_V), "f_ghz": [p["f0_ghz"] for p in found_points],
                                  "swing_mvpp": [p["swing_mvpp"] for p in found_points],
                                  "i_core_ma": [p["i_core_ma"] for p in found_points]})
    out["f_min_ghz"], out["f_max_ghz"] = band.band(curve, band.VTUNE_FULL_V)
    out["f_min_pump_ghz"], out["f_max_pump_ghz"] = band.band(curve, band.VTUNE_PUMP_V)
    out["swing_min_mvpp"] = min(p["swing_mvpp"] for p in found_points)
    out["kvco_ratio"] = band.kvco_ratio(curve, low_ghz, high_ghz)
    return out, reasons


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m hopline.tuning_bench",
                                 description="The tuning bench's figures from its trace, as sign-off's post-script.")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--config", default=str(corners.CONFIG))
    args = ap.parse_args(argv)
    try:
        low_ghz, high_ghz = (band.limits(args.config)[name] for name in ("band_low_ghz", "band_high_ghz"))
        found_points = points(read(Path(args.folder) / TRACE))
        found, reasons = figures(found_points, low_ghz, high_ghz)
    except (BenchError, band.BandError, corners.CornerError, KeyError) as err:
        print(f"tuning bench: {err}", file=sys.stderr)
        return 2
    for v, p in zip(VTUNE_V, found_points):
        f = f"{p['f0_ghz']:.4f} GHz" if p["oscillates"] else "no oscillation"
        print(f"* Vtune {v:.2f} V: {f}, {p['swing_mvpp']:.1f} mVpp, {p['i_core_ma']:.3f} mA, "
              f"settle {p['settle_pct']:+.2f}%, cm ratio {p['cm_ratio']:.3g}, VTUNE {p['i_vtune_na']:.1f} nA")
    for reason in reasons:
        print(f"* the bench fails: {reason}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
