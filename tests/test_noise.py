import math
import shutil

import numpy as np
import pytest

from sulwick import noise, records
from conftest import CASES, printed, write_record

F = np.geomspace(100, 100e3, 301)
G = 50.0


def white(f, gain=G, density=1e-7):
    return density * gain * np.ones_like(f)


def test_white_noise_known_answer():
    gain = G * np.ones_like(F)
    vn = noise.integrate(F, white(F), F, gain)
    assert vn == pytest.approx(1e-7 * math.sqrt(40e3 - 200), rel=1e-3)


def test_flicker_noise_known_answer():
    k = 1e-12                                # input density^2 = k / f
    gain = G * np.ones_like(F)
    s_out = np.sqrt(k / F) * gain
    vn = noise.integrate(F, s_out, F, gain)
    assert vn == pytest.approx(math.sqrt(k * math.log(40e3 / 200)), rel=1e-3)


@pytest.mark.parametrize("low, high", [(40.0, 60.0), (60.0, 40.0)])
def test_gain_divides_not_multiplies(low, high):
    s_out = 2e-6 * np.ones_like(F)
    a = noise.integrate(F, s_out, F, low * np.ones_like(F))
    b = noise.integrate(F, s_out, F, high * np.ones_like(F))
    assert a / b == pytest.approx(high / low, rel=1e-6)
    assert a == pytest.approx(2e-6 / low * math.sqrt(40e3 - 200), rel=1e-3)


def test_gain_on_its_own_grid_is_interpolated():
    fg = np.geomspace(50, 200e3, 57)
    s_out = 1e-7 * 40 * (1 + F / 1e5)
    vn = noise.integrate(F, s_out, fg, 40 * (1 + fg / 1e5))
    assert vn == pytest.approx(1e-7 * math.sqrt(40e3 - 200), rel=5e-3)


def test_only_the_band_is_integrated():
    # ten times the density outside the band
    s_out = np.where((F >= 199) & (F <= 40.2e3), 1e-7, 1e-6) * G
    vn = noise.integrate(F, s_out, F, G * np.ones_like(F))
    assert vn == pytest.approx(1e-7 * math.sqrt(40e3 - 200), rel=5e-3)


@pytest.mark.parametrize("f_noise, f_gain", [
    (np.geomspace(1e3, 100e3, 50), F),       # the spectrum starts late
    (F, np.geomspace(100, 20e3, 50)),        # the gain stops early
])
def test_band_not_covered_fails(f_noise, f_gain):
    with pytest.raises(records.RecordError, match="truncated"):
        noise.integrate(f_noise, white(f_noise), f_gain, G * np.ones_like(f_gain))


def test_three_point_spectrum_fails(run_folder, capsys):
    shutil.copy(CASES / "noise_three_points.txt", run_folder / "noise_spectrum.txt")
    write_record(run_folder / "noise_gain.txt", ["frequency", "gain"], [F, G * np.ones_like(F)])
    assert records.main_wrapper(noise.run) == 1
    assert "points a decade" in capsys.readouterr().out


def three_points():
    return np.array([100.0, 10e3, 100e3])


@pytest.mark.parametrize("which", ["spectrum", "gain"])
def test_coarse_grid_fails_on_either_record(which):
    coarse = three_points()
    f_noise, f_gain = (coarse, F) if which == "spectrum" else (F, coarse)
    with pytest.raises(records.RecordError, match=f"{which}.*points a decade"):
        noise.integrate(f_noise, white(f_noise), f_gain, G * np.ones_like(f_gain))


@pytest.mark.parametrize("per_decade, fails", [(10, False), (9, True), (20, False), (6, True)])
def test_points_a_decade(per_decade, fails):
    f = np.geomspace(100, 100e3, 3 * per_decade + 1)
    call = lambda: noise.integrate(f, white(f), F, G * np.ones_like(F))
    if fails:
        with pytest.raises(records.RecordError, match="points a decade"):
            call()
    else:
        assert call() == pytest.approx(1e-7 * math.sqrt(40e3 - 200), rel=1e-3)


@pytest.mark.parametrize("gap", [(1e3, 2e3), (150.0, 260.0), (35e3, 60e3)])
def test_one_wide_step_in_the_band_fails(gap):
    # a fine grid with steps of 1.7 to 2.1 in it: inside the band or across either edge
    f = np.concatenate([F[F <= gap[0]], F[F >= gap[1]]])
    with pytest.raises(records.RecordError, match="points a decade"):
        noise.integrate(f, white(f), F, G * np.ones_like(F))


def test_wide_steps_outside_the_band_pass():
    f = np.concatenate([[20.0, 60.0], np.geomspace(150, 50e3, 200), [150e3, 400e3]])
    assert noise.integrate(f, white(f), F, G * np.ones_like(F)) == pytest.approx(1e-7 * math.sqrt(39800), rel=1e-3)


