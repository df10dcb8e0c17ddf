"""THD by coherent DFT: known answers, the order of the harmonics, and bad records."""
import math

import numpy as np
import pytest

from sulwick import records, thd
from conftest import write_record

F0 = 5e3


def tone(a1, hd2_db, hd3_db, periods=4, step_per_period=4096, phase=0.3, offset=0.45):
    t = np.arange(periods * step_per_period + 1) / (F0 * step_per_period)
    w = 2 * math.pi * F0 * t
    a2, a3 = a1 * 10 ** (hd2_db / 20), a1 * 10 ** (hd3_db / 20)
    return t, offset + a1 * np.sin(w + phase) + a2 * np.sin(2 * w + 1.1) + a3 * np.sin(3 * w - 0.7)


def test_known_harmonics():
    t, v = tone(0.2, -60, -70)
    f = thd.figures(t, v, F0, 3)
    assert f["hd2_dbc"] == pytest.approx(-60, abs=0.01)
    assert f["hd3_dbc"] == pytest.approx(-70, abs=0.01)
    assert f["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)
    assert f["fund_pp_v"] == pytest.approx(0.4, rel=1e-4)
    assert f["floor_dbc"] < -150


def test_harmonics_are_not_swapped():
    # unequal values in both orders: HD2 above HD3, then HD3 above HD2
    f = thd.figures(*tone(0.2, -55, -75), F0, 3)
    g = thd.figures(*tone(0.2, -75, -55), F0, 3)
    assert f["hd2_dbc"] == pytest.approx(-55, abs=0.01) and f["hd3_dbc"] == pytest.approx(-75, abs=0.01)
    assert g["hd2_dbc"] == pytest.approx(-75, abs=0.01) and g["hd3_dbc"] == pytest.approx(-55, abs=0.01)


def test_factor_of_two_in_a_harmonic_shows():
    base = thd.figures(*tone(0.2, -60, -200), F0, 3)["thd_dbc"]
    doubled = thd.figures(*tone(0.2, -60 + 20 * math.log10(2), -200), F0, 3)["thd_dbc"]
    assert doubled - base == pytest.approx(6.02, abs=0.05)


def test_floor_sees_noise_between_harmonics():
    t, v = tone(0.2, -200, -200)
    rng = np.random.default_rng(1)
    noisy = v + 1e-4 * rng.standard_normal(len(v))
    clean = thd.figures(t, v, F0, 3)["floor_dbc"]
    dirty = thd.figures(t, noisy, F0, 3)["floor_dbc"]
    assert dirty > clean + 60


def test_settling_drift_is_removed():
    # the high-pass tail: a slow exponential of 1.2 mV decaying over 5.3 ms, under the tone
    t, v = tone(0.2, -80, -90)
    drifting = v + 1.2e-3 * np.exp(-(t + 1e-3) / 5.3e-3)
    f = thd.figures(t, drifting, F0, 3)
    assert f["hd2_dbc"] == pytest.approx(-80, abs=0.05)
    assert f["hd3_dbc"] == pytest.approx(-90, abs=0.1)
    assert f["floor_dbc"] < -105          # without the line removed it sits near -80


def test_curved_drift_is_removed():
    # a faster tail (1 mV a period at the start, tau 11.6 ms): a straight line leaves a floor near -82
    t, v = tone(0.2, -70, -80, periods=4)
    drifting = v + 65e-3 * (1 - np.exp(-(t + 2e-3) / 11.6e-3))
    f = thd.figures(t, drifting, F0, 4)
    assert f["hd2_dbc"] == pytest.approx(-70, abs=0.05)
    assert f["hd3_dbc"] == pytest.approx(-80, abs=0.1)
    assert f["floor_dbc"] < -100


def test_truncated_record_fails():
    t, v = tone(0.2, -60, -70, periods=2)
    with pytest.raises(records.RecordError, match="truncated"):
        thd.figures(t, v, F0, 3)


def test_no_fundamental_fails():
    t = np.linspace(0, 4 / F0, 4 * 4096 + 1)
    with pytest.raises(records.RecordError, match="no fundamental"):
        thd.figures(t, 0.45 + 0 * t, F0, 3)


def test_command_prints_figures(run_folder, capsys):
    (run_folder / "thd.par").write_text("f0=5000 periods=3\n")
    t, v = tone(0.2, -60, -70)
    write_record(run_folder / "thd_full.txt", ["time", "v(out)"], [t, v])
    t, v = tone(0.05, -72, -94)
    write_record(run_folder / "thd_quarter.txt", ["time", "v(out)"], [t, v])
    assert records.main_wrapper(thd.run) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["hd2_drop_db"]) == pytest.approx(12, abs=0.05)
    assert float(lines["hd3_drop_db"]) == pytest.approx(24, abs=0.05)
    assert float(lines["thd_dbc"]) == pytest.approx(-59.59, abs=0.02)


def test_command_fails_on_missing_quarter_record(run_folder, capsys):
    (run_folder / "thd.par").write_text("f0=5000 periods=3\n")
    t, v = tone(0.2, -60, -70)
    write_record(run_folder / "thd_full.txt", ["time", "v(out)"], [t, v])
    assert records.main_wrapper(thd.run) == 1
    assert "thd_quarter.txt: record is missing" in capsys.readouterr().out
