import math
import shutil

import numpy as np
import pytest

from sulwick import records, thd
from conftest import CASES, printed, write_record

F0 = 5e3
P, SETTLE = 4, 6                 # as the bench


def record(a1, hd=None, total=P + SETTLE, step=4096, offset=0.45, extra=None):
    """A tone of amplitude a1 with harmonics {h: dBc} over `total` periods from t = 0, plus extra(t)."""
    t = np.arange(int(round(total * step)) + 1) / (F0 * step)
    w = 2 * math.pi * F0 * t
    v = offset + a1 * np.sin(w + 0.3)
    for h, db in (hd or {}).items():
        v = v + a1 * 10 ** (db / 20) * np.sin(h * w + 0.4 * h)
    if extra is not None:
        v = v + extra(t)
    return t, v


def between(b, t_end):
    """A tone of amplitude b at 1.5 f0, in cosine phase at the start of the analysed periods."""
    # Its period means are nil, so the detrending leaves it whole: b^2 in one of the 27 bins between
    # the harmonics below the 9th (P = 4).
    start = t_end - P / F0
    return lambda t: b * np.cos(2 * math.pi * 1.5 * F0 * (t - start))


def floor_of(b, a1):
    return 10 * math.log10(8 * b ** 2 / 27 / a1 ** 2)


def amplitude_for_floor(floor_dbc, a1):
    return a1 * math.sqrt(27 / 8) * 10 ** (floor_dbc / 20)


def ramp(spread):
    """A straight line that moves the 4 period means by `spread` (negative: falling)."""
    slope = spread / ((P - 1) / F0)
    return lambda t: slope * t


def figures(t, v, periods=P, settle=SETTLE):
    return thd.figures(t, v, F0, periods, settle)


