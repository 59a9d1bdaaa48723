import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from hopline import trace

TRACE = "cmkick.dat"
LOG = "run.log"
COLUMNS = ("time", "v(xvco.xp)", "v(xvco.xn)")

# the kick's 5 mV must fall tenfold; a deviation still over that in the run's last tenth has not decayed
FALL = 0.1
LAST_PART = 0.1
NO_DECAY_NS = 1000.0

# The core is an oscillator, so the differential mode grows out of the solver's rounding some tens of ns
# after the kick and then puts its own even harmonics on the common mode. The trace is read up to where
# the differential first reaches this.
DIFFERENTIAL_LIMIT_V = 10e-3

OP_LINE = re.compile(r"^\s*vx_op_v\s*=\s*(\S+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def read(folder, trace_name=TRACE):
    """(time, common mode, differential, the common mode's operating point) from the bench's trace and log."""
    folder = Path(folder)
    try:
        log = (folder / LOG).read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{folder / LOG}: the bench wrote no such file") from None
    found = OP_LINE.findall(log)
    if len(found) != 1:
        raise BenchError(f"{folder / LOG}: {len(found)} lines of vx_op_v, not one")
    try:
        vx_op_v = float(found[0])
    except ValueError:
        raise BenchError(f"{folder / LOG}: vx_op_v is not a number: {found[0]!r}") from None
    if not (folder / trace_name).is_file():
        raise BenchError(f"{folder / trace_name}: the bench wrote no such file")
    try:
        columns = trace.read(folder / trace_name, COLUMNS)
    except trace.TraceError as err:
        raise BenchError(str(err)) from None
    xp, xn = columns["v(xvco.xp)"], columns["v(xvco.xn)"]
    return columns["time"], (xp + xn) / 2, xp - xn, vx_op_v


def before_differential(t, common, differential):
    """The trace up to where the differential mode first reaches DIFFERENTIAL_LIMIT_V."""
    over = np.nonzero(np.abs(differential) >= DIFFERENTIAL_LIMIT_V)[0]
    end = over[0] if over.size else len(t)
    return t[:end], common[:end]


def decay_ns(t, common, vx_op_v):
    """Time for |common - operating point| to fall tenfold from its start and stay under; NO_DECAY_NS if it
    is still over in the run's last tenth."""
    deviation = np.abs(common - vx_op_v)
    start = deviation[0]
    if not start > 0:
        raise BenchError("the common mode starts at its operating point, so there was no kick")
    over = np.nonzero(deviation >= FALL * start)[0]
    last = over[-1]
    if last == len(t) - 1 or t[last] >= t[-1] - LAST_PART * (t[-1] - t[0]):
        return NO_DECAY_NS
    # interpolated to the crossing
    k = last
    t_cross = t[k] + (deviation[k] - FALL * start) * (t[k + 1] - t[k]) / (deviation[k] - deviation[k + 1])
    return float((t_cross - t[0]) * 1e9)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m hopline.cmkick_bench",
                                 description="The common-mode kick's decay time, as sign-off's post-script.")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--trace", default=TRACE, help=f"the bench's trace in the folder, {TRACE} by default")
    args = ap.parse_args(argv)
    try:
        t, common, differential, vx_op_v = read(args.folder, args.trace)
        t_read, common_read = before_differential(t, common, differential)
        if len(t_read) < 2:
            raise BenchError("the differential mode is over its limit from the start")
        t_decay_ns = decay_ns(t_read, common_read, vx_op_v)
    except BenchError as err:
        print(f"cmkick bench: {err}", file=sys.stderr)
        return 2
    print(f"* common mode {abs(common[0] - vx_op_v) * 1e3:.2f} mV off {vx_op_v:.4f} V at the start, "
          f"{abs(common_read[-1] - vx_op_v) * 1e3:.3f} mV at {t_read[-1] * 1e9:.1f} ns, where the read ends")
    print(f"t_decay_ns = {t_decay_ns:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
