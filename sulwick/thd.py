"""THD of a record of whole periods, by a coherent DFT at the harmonics.

The thd bench writes two records of v(out) at a fixed step of T/4096 (review R10): one at the row's
amplitude (0.4 Vpp at the PGA output) and one at a quarter of it. Over the last P whole periods the
record is put on a grid of 4096 points a period (linear interpolation, exact where the simulator's
points already lie on that grid), and the DFT is taken at bins h*P, so that every harmonic falls on a
bin and no window is needed. The PGA's high-pass (f_hp <= 30 Hz) still settles while the record is
taken, and the junction that sets it rectifies part of a large swing, so out's mean drifts by up to a
mV a period at the hot corners. The drift is removed as the quadratic through the P period means m_k
(least squares at the period centres t_k; P >= 3, a straight line for P = 2): a periodic signal has
equal period means, so the harmonics are untouched, and what is left of a slow exponential is of
third order:

    v[n] -= q(t[n]),   q = the quadratic that fits (t_k, m_k)

Then:

    A_h = (2/N) |sum_n v[n] exp(-j 2 pi h P n / N)|
    THD = 10 log10( sum_{h=2..H} A_h^2 / A_1^2 )     HD_h = 20 log10(A_h / A_1)

The numerical floor is what a record of nothing but the bins between the harmonics would show as
THD: floor = 10 log10( (H-1) * mean(|X_k|^2 over non-harmonic bins k below H*P) / A_1^2 ). The row's
figure is believed only where it lies 20 dB or more above this floor, and the quarter-amplitude run
shows the orders (HD2 falls 12 dB, HD3 24 dB for a weak nonlinearity).
"""
import math
import sys

import numpy as np

from sulwick import records

POINTS_PER_PERIOD = 4096
HARMONICS = 9


def harmonics(t, v, f0, periods, points=POINTS_PER_PERIOD, count=HARMONICS):
    """(amplitudes A_1..A_count, floor power per non-harmonic bin) over the last `periods` periods."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if f0 <= 0 or periods < 1 or int(periods) != periods:
        raise records.RecordError(f"f0 = {f0} and periods = {periods}: need f0 > 0 and a whole number of periods")
    periods = int(periods)
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-12 * span:
        raise records.RecordError(f"record is truncated: {t[-1] - t[0]:.4g} s long, {periods} periods need {span:.4g} s")
    n = periods * points
    grid = start + np.arange(n) * (span / n)
    samples = np.interp(grid, t, v)
    if periods >= 2:
        means = samples.reshape(periods, points).mean(axis=1)
        centres = (np.arange(periods) + 0.5) / f0 - span / 2
        trend = np.polyfit(centres, means, min(2, periods - 1))
        samples = samples - np.polyval(trend, grid - grid.mean())
    spectrum = np.fft.rfft(samples) * (2.0 / n)
    top = count * periods
    if top >= len(spectrum):
        raise records.RecordError("too few points a period for the harmonics asked for")
    amplitudes = np.array([abs(spectrum[h * periods]) for h in range(1, count + 1)])
    others = [k for k in range(1, top + 1) if k % periods]
    floor = float(np.mean(np.abs(spectrum[others]) ** 2)) if others else 0.0
    return amplitudes, floor


def figures(t, v, f0, periods, count=HARMONICS):
    """THD, HD2, HD3 and the floor in dBc, and the fundamental's peak-to-peak in V."""
    amplitudes, floor = harmonics(t, v, f0, periods, count=count)
    a1 = amplitudes[0]
    if not a1 > 1e-9:                       # below 1 nV there is no tone to refer to
        raise records.RecordError("the record has no fundamental")
    rest = float(np.sum(amplitudes[1:] ** 2))
    db = lambda power: 10 * math.log10(max(power, 1e-300) / a1 ** 2)
    return {
        "thd_dbc": db(rest),
        "hd2_dbc": db(amplitudes[1] ** 2),
        "hd3_dbc": db(amplitudes[2] ** 2),
        "floor_dbc": db((count - 1) * floor),
        "fund_pp_v": 2 * a1,
    }


def run(argv=None):
    folder = records.run_dir()
    params_path = folder / "thd.par"
    f0, periods = records.need(records.read_params(params_path), params_path, "f0", "periods")
    out = {}
    for tag, name in (("full", "thd_full.txt"), ("quarter", "thd_quarter.txt")):
        path = folder / name
        rec = records.read(path, ["v(out)"])
        try:
            out[tag] = figures(rec["scale"], rec["v(out)"], f0, periods)
        except records.RecordError as error:
            raise records.RecordError(f"{path}: {error}") from None
    full, quarter = out["full"], out["quarter"]
    return {
        "thd_dbc": full["thd_dbc"],
        "hd2_dbc": full["hd2_dbc"],
        "hd3_dbc": full["hd3_dbc"],
        "hd2_quarter_dbc": quarter["hd2_dbc"],
        "hd3_quarter_dbc": quarter["hd3_dbc"],
        "floor_dbc": full["floor_dbc"],
        "floor_margin_db": full["thd_dbc"] - full["floor_dbc"],
        "floor_quarter_dbc": quarter["floor_dbc"],
        "hd2_drop_db": full["hd2_dbc"] - quarter["hd2_dbc"],
        "hd3_drop_db": full["hd3_dbc"] - quarter["hd3_dbc"],
        "out_pp_v": full["fund_pp_v"],
    }


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
