import math
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(xp)", "v(xn)", "v(outp)", "v(outn)", "i(vddc)")

# a differential trace under this swing, or with fewer upward crossings, is not oscillating
LEAST_SWING_V = 0.01
LEAST_CROSSINGS = 10

# in bins of the Blackman-Harris window: its main lobe's half width
LOBE_BINS = 4
EVEN_HARMONIC_BAND = 0.05
NO_DIFFERENTIAL_RATIO = 1000.0

# A common-mode tone under half its first half's amplitude in the second half falls tenfold within 33 ns, the
# ringing of a Vtune step and not an oscillation.
HELD_SHARE = 0.5


class TraceError(ValueError):
    pass


def read(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames; each of columns must
    be there."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TraceError(f"{path}: no such trace") from None
    if not lines:
        raise TraceError(f"{path}: empty trace")
    names = lines[0].split()
    missing = [c for c in columns if c not in names]
    if missing:
        raise TraceError(f"{path}: no column {', '.join(missing)} in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise TraceError(f"{path}:{number}: {len(words)} values, the header names {len(names)}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if len(rows) < 64:
        raise TraceError(f"{path}: {len(rows)} points, too few for a spectrum")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: a value is not finite")
    found = {name: data[:, i] for i, name in enumerate(names)}
    step = np.diff(found["time"])
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise TraceError(f"{path}: time is not on an even, rising grid")
    return found


def crossings(t, v):
    """Times of the upward zero crossings, interpolated."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def spectrum(v, step_s):
    """Bin frequencies and magnitudes of v without its mean, Blackman-Harris windowed."""
    n = len(v)
    k = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n) + 0.14128 * np.cos(4 * np.pi * k / n)
              - 0.01168 * np.cos(6 * np.pi * k / n))
    power = np.abs(np.fft.rfft((v - v.mean()) * window)) ** 2
    # a sine's power summed over its main lobe, back to its amplitude
    scale = 4.0 / (n * np.sum(window ** 2))
    return np.fft.rfftfreq(n, step_s), power, scale


def amplitude(power, scale, at):
    lo, hi = max(at - LOBE_BINS, 0), min(at + LOBE_BINS + 1, len(power))
    return math.sqrt(scale * power[lo:hi].sum())


def hann(n):
    return np.sin(np.pi * (np.arange(n) + 0.5) / n) ** 2


def fit(t, v, frequencies_hz):
    """Amplitude of each frequency's sine in a least-squares fit beside a level and a slope, the rows weighted to
    a Hann window against leakage from the tones the fit leaves out."""
    elapsed = t - t.mean()
    columns = [np.ones_like(elapsed), elapsed / np.ptp(elapsed)]
    for f in frequencies_hz:
        columns += [np.cos(2 * np.pi * f * elapsed), np.sin(2 * np.pi * f * elapsed)]
    root = np.sqrt(hann(len(t)))
    weighted = np.column_stack(columns) * root[:, None]

    # Normal equations summed by einsum: a BLAS product of this size starts every thread of the machine, which
    # on a loaded machine took eight times as long.
    gram = np.einsum("ij,ik->jk", weighted, weighted)
    coefficients = np.linalg.solve(gram, np.einsum("ij,i->j", weighted, v * root))
    return np.hypot(coefficients[2::2], coefficients[3::2])


def without_even_harmonics(t, v, f0_hz):
    """v less each even harmonic of f0, taken by its projection on the Hann-windowed trace."""
    weight = hann(len(t))
    elapsed = t - t[0]
    out = v.copy()

    # up to a quarter of the sampling rate, so that each harmonic stays clear of its image
    for f in f0_hz * np.arange(2, 0.25 / ((t[1] - t[0]) * f0_hz), 2):
        turn = np.exp(2j * np.pi * f * elapsed)
        out -= 2 * np.real(np.sum(weight * v * turn.conj()) / weight.sum() * turn)
    return out


def half_amplitudes(t, v, f_hz, f0_hz):
    """Amplitudes of the tone at f_hz over the first and the second half of the window."""
    # 2 f0 is strong in the common mode and may lie within a half's resolution of the tone
    below = 2 * math.floor(f_hz / (2 * f0_hz))
    harmonics = [k * f0_hz for k in (below, below + 2) if k > 0]
    half = len(t) // 2
    return [fit(t[part], v[part], [f_hz, *harmonics])[0] for part in (slice(0, half), slice(half, None))]


def figures(columns):
    t = columns["time"]
    step_s = t[1] - t[0]
    diff = columns["v(xp)"] - columns["v(xn)"]
    out = columns["v(outp)"] - columns["v(outn)"]
    common = (columns["v(xp)"] + columns["v(xn)"]) / 2

    half = len(t) // 2
    swing_first, swing_last = np.ptp(diff[:half]), np.ptp(diff[half:])
    found = {
        "swing_core_mvpp": np.ptp(diff) * 1e3,
        "swing_out_mvpp": np.ptp(out) * 1e3,
        "swing_cm_mvpp": np.ptp(common) * 1e3,
        "i_core_ma": abs(columns["i(vddc)"].mean()) * 1e3,
        "settle_pct": 100 * (swing_last - swing_first) / swing_first if swing_first > 0 else 0.0,
    }
    found["swing_mvpp"] = min(found["swing_core_mvpp"], found["swing_out_mvpp"])

    freq, power_diff, scale = spectrum(diff, step_s)
    _, power_out, _ = spectrum(out, step_s)
    bin_hz = freq[1]

    up = crossings(t, diff - diff.mean())
    oscillates = np.ptp(diff) >= LEAST_SWING_V and len(up) >= LEAST_CROSSINGS
    found["oscillates"] = 1.0 if oscillates else 0.0
    if not oscillates:
        _, power_cm, _ = spectrum(common * 2, step_s)
        cm_peak = int(np.argmax(np.where(freq > LOBE_BINS * bin_hz, power_cm, 0)))
        found["cm_peak_ghz"] = freq[cm_peak] / 1e9
        found["cm_ratio"] = NO_DIFFERENTIAL_RATIO
        return found

    # Settling: each whole cycle's swing, and a straight line through them from the first cycle to the last,
    # so that the change across the window is read whole and the sampled peaks' scatter averages out.
    edges = np.searchsorted(t, up)
    centres = (up[:-1] + up[1:]) / 2
    cycles = np.array([np.ptp(diff[a:b]) for a, b in zip(edges[:-1], edges[1:])])
    slope, start = np.polyfit(centres - centres[0], cycles, 1)
    found["settle_pct"] = 100 * slope * (centres[-1] - centres[0]) / start

    f0 = (len(up) - 1) / (up[-1] - up[0])
    found["f0_ghz"] = f0 / 1e9
    fundamental = int(round(f0 / bin_hz))
    core_amplitude = amplitude(power_diff, scale, fundamental)
    found["buffer_gain"] = amplitude(power_out, scale, fundamental) / core_amplitude

    # Common mode without its even harmonics, so that a tone beside 2 f0 is read without the harmonic's lobe.
    # Its largest tone off DC and off every even harmonic that holds its amplitude across the window counts.
    cm = without_even_harmonics(t, common * 2, f0)
    _, power_cm, _ = spectrum(cm, step_s)
    peaks = []
    for i in range(LOBE_BINS + 1, len(power_cm) - 1):
        if not (power_cm[i] > power_cm[i - 1] and power_cm[i] >= power_cm[i + 1]):
            continue
        k = 2 * round(freq[i] / (2 * f0))
        if k > 0 and abs(freq[i] - k * f0) <= max(EVEN_HARMONIC_BAND * k * f0, bin_hz):
            continue
        peaks.append(i)
    cm_peak = 0
    for i in sorted(peaks, key=lambda i: power_cm[i], reverse=True):
        first, second = half_amplitudes(t, cm, freq[i], f0)
        if second >= HELD_SHARE * first:
            cm_peak = i
            break
    found["cm_peak_ghz"] = freq[cm_peak] / 1e9
    found["cm_ratio"] = amplitude(power_cm, scale, cm_peak) / core_amplitude if cm_peak else 0.0
    return found
