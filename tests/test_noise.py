"""Noise integration: white and flicker spectra with known integrals, gain division, bad grids."""
import math

import numpy as np
import pytest

from sulwick import noise, records
from conftest import write_record

F = np.geomspace(100, 100e3, 301)


def test_white_noise_known_answer():
    gain = 50 * np.ones_like(F)
    s_out = 1e-7 * gain                      # 100 nV/rtHz at the input
    vn = noise.integrate(F, s_out, F, gain)
    assert vn == pytest.approx(1e-7 * math.sqrt(40e3 - 200), rel=1e-3)


def test_flicker_noise_known_answer():
    k = 1e-12                                # input density^2 = k / f
    gain = 50 * np.ones_like(F)
    s_out = np.sqrt(k / F) * gain
    vn = noise.integrate(F, s_out, F, gain)
    assert vn == pytest.approx(math.sqrt(k * math.log(40e3 / 200)), rel=1e-3)


def test_gain_divides_not_multiplies():
    # a gain of 2 must halve the input-referred noise; a factor 4 apart if it multiplied
    s_out = 1e-6 * np.ones_like(F)
    one = noise.integrate(F, s_out, F, np.ones_like(F))
    two = noise.integrate(F, s_out, F, 2 * np.ones_like(F))
    assert two == pytest.approx(one / 2, rel=1e-6)


def test_gain_on_its_own_grid_is_interpolated():
    fg = np.geomspace(50, 200e3, 57)
    gain_fine = 10 * (1 + F / 1e4)
    gain_coarse = 10 * (1 + fg / 1e4)
    s_out = 1e-7 * gain_fine
    vn = noise.integrate(F, s_out, fg, gain_coarse)
    assert vn == pytest.approx(1e-7 * math.sqrt(40e3 - 200), rel=5e-3)


def test_band_not_covered_fails():
    f = np.geomspace(1e3, 100e3, 50)
    with pytest.raises(records.RecordError, match="truncated"):
        noise.integrate(f, np.ones_like(f), F, np.ones_like(F))


def test_command(run_folder, capsys):
    gain = 50 * np.ones_like(F)
    write_record(run_folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"], [F, 2e-7 * gain])
    write_record(run_folder / "noise_gain.txt", ["frequency", "gain"], [F, gain])
    assert records.main_wrapper(noise.run) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["vn_uvrms"]) == pytest.approx(0.2 * math.sqrt(39800), rel=1e-3)
    assert float(lines["noise_gain5k_db"]) == pytest.approx(33.98, abs=0.01)


def test_command_fails_on_garbled_spectrum(run_folder, capsys):
    (run_folder / "noise_spectrum.txt").write_text("frequency onoise_spectrum\n100 1e-7\n200 x\n300 1e-7\n")
    write_record(run_folder / "noise_gain.txt", ["frequency", "gain"], [F, np.ones_like(F)])
    assert records.main_wrapper(noise.run) == 1
    assert "not a number" in capsys.readouterr().out