@pytest.mark.parametrize("hd2, hd3", [(-60, -70), (-70, -60), (-55, -75), (-75, -55)])
def test_known_harmonics_in_both_orders(hd2, hd3):
    f = figures(*record(0.2, {2: hd2, 3: hd3}))
    assert f["hd2_dbc"] == pytest.approx(hd2, abs=0.01)
    assert f["hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert f["thd_dbc"] == pytest.approx(10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10)), abs=0.01)
    assert f["fund_pp_v"] == pytest.approx(0.4, rel=1e-4)
    assert f["floor_dbc"] < -150
    assert f["mean_drift_v"] < 1e-9


def test_fourth_harmonic_is_not_the_third():
    f = figures(*record(0.2, {2: -60, 3: -80, 4: -66}))
    assert f["hd2_dbc"] == pytest.approx(-60, abs=0.01)
    assert f["hd3_dbc"] == pytest.approx(-80, abs=0.01)


@pytest.mark.parametrize("h, counted", [(2, True), (5, True), (9, True), (10, False)])
def test_thd_sums_the_2nd_to_the_9th(h, counted):
    thd_dbc = figures(*record(0.2, {h: -60}))["thd_dbc"]
    if counted:
        assert thd_dbc == pytest.approx(-60, abs=0.01)
    else:
        assert thd_dbc < -150


def test_thd_sums_powers():
    f = figures(*record(0.2, {2: -60, 5: -66, 9: -63}))
    expected = 10 * math.log10(1e-6 + 10 ** -6.6 + 10 ** -6.3)
    assert f["thd_dbc"] == pytest.approx(expected, abs=0.01)


def test_factor_of_two_in_a_harmonic_shows():
    base = figures(*record(0.2, {2: -60}))["thd_dbc"]
    doubled = figures(*record(0.2, {2: -60 + 20 * math.log10(2)}))["thd_dbc"]
    assert doubled - base == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("a1", [0.2, 0.05])
def test_fundamental_peak_to_peak(a1):
    assert figures(*record(a1, {2: -60}))["fund_pp_v"] == pytest.approx(2 * a1, rel=1e-6)


@pytest.mark.parametrize("b", [1e-4, 1e-5, 3e-6])
def test_floor_known_answer(b):
    t, v = record(0.2, {2: -60, 3: -70})
    t, v = record(0.2, {2: -60, 3: -70}, extra=between(b, t[-1]))
    f = figures(t, v)
    assert f["floor_dbc"] == pytest.approx(floor_of(b, 0.2), abs=0.01)
    assert f["hd2_dbc"] == pytest.approx(-60, abs=0.01)


def test_floor_sees_noise_between_harmonics():
    t, v = record(0.2, {2: -200, 3: -200})
    noisy = v + 1e-4 * np.random.default_rng(1).standard_normal(len(v))
    assert figures(t, noisy)["floor_dbc"] > figures(t, v)["floor_dbc"] + 60


@pytest.mark.parametrize("spread", [0.32e-3, -0.32e-3, 0.1e-3, -0.1e-3])
def test_drift_within_bound_is_measured_and_removed(spread):
    # the bound is 0.1 % of 0.4 Vpp, 0.4 mV
    f = figures(*record(0.2, {2: -80, 3: -90}, extra=ramp(spread)))
    assert f["mean_drift_v"] == pytest.approx(abs(spread), rel=1e-3)
    assert f["hd2_dbc"] == pytest.approx(-80, abs=0.01)
    assert f["hd3_dbc"] == pytest.approx(-90, abs=0.01)
    assert f["floor_dbc"] < -150


@pytest.mark.parametrize("spread", [0.48e-3, -0.48e-3, 5e-3, -5e-3])
def test_drift_beyond_bound_fails(spread):
    with pytest.raises(records.RecordError, match=f"move by {abs(spread) * 1e3:.4g} mV.*still settles"):
        figures(*record(0.2, {2: -80, 3: -90}, extra=ramp(spread)))


@pytest.mark.parametrize("spread, fails", [(0.08e-3, False), (0.12e-3, True)])
def test_drift_bound_follows_the_amplitude(spread, fails):
    # a quarter of the amplitude: the bound is 0.1 mV
    t, v = record(0.05, {2: -72}, extra=ramp(spread))
    if fails:
        with pytest.raises(records.RecordError, match="still settles"):
            figures(t, v)
    else:
        assert figures(t, v)["mean_drift_v"] == pytest.approx(spread, rel=1e-3)


def test_curved_drift_is_removed():
    # an exponential tail that moves the period means by 0.16 mV: a straight line leaves a floor near -92
    t, v = record(0.2, {2: -80, 3: -90}, extra=lambda t: 0.4e-3 * np.exp(-(t - 1.2e-3) / 1e-3))
    f = figures(t, v)
    assert f["mean_drift_v"] == pytest.approx(0.1636e-3, rel=1e-2)
    assert f["hd2_dbc"] == pytest.approx(-80, abs=0.05)
    assert f["hd3_dbc"] == pytest.approx(-90, abs=0.05)
    assert f["floor_dbc"] < -110


def test_fast_settling_tail_fails_rather_than_detrended():
    # 65 mV tail with tau 11.6 ms: the period means move by about 2.5 mV
    t, v = record(0.2, {2: -70, 3: -80}, extra=lambda t: 65e-3 * (1 - np.exp(-(t + 2e-3) / 11.6e-3)))
    with pytest.raises(records.RecordError, match="still settles"):
        figures(t, v)


@pytest.mark.parametrize("total, settle, fails", [
    (10, 6, False), (9.5, 6, True), (5, 6, True), (10, 7, True), (8, 4, False), (7.5, 4, True),
    (4, 0, False), (3.5, 0, True),
])
def test_record_must_cover_settling_and_recorded_periods(total, settle, fails):
    t, v = record(0.2, {2: -60}, total=total)
    if fails:
        with pytest.raises(records.RecordError, match="truncated"):
            figures(t, v, settle=settle)
    else:
        assert figures(t, v, settle=settle)["hd2_dbc"] == pytest.approx(-60, abs=0.01)


def test_record_cut_at_its_start_fails():
    t, v = record(0.2, {2: -60})
    late = t >= 1e-3
    with pytest.raises(records.RecordError, match="truncated"):
        figures(t[late], v[late])


@pytest.mark.parametrize("f0, periods, settle", [(0, 4, 6), (-5e3, 4, 6), (F0, 1, 6), (F0, 2.5, 6), (F0, 4, -1)])
def test_bad_parameters_fail(f0, periods, settle):
    t, v = record(0.2, {2: -60}, total=20)
    with pytest.raises(records.RecordError, match="need"):
        thd.figures(t, v, f0, periods, settle)


def test_two_periods_pass():
    f = thd.figures(*record(0.2, {2: -60, 3: -70}, extra=ramp(0.1e-3)), F0, 2, 6)
    assert f["hd2_dbc"] == pytest.approx(-60, abs=0.01) and f["hd3_dbc"] == pytest.approx(-70, abs=0.01)


def test_no_fundamental_fails():
    t = np.linspace(0, 10 / F0, 10 * 4096 + 1)
    with pytest.raises(records.RecordError, match="no fundamental"):
        figures(t, 0.45 + 0 * t)


@pytest.mark.parametrize("a1, fails", [(1.5e-9, False), (0.5e-9, True)])
def test_fundamental_of_1_nv_or_less_fails(a1, fails):
    t, v = record(a1, {2: -60}, offset=0.0)
    if fails:
        with pytest.raises(records.RecordError, match="no fundamental"):
            figures(t, v)
    else:
        assert figures(t, v)["fund_pp_v"] == pytest.approx(2 * a1, rel=1e-6)


def write_run(folder, full, quarter, par="f0=5000 periods=4 settle_periods=6 pp=0.4\n"):
    (folder / "thd.par").write_text(par)
    for name, (t, v) in (("thd_full.txt", full), ("thd_quarter.txt", quarter)):
        write_record(folder / name, ["time", "v(out)"], [t, v])


def bench_records(full_floor=-95.0, quarter_floor=-85.0, full_drift=0.2e-3, quarter_drift=-0.03e-3,
                  full_hd=None, quarter_hd=None):
    t_end = (P + SETTLE) / F0

    def extra(a1, floor, spread):
        tone, line = between(amplitude_for_floor(floor, a1), t_end), ramp(spread)
        return lambda t: tone(t) + line(t)
    full = record(0.2, full_hd or {2: -60, 3: -70}, extra=extra(0.2, full_floor, full_drift))
    quarter = record(0.05, quarter_hd or {2: -72, 3: -94}, extra=extra(0.05, quarter_floor, quarter_drift))
    return full, quarter


def test_command_prints_every_figure(run_folder, capsys):
    write_run(run_folder, *bench_records())
    assert records.main_wrapper(thd.run) == 0
    lines = printed(capsys.readouterr().out)
    thd_full = 10 * math.log10(1e-6 + 1e-7)
    expected = {
        "thd_dbc": thd_full,
        "hd2_dbc": -60,
        "hd3_dbc": -70,
        "hd2_quarter_dbc": -72,
        "hd3_quarter_dbc": -94,
        "floor_dbc": -95,
        "floor_margin_db": thd_full + 95,
        "floor_quarter_dbc": -85,
        "hd2_drop_db": 12,
        "hd3_drop_db": 24,
        "out_pp_v": 0.4,
        "mean_drift_mv": 0.2,
        "mean_drift_quarter_mv": 0.03,
    }
    assert set(lines) == set(expected)
    for name, value in expected.items():
        assert lines[name] == pytest.approx(value, abs=0.02 if name.endswith("b") or name.endswith("bc") else 1e-4), name


def test_command_with_the_orders_reversed(run_folder, capsys):
    write_run(run_folder, *bench_records(full_floor=-88, quarter_floor=-99, full_drift=-0.05e-3, quarter_drift=0.07e-3,
                                         full_hd={2: -75, 3: -62}, quarter_hd={2: -81, 3: -86}))
    assert records.main_wrapper(thd.run) == 0
    lines = printed(capsys.readouterr().out)
    thd_full = 10 * math.log10(10 ** -7.5 + 10 ** -6.2)
    assert lines["thd_dbc"] == pytest.approx(thd_full, abs=0.01)
    assert lines["hd2_dbc"] == pytest.approx(-75, abs=0.01)
    assert lines["hd3_dbc"] == pytest.approx(-62, abs=0.01)
    assert lines["hd2_quarter_dbc"] == pytest.approx(-81, abs=0.01)
    assert lines["hd3_quarter_dbc"] == pytest.approx(-86, abs=0.01)
    assert lines["hd2_drop_db"] == pytest.approx(6, abs=0.02)
    assert lines["hd3_drop_db"] == pytest.approx(24, abs=0.02)
    assert lines["floor_dbc"] == pytest.approx(-88, abs=0.01)
    assert lines["floor_quarter_dbc"] == pytest.approx(-99, abs=0.01)
    assert lines["floor_margin_db"] == pytest.approx(thd_full + 88, abs=0.01)
    assert lines["mean_drift_mv"] == pytest.approx(0.05, abs=1e-4)
    assert lines["mean_drift_quarter_mv"] == pytest.approx(0.07, abs=1e-4)


@pytest.mark.parametrize("margin, fails", [(19.0, True), (21.0, False), (10.0, True), (30.0, False)])
def test_thd_near_the_floor_fails(run_folder, capsys, margin, fails):
    write_run(run_folder, *bench_records(full_floor=-60 - margin, full_hd={2: -60}))
    code = records.main_wrapper(thd.run)
    out = capsys.readouterr().out
    if fails:
        assert code == 1
        assert f"lies {margin:.2f} dB above the numerical floor" in out and "thd_dbc" not in out
    else:
        assert code == 0 and printed(out)["floor_margin_db"] == pytest.approx(margin, abs=0.01)


def test_quarter_record_near_its_floor_passes(run_folder, capsys):
    # the floor rule holds for the full record's THD; the quarter's HD3 may lie under its floor
    write_run(run_folder, *bench_records(quarter_floor=-80, quarter_hd={2: -72, 3: -94}))
    assert records.main_wrapper(thd.run) == 0
    assert printed(capsys.readouterr().out)["floor_quarter_dbc"] == pytest.approx(-80, abs=0.01)


@pytest.mark.parametrize("which", ["full", "quarter"])
def test_command_fails_on_drift_in_either_record(run_folder, capsys, which):
    drifts = {"full_drift": 0.6e-3} if which == "full" else {"quarter_drift": -0.15e-3}
    write_run(run_folder, *bench_records(**drifts))
    assert records.main_wrapper(thd.run) == 1
    out = capsys.readouterr().out
    assert f"thd_{which}.txt" in out and "still settles" in out


def test_command_fails_on_a_record_cut_to_half(run_folder, capsys):
    full, quarter = bench_records()
    half = full[0] >= 1e-3
    write_run(run_folder, (full[0][half], full[1][half]), quarter)
    assert records.main_wrapper(thd.run) == 1
    assert "thd_full.txt: record is truncated" in capsys.readouterr().out


def test_command_fails_on_par_without_settle_periods(run_folder, capsys):
    write_run(run_folder, *bench_records())
    shutil.copy(CASES / "thd_no_settle.par", run_folder / "thd.par")
    assert records.main_wrapper(thd.run) == 1
    assert "parameter settle_periods missing" in capsys.readouterr().out


def test_command_fails_on_missing_quarter_record(run_folder, capsys):
    write_run(run_folder, *bench_records())
    (run_folder / "thd_quarter.txt").unlink()
    assert records.main_wrapper(thd.run) == 1
    assert "thd_quarter.txt: record is missing" in capsys.readouterr().out


@pytest.mark.parametrize("aim, fails", [(0.4, False), (0.42, False), (0.38, False), (0.46, True), (0.35, True), (0.8, True), (0.2, True)])
def test_command_fails_when_the_tone_misses_its_swing(run_folder, capsys, aim, fails):
    write_run(run_folder, *bench_records(), par=f"f0=5000 periods=4 settle_periods=6 pp={aim}\n")
    if fails:
        assert records.main_wrapper(thd.run) != 0
        assert "Vpp asked" in capsys.readouterr().out
    else:
        assert records.main_wrapper(thd.run) == 0


def test_command_fails_on_par_without_the_swing(run_folder, capsys):
    write_run(run_folder, *bench_records(), par="f0=5000 periods=4 settle_periods=6\n")
    assert records.main_wrapper(thd.run) != 0
