from dataclasses import dataclass

import numpy as np

from hopline import model_coefficients


@dataclass(frozen=True)
class GyratorParams:
    """The gyrator paper's Fig. 2 with each device's own capacitances, in S, F and Ohm.

    M1: Cin1 from X to ground, Cgd1 from X to Y, Cout1 from Y to ground.
    M2: Cin2 from Z to X, Cgd2 from Z to ground, Cout2 from X to ground.
    """
    gm1: float
    gm2: float
    gout1: float
    gout2: float
    cin1: float
    cin2: float
    cout1: float
    cout2: float
    cgd1: float
    cgd2: float
    rf: float

    @classmethod
    def equal(cls, gm1, gm2, gout1, gout2, cin, cout, cgd, rf):
        """The paper's case: Cin, Cout and Cgd the same for both devices."""
        return cls(gm1=gm1, gm2=gm2, gout1=gout1, gout2=gout2, cin1=cin, cin2=cin, cout1=cout, cout2=cout,
                   cgd1=cgd, cgd2=cgd, rf=rf)


def coefficients(p):
    """(a0, a1, a2), (b0, b1, b2, b3); with equal devices they are Table I's."""
    return model_coefficients.coefficients(p.gm1, p.gm2, p.gout1, p.gout2, p.cin1, p.cin2, p.cout1, p.cout2,
                                           p.cgd1, p.cgd2, p.rf)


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
