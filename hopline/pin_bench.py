import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hopline import trace

TRACE = "bias_pin_vco.dat"
NETS = {"v(xvco.xp)": "v(xp)", "v(xvco.xn)": "v(xn)", "v(outp)": "v(outp)", "v(outn)": "v(outn)"}

# EN rises at 1 to 2 ns in the bench; the block must have started 200 ns later
EN_NS = 2.0
FROM_NS = 200.0
WINDOW_NS = 5.0


class BenchError(RuntimeError):
    pass


def read(path):
    try:
        columns = trace.read(path, ("time",) + tuple(NETS))
    except trace.TraceError as err:
        raise BenchError(str(err)) from None
    except OSError as err:
        raise BenchError(f"{path}: {err.strerror}") from None
    return {NETS.get(name, name): values for name, values in columns.items()}


def windows(columns, from_ns=FROM_NS, window_ns=WINDOW_NS):
    """Each whole window's swing, the smaller of the core's differential and the buffers', in mVpp, and its
    frequency in GHz, 0 where the core does not oscillate."""
    t = columns["time"] * 1e9 - EN_NS
    end_ns = t[-1]
    count = int((end_ns - from_ns) // window_ns + 1e-9)
    if count < 1:
        raise BenchError(f"the trace ends {end_ns:.1f} ns after EN, before one {window_ns:g} ns window "
                         f"from {from_ns:g} ns")
    diff = columns["v(xp)"] - columns["v(xn)"]
    out = columns["v(outp)"] - columns["v(outn)"]
    found = []
    for k in range(count):
        start = from_ns + k * window_ns
        keep = (t >= start) & (t < start + window_ns)
        if keep.sum() < 16:
            raise BenchError(f"the window from {start:g} ns holds {keep.sum()} points")
        swing_mvpp = min(np.ptp(diff[keep]), np.ptp(out[keep])) * 1e3
        up = trace.crossings(t[keep], diff[keep] - diff[keep].mean())
        still = np.ptp(diff[keep]) < trace.LEAST_SWING_V or len(up) < 2
        f_ghz = 0.0 if still else (len(up) - 1) / (up[-1] - up[0])
        found.append((swing_mvpp, f_ghz))
    return found


def figures(found):
    swings = [s for s, _ in found]
    frequencies = [f for _, f in found]
    return {"swing_min_mvpp": min(swings), "f_min_ghz": min(frequencies), "f_max_ghz": max(frequencies),
            "f_spread_mhz": (max(frequencies) - min(frequencies)) * 1e3}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline.pin_bench",
                                 description="The least swing and the frequency's spread over 5 ns windows of "
                                             "the VCO's run from EN with a capacitance on RBIAS.")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    try:
        found = windows(read(Path(args.folder) / TRACE))
    except BenchError as err:
        print(f"hopline.pin_bench: {err}", file=sys.stderr)
        return 2
    for name, value in figures(found).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
