from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class GyratorParams:
    """The gyrator paper's Fig. 2, in S, F and Ohm."""
    gm1: float
    gm2: float
    gout1: float
    gout2: float
    cin: float
    cout: float
    cgd: float
    rf: float


def coefficients(p):
    """Table I, as (a0, a1, a2), (b0, b1, b2, b3)."""
    rf, cin, cout, cgd = p.rf, p.cin, p.cout, p.cgd
    a2 = rf * (cgd + cin) * (cgd + cout)
    a1 = rf * p.gout1 * (cgd + cin) + 2 * cgd + cin + cout
    a0 = p.gout1
    b3 = rf * (2 * cgd**2 * (cin + cout) + cin**2 * (cgd + cout) + cout**2 * (cgd + cin)
               + 4 * cgd * cin * cout)
    b2 = (rf * (cgd * (p.gm1 * (cgd + cin) + p.gm2 * (cgd + cout))
                + p.gout1 * (cgd * cin + (cgd + cin) * (cgd + cin + cout))
                + p.gout2 * (cgd + cin) * (cgd + cout))
          + 3 * (cgd * cin + cin * cout + cgd * cout) + cgd**2 + cin**2 + cout**2)
    b1 = (rf * p.gout1 * (p.gout2 * (cgd + cin) + p.gm2 * cgd)
          + p.gm1 * (cgd + cin) + p.gm2 * (cgd + cout)
          + p.gout1 * (cgd + 2 * cin + cout) + p.gout2 * (2 * cgd + cin + cout))
    b0 = p.gout1 * p.gout2 + p.gm1 * p.gm2 + p.gout1 * p.gm2
    return (a0, a1, a2), (b0, b1, b2, b3)


def zin(p, f_hz):
    """Zin by (1)."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    (a0, a1, a2), (b0, b1, b2, b3) = coefficients(p)
    return (a2 * s**2 + a1 * s + a0) / (b3 * s**3 + b2 * s**2 + b1 * s + b0)


def re_im(p, f_hz):
    """Re(Zin) by (4) and Im(Zin) by (5)."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    (a0, a1, a2), (b0, b1, b2, b3) = coefficients(p)
    nr, ni = a0 - a2 * w**2, a1 * w
    dr, di = b0 - b2 * w**2, b1 * w - b3 * w**3
    den = dr**2 + di**2
    return (nr * dr + ni * di) / den, (ni * dr - nr * di) / den


def holds(re, im):
    """Test (6): negative resistance in series with an inductive reactance, Re(Zin) < 0 and Im(Zin) > 0."""
    return (np.asarray(re) < 0) & (np.asarray(im) > 0)


def series_lr(p, f_hz):
    """Series L in H and R in Ohm."""
    re, im = re_im(p, f_hz)
    return im / (2 * np.pi * np.asarray(f_hz, dtype=float)), re


def _crossing(f, y, i, j):
    if y[i] == y[j]:
        return f[j]
    return f[i] + (f[j] - f[i]) * (0 - y[i]) / (y[j] - y[i])


def _edge(f, re, im, outside, inside):
    # where both tests fail outside, the edge is the crossing nearer the inside sample
    crossings = []
    if not re[outside] < 0:
        crossings.append(_crossing(f, re, outside, inside))
    if not im[outside] > 0:
        crossings.append(_crossing(f, im, outside, inside))
    return max(crossings) if inside > outside else min(crossings)


def bands(f_hz, re, im):
    """[(f_lo, f_hi), ...] where (6) holds; a band that reaches an end of the grid ends there."""
    f = np.asarray(f_hz, dtype=float)
    re, im = np.asarray(re, dtype=float), np.asarray(im, dtype=float)
    if not (f.shape == re.shape == im.shape) or f.ndim != 1 or f.size < 2:
        raise ValueError("bands: frequency, Re and Im must be equal 1-D arrays of two or more points")
    if not np.all(np.diff(f) > 0):
        raise ValueError("bands: the frequency grid must rise")
    if not (np.all(np.isfinite(re)) and np.all(np.isfinite(im))):
        raise ValueError("bands: Re or Im holds a value that is not finite")
    ok = holds(re, im)
    out = []
    i, n = 0, f.size
    while i < n:
        if not ok[i]:
            i += 1
            continue
        j = i
        while j + 1 < n and ok[j + 1]:
            j += 1
        lo = f[i] if i == 0 else _edge(f, re, im, i - 1, i)
        hi = f[j] if j == n - 1 else _edge(f, re, im, j + 1, j)
        out.append((float(lo), float(hi)))
        i = j + 1
    return out