@pytest.mark.parametrize("gain_db, fails", [
    (31.5, True), (32.2, False), (35.8, False), (36.5, True), (34.0, False), (14.0, True),
])
def test_gain_window(gain_db, fails):
    gain = 10 ** (gain_db / 20) * np.ones_like(F)
    call = lambda: noise.integrate(F, white(F, gain=gain), F, gain)
    if fails:
        with pytest.raises(records.RecordError, match="not in V/V"):
            call()
    else:
        assert call() == pytest.approx(1e-7 * math.sqrt(39800), rel=1e-3)


@pytest.mark.parametrize("gain_db", [34.0, 33.0, 35.0])
def test_gain_in_db_fails(gain_db):
    gain = gain_db * np.ones_like(F)             # 34 where 50 belongs
    with pytest.raises(records.RecordError, match="not in V/V"):
        noise.integrate(F, white(F), F, gain)


@pytest.mark.parametrize("at, value", [(5e3, -6.0), (100e3, -6.0), (5e3, 0.0)])
def test_gain_not_above_zero_fails(at, value):
    gain = G * np.ones_like(F)
    gain[F >= at] = value
    with pytest.raises(records.RecordError, match="<= 0.*not dB"):
        noise.integrate(F, white(F), F, gain)


def test_gain_is_read_at_5khz():
    # 50 V/V (34 dB) from 4 to 7 kHz and 20 V/V (26 dB) elsewhere passes; the other way round fails
    near = (F >= 4e3) & (F <= 7e3)
    noise.integrate(F, white(F), F, np.where(near, 50.0, 20.0))
    with pytest.raises(records.RecordError, match="not in V/V"):
        noise.integrate(F, white(F), F, np.where(near, 20.0, 50.0))


@pytest.mark.parametrize("density", [1e-8 / G, 1e-5 / G, 2e-7])
def test_density_in_v2_per_hz_fails(density):
    s_out = white(F, density=density)
    noise.integrate(F, s_out, F, G * np.ones_like(F))
    with pytest.raises(records.RecordError, match="V\\^2/Hz"):
        noise.integrate(F, s_out ** 2, F, G * np.ones_like(F))


@pytest.mark.parametrize("value, fails", [(1.5e-9, False), (5e-10, True), (7e-5, False), (2e-4, True)])
def test_density_window(value, fails):
    s_out = white(F)
    s_out[np.argmin(abs(F - 3e3))] = value         # one point in the band
    call = lambda: noise.integrate(F, s_out, F, G * np.ones_like(F))
    if fails:
        with pytest.raises(records.RecordError, match="V/sqrt"):
            call()
    else:
        call()


@pytest.mark.parametrize("at", [100.0, 100e3])
def test_density_of_zero_outside_the_band_fails(at):
    s_out = white(F)
    s_out[np.argmin(abs(F - at))] = 0.0
    with pytest.raises(records.RecordError, match="<= 0"):
        noise.integrate(F, s_out, F, G * np.ones_like(F))


@pytest.mark.parametrize("at", [100.0, 100e3])
def test_density_outside_the_band_is_not_judged(at):
    s_out = white(F)
    s_out[np.argmin(abs(F - at))] = 1e-12
    noise.integrate(F, s_out, F, G * np.ones_like(F))


def test_command(run_folder, capsys):
    gain = 50 * (1 + F / 1e6)
    write_record(run_folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"], [F, 2e-7 * gain])
    write_record(run_folder / "noise_gain.txt", ["frequency", "gain"], [F, gain])
    assert records.main_wrapper(noise.run) == 0
    lines = printed(capsys.readouterr().out)
    assert lines["vn_uvrms"] == pytest.approx(0.2 * math.sqrt(39800), rel=1e-3)
    assert lines["noise_gain5k_db"] == pytest.approx(20 * math.log10(50 * 1.005), abs=0.01)


def test_command_fails_on_garbled_spectrum(run_folder, capsys):
    (run_folder / "noise_spectrum.txt").write_text("frequency onoise_spectrum\n100 1e-7\n200 x\n300 1e-7\n")
    write_record(run_folder / "noise_gain.txt", ["frequency", "gain"], [F, G * np.ones_like(F)])
    assert records.main_wrapper(noise.run) == 1
    assert "not a number" in capsys.readouterr().out


def test_command_fails_on_gain_in_db(run_folder, capsys):
    write_record(run_folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"], [F, white(F)])
    write_record(run_folder / "noise_gain.txt", ["frequency", "gain"], [F, 34 * np.ones_like(F)])
    assert records.main_wrapper(noise.run) == 1
    out = capsys.readouterr().out
    assert "not in V/V" in out and "vn_uvrms" not in out
