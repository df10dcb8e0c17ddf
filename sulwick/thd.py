import math
import sys

import numpy as np

from sulwick import records

POINTS_PER_PERIOD = 4096
HARMONICS = 9
# least margin of the THD over the numerical floor
FLOOR_MARGIN_DB = 20.0
# Spread of the period means, as a fraction of the fundamental's peak-to-peak. A baseline that moves
# more is the DC path still settling, not distortion.
DRIFT_FRACTION = 1e-3
# the fundamental's peak-to-peak against the bench's aim
PP_TOLERANCE = 0.1


def harmonics(t, v, f0, periods, settle_periods, points=POINTS_PER_PERIOD, count=HARMONICS):
    """(amplitudes A_1..A_count, floor power per non-harmonic bin, period means) of the last `periods` periods."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if f0 <= 0 or periods < 2 or int(periods) != periods:
        raise records.RecordError(f"f0 = {f0} and periods = {periods}: need f0 > 0 and a whole number of periods, 2 or more")
    if not settle_periods >= 0:
        raise records.RecordError(f"settle_periods = {settle_periods}: need 0 or more")
    periods = int(periods)
    span = periods / f0
    length = (settle_periods + periods) / f0
    if t[-1] - t[0] < length * (1 - 1e-6):
        raise records.RecordError(f"record is truncated: {t[-1] - t[0]:.4g} s long, {settle_periods:g} periods to settle "
                                  f"and {periods} recorded need {length:.4g} s")
    n = periods * points
    start = t[-1] - span
    grid = start + np.arange(n) * (span / n)
    samples = np.interp(grid, t, v)
    # remove the quadratic through the period means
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
    floor = float(np.mean(np.abs(spectrum[others]) ** 2))
    return amplitudes, floor, means


def figures(t, v, f0, periods, settle_periods, count=HARMONICS):
    """THD, HD2, HD3 and the floor in dBc, the fundamental's peak-to-peak and the period means' spread in V."""
    amplitudes, floor, means = harmonics(t, v, f0, periods, settle_periods, count=count)
    a1 = amplitudes[0]
    if not a1 > 1e-9:                       # no tone below 1 nV
        raise records.RecordError("the record has no fundamental")
    drift = float(means.max() - means.min())
    bound = DRIFT_FRACTION * 2 * a1
    if drift > bound:
        raise records.RecordError(f"the period means move by {drift * 1e3:.4g} mV, more than {DRIFT_FRACTION:.1%} of "
                                  f"the {2 * a1:.4g} Vpp fundamental ({bound * 1e3:.4g} mV): the DC path still settles")
    rest = float(np.sum(amplitudes[1:] ** 2))
    db = lambda power: 10 * math.log10(max(power, 1e-300) / a1 ** 2)
    return {
        "thd_dbc": db(rest),
        "hd2_dbc": db(amplitudes[1] ** 2),
        "hd3_dbc": db(amplitudes[2] ** 2),
        "floor_dbc": db((count - 1) * floor),
        "fund_pp_v": 2 * a1,
        "mean_drift_v": drift,
    }


def run(argv=None):
    folder = records.run_dir()
    params_path = folder / "thd.par"
    f0, periods, settle_periods, pp = records.need(records.read_params(params_path), params_path,
                                                   "f0", "periods", "settle_periods", "pp")
    out = {}
    for tag, name, asked in (("full", "thd_full.txt", pp), ("quarter", "thd_quarter.txt", pp / 4)):
        path = folder / name
        rec = records.read(path, ["v(out)"])
        try:
            out[tag] = figures(rec["scale"], rec["v(out)"], f0, periods, settle_periods)
        except records.RecordError as error:
            raise records.RecordError(f"{path}: {error}") from None
        swing = out[tag]["fund_pp_v"]
        if abs(swing - asked) > PP_TOLERANCE * asked:
            raise records.RecordError(f"{path}: the fundamental swings {swing:.4g} Vpp, not the {asked:.4g} Vpp asked: "
                                      "the record is clipped or its baseline search left the tone's range")
    full, quarter = out["full"], out["quarter"]
    margin = full["thd_dbc"] - full["floor_dbc"]
    if margin < FLOOR_MARGIN_DB:
        raise records.RecordError(f"{folder / 'thd_full.txt'}: THD {full['thd_dbc']:.2f} dBc lies {margin:.2f} dB above "
                                  f"the numerical floor ({full['floor_dbc']:.2f} dBc), less than {FLOOR_MARGIN_DB:g} dB")
    return {
        "thd_dbc": full["thd_dbc"],
        "hd2_dbc": full["hd2_dbc"],
        "hd3_dbc": full["hd3_dbc"],
        "hd2_quarter_dbc": quarter["hd2_dbc"],
        "hd3_quarter_dbc": quarter["hd3_dbc"],
        "floor_dbc": full["floor_dbc"],
        "floor_margin_db": margin,
        "floor_quarter_dbc": quarter["floor_dbc"],
        "hd2_drop_db": full["hd2_dbc"] - quarter["hd2_dbc"],
        "hd3_drop_db": full["hd3_dbc"] - quarter["hd3_dbc"],
        "out_pp_v": full["fund_pp_v"],
        "mean_drift_mv": full["mean_drift_v"] * 1e3,
        "mean_drift_quarter_mv": quarter["mean_drift_v"] * 1e3,
    }


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
