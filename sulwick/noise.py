import math
import sys

import numpy as np

from sulwick import records

F_LOW = 200.0
F_HIGH = 40e3
GRID = 4000
# widest step in the band, a tenth of a decade
POINTS_PER_DECADE = 10
# Gain window at 5 kHz, 1 dB wider than the 34 dB row. A gain written in dB (32 to 36) reads as
# 30.1 to 31.1 dB, outside it.
F_GAIN_CHECK = 5e3
GAIN_DB_LOW, GAIN_DB_HIGH = 32.0, 36.0
# Output density window in V/sqrt(Hz). A density of 1e-8 to 1e-5 written in V^2/Hz (1e-16 to 1e-10)
# falls below it.
DENSITY_LOW, DENSITY_HIGH = 1e-9, 1e-4


def loglog(f_new, f, y):
    """y(f) interpolated on f_new, straight lines on log-log axes."""
    f, y = np.asarray(f, float), np.asarray(y, float)
    if np.any(f <= 0) or np.any(y <= 0):
        raise records.RecordError("a spectrum or gain has a value <= 0, which log-log interpolation cannot take")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


def check_grid(name, f, f_low, f_high):
    """Refuse a grid that misses part of the band or has fewer than POINTS_PER_DECADE points a decade in it."""
    f = np.asarray(f, float)
    if len(f) < 2 or np.any(f <= 0):
        raise records.RecordError(f"{name} has fewer than two points or a frequency <= 0")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise records.RecordError(f"{name} covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_low:g} to {f_high:g} Hz: truncated")
    touching = (f[1:] > f_low) & (f[:-1] < f_high)
    steps = f[1:][touching] / f[:-1][touching]
    widest = int(np.argmax(steps))
    if steps[widest] > 10 ** (1 / POINTS_PER_DECADE) * (1 + 1e-9):
        at = f[:-1][touching][widest]
        raise records.RecordError(f"{name} steps from {at:.4g} to {at * steps[widest]:.4g} Hz, "
                                  f"{1 / math.log10(steps[widest]):.3g} points a decade: "
                                  f"the band needs {POINTS_PER_DECADE} or more")


def check_gain(f_gain, gain):
    gain = np.asarray(gain, float)
    if np.any(gain <= 0):
        raise records.RecordError(f"gain has a value <= 0 (least {gain.min():.4g}): it must be |v(out)/v(vdet)| in V/V, not dB")
    g = float(loglog([F_GAIN_CHECK], f_gain, gain)[0])
    db = 20 * math.log10(g)
    if not GAIN_DB_LOW <= db <= GAIN_DB_HIGH:
        raise records.RecordError(f"gain at {F_GAIN_CHECK:g} Hz is {g:.4g}, {db:.2f} dB as V/V, outside {GAIN_DB_LOW:g} "
                                  f"to {GAIN_DB_HIGH:g} dB: not the 34 dB range, or not in V/V")


def check_density(f_noise, s_out, f_low, f_high):
    f, s = np.asarray(f_noise, float), np.asarray(s_out, float)
    inside = s[(f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))]
    low, high = float(inside.min()), float(inside.max())
    if low < DENSITY_LOW or high > DENSITY_HIGH:
        raise records.RecordError(f"output noise density spans {low:.3g} to {high:.3g} over the band, outside "
                                  f"{DENSITY_LOW:g} to {DENSITY_HIGH:g} V/sqrt(Hz): a spectrum in V^2/Hz lies below it")


def integrate(f_noise, s_out, f_gain, gain, f_low=F_LOW, f_high=F_HIGH):
    """Input-referred rms noise in V over [f_low, f_high]."""
    check_grid("noise spectrum", f_noise, f_low, f_high)
    check_grid("gain", f_gain, f_low, f_high)
    check_gain(f_gain, gain)
    check_density(f_noise, s_out, f_low, f_high)
    grid = np.geomspace(f_low, f_high, GRID)
    density = loglog(grid, f_noise, s_out) / loglog(grid, f_gain, gain)
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


def run(argv=None):
    folder = records.run_dir()
    spectrum = records.read(folder / "noise_spectrum.txt", ["onoise_spectrum"])
    gain = records.read(folder / "noise_gain.txt", ["gain"])
    try:
        vn = integrate(spectrum["scale"], spectrum["onoise_spectrum"], gain["scale"], gain["gain"])
    except records.RecordError as error:
        raise records.RecordError(f"{folder}: {error}") from None
    g5k = float(loglog([5e3], gain["scale"], gain["gain"])[0])
    return {"vn_uvrms": vn * 1e6, "noise_gain5k_db": 20 * math.log10(g5k)}


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
