import math
import sys

import numpy as np

from sulwick import records

# logic levels of dout, fractions of vdd
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


def edges(t, v, level):
    """[(time, +1 or -1)] where v crosses level, times interpolated linearly."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = v[k], v[k + 1]
        frac = (level - v0) / (v1 - v0) if v1 != v0 else 0.0
        found.append((t[k] + frac * (t[k + 1] - t[k]), 1 if above[k + 1] else -1))
    return found


def logic_level(value, vdd):
    if value > HIGH_FRACTION * vdd:
        return 1
    if value < LOW_FRACTION * vdd:
        return 0
    return "x"


def count_errors(t, dout, vdd, t0, tbit, bits, t_watch):
    """(errors, latency in s or None, sampled bits: 0, 1 or "x") of the decode record."""
    t, dout = np.asarray(t, float), np.asarray(dout, float)
    n = len(bits)
    if t[0] > t_watch or t[-1] < t0 + (n + 0.25) * tbit:
        raise records.RecordError(f"record spans {t[0]:.4g} to {t[-1]:.4g} s, but the pattern needs {t_watch:.4g} "
                                  f"to {t0 + (n + 0.25) * tbit:.4g} s: truncated")
    found = [(when, way) for when, way in edges(t, dout, vdd / 2) if when >= t_watch]
    if not found:
        return n, None, []
    idle = [0] + list(bits) + [0]
    change = [idle[j + 1] - idle[j] for j in range(n + 1)]       # at boundary j: +1, -1 or 0
    first = next((j for j in range(n + 1) if change[j]), None)
    latency = None
    if first is not None:
        aim = t0 + first * tbit
        latency = next((when - aim for when, way in found if way == change[first] and aim <= when <= aim + tbit / 2), None)
    wrong = set()
    if first is not None and latency is None:
        wrong.add(min(first, n - 1))                              # no first edge
    start = t0 + (latency if latency is not None else 0.0)
    sampled = []
    for k in range(n):
        value = logic_level(np.interp(start + (k + 0.5) * tbit, t, dout), vdd)
        sampled.append(value)
        if value != bits[k]:
            wrong.add(k)
    at_boundary = {j: [] for j in range(n + 1)}
    idle_edges = []
    for when, way in found:
        j = int(round((when - start) / tbit))
        if 0 <= j <= n and abs(when - (start + j * tbit)) <= tbit / 4:
            at_boundary[j].append(way)
            continue
        k = math.floor((when - start) / tbit)
        if 0 <= k < n:
            wrong.add(k)
        else:
            idle_edges.append(way)
    for j, ways in at_boundary.items():
        expected = [change[j]] if change[j] else []
        if ways != expected:
            wrong.add(min(j, n - 1))
    awake_at_watch = logic_level(np.interp(t_watch, t, dout), vdd) != 0
    idle_errors = sum(1 for way in idle_edges if way > 0) + int(awake_at_watch)
    return len(wrong) + idle_errors, latency, sampled


def eye(t, out, vth, t0, tbit, bits, latency, one_low=True):
    """(eye, margin of the ones, margin of the zeros) in V, over the central half of each bit."""
    t, out = np.asarray(t, float), np.asarray(out, float)
    start = t0 + (latency or 0.0)
    ones, zeros = [], []
    for k, bit in enumerate(bits):
        inside = (t >= start + (k + 0.25) * tbit) & (t <= start + (k + 0.75) * tbit)
        if not np.any(inside):
            raise records.RecordError(f"no sample in the centre of bit {k}")
        piece = out[inside]
        # worst level, nearest the threshold
        worst_one = piece.max() if one_low else piece.min()
        worst_zero = piece.min() if one_low else piece.max()
        (ones if bit else zeros).append(worst_one if bit else worst_zero)
    if not ones or not zeros:
        raise records.RecordError("the pattern needs both ones and zeros for an eye")
    sign = 1.0 if one_low else -1.0
    margin_one = min(sign * (vth - level) for level in ones)
    margin_zero = min(sign * (level - vth) for level in zeros)
    return margin_one + margin_zero, margin_one, margin_zero


def pattern_bits(text):
    if not text or any(c not in "01" for c in text):
        raise records.RecordError(f"pattern '{text}' is not a string of 0 and 1")
    return [int(c) for c in text]


def run(argv=None):
    folder = records.run_dir()
    par = folder / "decode.par"
    if not par.is_file():
        raise records.RecordError(f"{par}: parameter file is missing")
    words = par.read_text(errors="replace").split()
    text = next((w.partition("=")[2] for w in words if w.lower().startswith("pattern=")), "")
    bits = pattern_bits(text)
    params = records.read_params_text(" ".join(w for w in words if not w.lower().startswith("pattern=")), par)
    vdd, t0, tbit, t_watch, one_low = records.need(params, par, "vdd", "t0", "tbit", "twatch", "one_low")
    rec = records.read(folder / "decode.txt", ["v(dout)", "v(out)", "v(vth)"])
    t = np.asarray(rec["scale"])
    errors, latency, sampled = count_errors(t, rec["v(dout)"], vdd, t0, tbit, bits, t_watch)
    window = (t >= t0) & (t <= t0 + len(bits) * tbit)
    vth = float(np.mean(np.asarray(rec["v(vth)"])[window]))
    opening, m_one, m_zero = eye(t, rec["v(out)"], vth, t0, tbit, bits, latency, bool(one_low))
    print("sent    " + "".join(map(str, bits)))
    print("decoded " + ("".join(map(str, sampled)) if sampled else "(no edge)"))
    found = {
        "errors": errors,
        "eye_mv": opening * 1e3,
        "margin_one_mv": m_one * 1e3,
        "margin_zero_mv": m_zero * 1e3,
    }
    if latency is None:
        print("latency (no first edge)")
    else:
        found["latency_us"] = latency * 1e6
    return found


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
