import argparse
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hopline import corners

# the rows' Vtune ranges: the whole control range, and the charge pump's
VTUNE_FULL_V = (0.1, 1.1)
VTUNE_PUMP_V = (0.3, 0.9)
VTUNE_TOLERANCE_V = 1e-3
NO_RATIO = 1000.0
COLUMNS = ("vtune_v", "f_ghz", "swing_mvpp", "i_core_ma")


class BandError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    vtune_v: np.ndarray
    f_ghz: np.ndarray
    swing_mvpp: np.ndarray
    i_core_ma: np.ndarray

    def within(self, vtune_range):
        lo, hi = vtune_range
        keep = (self.vtune_v >= lo - VTUNE_TOLERANCE_V) & (self.vtune_v <= hi + VTUNE_TOLERANCE_V)
        return self.vtune_v[keep], self.f_ghz[keep]


def check(name, table):
    """The Curve of one corner's tuning points, {column: values}, or BandError."""
    where = f"corner {name}"
    if not isinstance(table, dict):
        raise BandError(f"{where}: not a table of {', '.join(COLUMNS)}")
    columns = {}
    for key in COLUMNS:
        if key not in table:
            raise BandError(f"{where}: {key}: missing")
        values = table[key]
        if isinstance(values, (str, dict)) or not hasattr(values, "__len__"):
            raise BandError(f"{where}: {key}: not an array")
        if not all(isinstance(x, numbers.Real) and not isinstance(x, bool) for x in values):
            raise BandError(f"{where}: {key}: not a number in {list(values)!r}")
        columns[key] = np.array(values, dtype=float)

    lengths = {key: len(values) for key, values in columns.items()}
    if len(set(lengths.values())) > 1:
        raise BandError(f"{where}: arrays of unequal length ({', '.join(f'{k} {n}' for k, n in lengths.items())})")
    if lengths["vtune_v"] == 0:
        raise BandError(f"{where}: no points")
    for key, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise BandError(f"{where}: {key}: a value is not finite")
    if np.any(columns["f_ghz"] <= 0):
        raise BandError(f"{where}: f_ghz: a frequency is not positive")
    if np.any(np.diff(columns["vtune_v"]) <= 0):
        raise BandError(f"{where}: vtune_v does not rise strictly")

    vtune = columns["vtune_v"]
    for end in (*VTUNE_FULL_V, *VTUNE_PUMP_V):
        if not np.any(np.abs(vtune - end) <= VTUNE_TOLERANCE_V):
            raise BandError(f"{where}: no point at Vtune {end:g} V")
    return Curve(**columns)


def read(path):
    """{corner: Curve} of a points file, one table a corner."""
    path = Path(path)
    data = corners.read_toml(path, "points file", BandError)
    if not data:
        raise BandError(f"{path}: no corners")
    try:
        return {name: check(name, table) for name, table in data.items()}
    except BandError as err:
        raise BandError(f"{path}: {err}") from None


def band(curve, vtune_range):
    """(f_min, f_max) over the points in vtune_range."""
    _, f = curve.within(vtune_range)
    return float(f.min()), float(f.max())


def overlap(bands):
    """The band that every corner covers: the greatest f_min to the least f_max."""
    if not bands:
        raise BandError("no corners")
    return max(lo for lo, _ in bands), min(hi for _, hi in bands)


def covers(found, low_ghz, high_ghz):
    return found[0] <= low_ghz and found[1] >= high_ghz


def kvco_ratio(curve, low_ghz, high_ghz):
    """Largest over smallest |df/dVtune| of the segments between low_ghz and high_ghz, NO_RATIO on a sign change or a zero."""
    v, f = curve.within(VTUNE_FULL_V)
    slopes = np.diff(f) / np.diff(v)

    # in-band segments
    lower, upper = np.minimum(f[:-1], f[1:]), np.maximum(f[:-1], f[1:])
    # Clipping a straight segment at an interpolated edge keeps its slope, so a segment counts when some
    # length of it lies in the band. One that only touches an edge does not, and a flat one counts when inside.
    inside = np.where(lower == upper, (lower >= low_ghz) & (upper <= high_ghz),
                      np.minimum(upper, high_ghz) > np.maximum(lower, low_ghz))
    slopes = slopes[inside]

    # a curve that never enters the band cannot pass
    if slopes.size == 0:
        return NO_RATIO
    if np.any(slopes == 0) or (np.any(slopes > 0) and np.any(slopes < 0)):
        return NO_RATIO
    return float(np.abs(slopes).max() / np.abs(slopes).min())


def limits(config=corners.CONFIG):
    return {
        "band_low_ghz": corners.spec_bound("band_low_ghz", "max", config),
        "band_high_ghz": corners.spec_bound("band_high_ghz", "min", config),
        "band_pump_low_ghz": corners.spec_bound("band_pump_low_ghz", "max", config),
        "band_pump_high_ghz": corners.spec_bound("band_pump_high_ghz", "min", config),
        "kvco_ratio": corners.spec_bound("kvco_ratio", "max", config),
    }


def figures(curves, found_limits):
    """Each corner's bands and KVCO ratio, the overlaps, whether they cover, and the worst KVCO ratio."""
    if not curves:
        raise BandError("no corners")
    low, high = found_limits["band_low_ghz"], found_limits["band_high_ghz"]
    each = {}
    for name, curve in curves.items():
        f_min, f_max = band(curve, VTUNE_FULL_V)
        f_min_pump, f_max_pump = band(curve, VTUNE_PUMP_V)
        each[name] = {"f_min_ghz": f_min, "f_max_ghz": f_max, "f_min_pump_ghz": f_min_pump,
                      "f_max_pump_ghz": f_max_pump, "kvco_ratio": kvco_ratio(curve, low, high)}

    full = overlap([(e["f_min_ghz"], e["f_max_ghz"]) for e in each.values()])
    pump = overlap([(e["f_min_pump_ghz"], e["f_max_pump_ghz"]) for e in each.values()])
    return {
        "corners": each,
        "f_min_ghz": full[0],
        "f_max_ghz": full[1],
        "band_covered": covers(full, low, high),
        "f_min_pump_ghz": pump[0],
        "f_max_pump_ghz": pump[1],
        "band_pump_covered": covers(pump, found_limits["band_pump_low_ghz"], found_limits["band_pump_high_ghz"]),
        "kvco_ratio": max(e["kvco_ratio"] for e in each.values()),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m hopline.band",
                                 description="Each corner's band and KVCO ratio, and the overlap of all corners.")
    ap.add_argument("points", help="a points file, one table a corner with vtune_v, f_ghz, swing_mvpp, i_core_ma")
    ap.add_argument("--config", default=str(corners.CONFIG), help="the configuration whose rows give the limits")
    args = ap.parse_args(argv)
    try:
        found = figures(read(args.points), limits(args.config))
    except (BandError, corners.CornerError) as err:
        print(f"hopline band: {err}", file=sys.stderr)
        return 2

    for name, each in found["corners"].items():
        for key, value in each.items():
            print(f"{name}.{key} = {value:.6g}")
    for key in ("f_min_ghz", "f_max_ghz", "band_covered", "f_min_pump_ghz", "f_max_pump_ghz", "band_pump_covered",
                "kvco_ratio"):
        print(f"{key} = {float(found[key]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
