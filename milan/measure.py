"""Figures computed from simulator output: edge, rejection, trim choice, harmonics, currents."""
import numpy as np

TARGET_EDGE_HZ = 45.0


class MeasureError(ValueError):
    """A figure cannot be read from the data given."""


def _check(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("need two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("data holds nan or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep must rise strictly")
    return x, y


def db(ratio):
    return 20.0 * np.log10(ratio)


def gain_at(freq, mag, f):
    """Magnitude at f, interpolated linearly in log frequency and dB."""
    freq, mag = _check(freq, mag)
    if np.any(mag <= 0):
        raise MeasureError("magnitude must be positive")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return 10 ** (np.interp(np.log10(f), np.log10(freq), db(mag)) / 20.0)


def edge_hz(freq, mag, ref_hz=10.0, drop_db=3.0):
    """First frequency above ref_hz where the gain falls drop_db below the gain at ref_hz."""
    freq, mag = _check(freq, mag)
    rel = db(mag / gain_at(freq, mag, ref_hz))
    above = np.nonzero((freq > ref_hz) & (rel <= -drop_db))[0]
    if above.size == 0:
        raise MeasureError(f"the gain never falls {drop_db} dB below its value at {ref_hz} Hz")
    k = above[0]
    f0, f1 = np.log10(freq[k - 1]), np.log10(freq[k])
    r0, r1 = rel[k - 1], rel[k]
    return 10 ** (f0 + (-drop_db - r0) * (f1 - f0) / (r1 - r0))


def rejection_db(freq, mag, f, ref_hz=10.0):
    """Attenuation at f relative to ref_hz, positive when f is lower."""
    return db(gain_at(freq, mag, ref_hz) / gain_at(freq, mag, f))


def band_rejection_db(freq, mag, ref_gain, f_lo, f_hi):
    """Least attenuation relative to ref_gain over the points from f_lo to f_hi."""
    freq, mag = _check(freq, mag)
    inside = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {f_lo} to {f_hi} Hz")
    return float(np.min(db(ref_gain / mag[inside])))


def choose_code(edges, target=TARGET_EDGE_HZ):
    """Trim code whose edge lies nearest target; on a tie the lower code."""
    edges = list(edges)
    if len(edges) != 16:
        raise MeasureError(f"need the edge of all 16 codes, got {len(edges)}")
    if not all(e is not None and np.isfinite(e) for e in edges):
        raise MeasureError("an edge is missing")
    return int(np.argmin([abs(e - target) for e in edges]))


def search_code(edge_of, count=16, target=TARGET_EDGE_HZ):
    """The code choose_code would return, found by bisection on an edge that rises with the code.

    edge_of(code) gives the edge of one code. Returns the code and the edges read, by code.
    """
    edges = {}

    def edge(code):
        if code not in edges:
            value = edge_of(code)
            if value is None or not np.isfinite(value):
                raise MeasureError(f"the edge of code {code} is missing")
            edges[code] = float(value)
        return edges[code]

    # first code whose edge reaches the target, or the last code
    low, high = 0, count - 1
    for _ in range(count.bit_length()):
        if low == high:
            break
        middle = (low + high) // 2
        if edge(middle) >= target:
            high = middle
        else:
            low = middle + 1
    if low != high:
        raise MeasureError("the bisection did not close")

    candidates = [code for code in (low - 1, low) if code >= 0]
    nearest = min(candidates, key=lambda code: (abs(edge(code) - target), code))
    read = sorted(edges)
    if any(edges[a] >= edges[b] for a, b in zip(read, read[1:])):
        raise MeasureError("the edges read do not rise with the code")
    return nearest, edges


def tone_amplitudes(t, y, freqs, t_start, periods_of):
    """Amplitude of each tone in freqs, over a whole number of periods of periods_of Hz from t_start."""
    t, y = _check(t, y)
    window = 1.0 / periods_of
    span = t[-1] - t_start
    count = int(np.floor(span / window + 1e-9))
    if count < 1 or t_start < t[0]:
        raise MeasureError("the record is shorter than one period of the lowest tone")
    n = 4096 * count
    ts = t_start + np.arange(n) * (count * window / n)
    ys = np.interp(ts, t, y)
    ys = ys - ys.mean()
    out = []
    for f in freqs:
        phase = 2 * np.pi * f * ts
        out.append(2.0 * abs(np.mean(ys * np.exp(-1j * phase))))
    return out


def hd3_dbc(t, y, f0, t_start):
    """Third harmonic against the fundamental, in dBc, over whole periods of f0 from t_start."""
    a1, a3 = tone_amplitudes(t, y, [f0, 3 * f0], t_start, f0)
    if a1 <= 0:
        raise MeasureError("no fundamental")
    return float(db(max(a3, 1e-30) / a1))


def mean_current(t, i, t_from, t_to):
    """Time average of a current from t_from to t_to, by the trapezoid rule."""
    t, i = _check(t, i)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError("averaging window outside the record")
    ts = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    vs = np.interp(ts, t, i)
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2.0 / (t_to - t_from))


def settle_time(t, y, t_event, tolerance, final):
    """Time after t_event from which y stays within tolerance (relative) of final."""
    t, y = _check(t, y)
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero((t >= t_event) & (np.abs(y - final) > abs(final) * tolerance))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= t.size:
        raise MeasureError("never settles within the record")
    return float(t[k + 1] - t_event)


def crossing_time(t, y, level, rising=True, after=0.0):
    """First time after `after` that y crosses level in the given direction."""
    t, y = _check(t, y)
    s = y - level
    for k in range(1, t.size):
        if t[k] <= after:
            continue
        if (rising and s[k - 1] < 0 <= s[k]) or (not rising and s[k - 1] > 0 >= s[k]):
            return float(t[k - 1] + (t[k] - t[k - 1]) * (-s[k - 1]) / (s[k] - s[k - 1]))
    raise MeasureError("no crossing")


def phase_margin_deg(freq, loop):
    """Phase margin of a negative-feedback loop from its complex return ratio -v(return)/v(injected)."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 2 or loop.shape != freq.shape or not np.all(np.isfinite(loop)):
        raise MeasureError("need a finite loop gain on the sweep")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    k = below[0]
    phase = np.unwrap(np.angle(loop))
    turns = np.round(phase[0] / (2 * np.pi))
    if abs(phase[0] - 2 * np.pi * turns) > np.pi / 2:
        raise MeasureError("the loop gain starts near 180 degrees: positive feedback or a swapped sign")
    x0, x1 = np.log10(mag[k - 1]), np.log10(mag[k])
    p = phase[k - 1] + (0 - x0) * (phase[k] - phase[k - 1]) / (x1 - x0)
    return float(180.0 + np.degrees(p - 2 * np.pi * turns))
