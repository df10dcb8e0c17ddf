"""Input-referred noise of the PGA, integrated from 200 Hz to 40 kHz.

The noise bench runs .noise at the PGA output in the 34 dB range with a noiseless source at vdet, and
an .ac run over the same grid for the gain G(f) = |v(out)/v(vdet)|. With S_out(f) the output noise
density in V/sqrt(Hz):

    v_n = sqrt( integral_{f1}^{f2} (S_out(f) / G(f))^2 df ),   f1 = 200 Hz, f2 = 40 kHz

Both spectra are interpolated log-log onto a fine logarithmic grid and integrated by trapezoids in f.
"""
import math
import sys

import numpy as np

from sulwick import records

F_LOW = 200.0
F_HIGH = 40e3
GRID = 4000


def loglog(f_new, f, y):
    """y(f) interpolated on f_new, straight lines on log-log axes."""
    f, y = np.asarray(f, float), np.asarray(y, float)
    if np.any(f <= 0) or np.any(y <= 0):
        raise records.RecordError("a spectrum or gain has a value <= 0, which log-log interpolation cannot take")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


def integrate(f_noise, s_out, f_gain, gain, f_low=F_LOW, f_high=F_HIGH):
    """Input-referred rms noise in V over [f_low, f_high]."""
    for name, f in (("noise spectrum", f_noise), ("gain", f_gain)):
        if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
            raise records.RecordError(f"{name} covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_low:g} to {f_high:g} Hz: truncated")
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
