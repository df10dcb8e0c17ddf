import math

import numpy as np
import pytest
from scipy import integrate, optimize

from sulwick import fit, model_thd, records
from conftest import CASES


UT = fit.thermal_voltage(27.0)
CF = 128e-15


def current_by_kcl(v, isa, isb, ut, slope, gate=0.0):
    """Current into sn with out at v from vcm, from KCL at the middle node pm solved for pm."""
    n = slope * ut
    drive = math.exp(v / gate) if gate else 1.0

    def into_sn(pm):
        return isa * drive * (1 - math.exp(-pm / n))

    def out_of_pm(pm):
        return into_sn(pm) + isb * (1 - math.exp(-(pm - v) / n))

    low, high = min(0.0, v) - 1.0, max(0.0, v) + 1.0
    return into_sn(optimize.brentq(out_of_pm, low, high, xtol=1e-15, rtol=1e-13))


def recovery(v0, isa, isb, ut, slope, ileak, cf=CF, t_end=20e-3, dt=2e-6):
    """out - vcm on a grid of dt, cf dv/dt = -(i(v) + ileak), i from KCL at pm."""
    t = np.arange(0, t_end, dt)
    solution = integrate.solve_ivp(lambda _, v: [-(current_by_kcl(v[0], isa, isb, ut, slope) + ileak) / cf],
                                   (0, t[-1]), [v0], t_eval=t, method="LSODA", rtol=1e-8, atol=1e-9)
    assert solution.success
    return t, solution.y[0]


@pytest.mark.parametrize("slope", [1.0, 1.4])
def test_dcpath_current_is_kcl_at_pm(slope):
    isa, isb = 3e-12, 1.2e-12
    for v in np.linspace(-0.4, 0.4, 33):
        want = current_by_kcl(v, isa, isb, UT, slope)
        assert fit.dcpath_current(v, isa, isb, UT, slope) == pytest.approx(want, rel=1e-6, abs=1e-20)


@pytest.mark.parametrize("slope", [1.0, 1.4])
def test_dcpath_current_with_the_gate_following_out_is_kcl_at_pm(slope):
    isa, isb, gate = 3e-12, 1.2e-12, 1.3 * UT
    for v in np.linspace(-0.4, 0.4, 33):
        want = current_by_kcl(v, isa, isb, UT, slope, gate)
        assert fit.dcpath_current(v, isa, isb, UT, slope, gate) == pytest.approx(want, rel=1e-6, abs=1e-20)


def test_gate_following_out_alone_barely_cuts_the_ones_side():
    # pm follows out down, so the sn half's source falls with its gate: the clamp has to do the cut
    isa, isb, gate = 3e-12, 1.2e-12, 1.3 * UT
    held = abs(fit.dcpath_current(-0.1, isa, isb, UT, 1.0, gate))
    free = abs(fit.dcpath_current(-0.1, isa, isb, UT))
    assert 0.7 * free < held < free
    assert fit.dcpath_current(0.1, isa, isb, UT, 1.0, gate) > 2 * fit.dcpath_current(0.1, isa, isb, UT)


def test_dcpath_current_saturates_at_each_channel():
    assert fit.dcpath_current(0.4, 3e-12, 1.2e-12, UT) == pytest.approx(3e-12, rel=1e-5, abs=0)
    assert fit.dcpath_current(-0.4, 3e-12, 1.2e-12, UT) == pytest.approx(-1.2e-12, rel=1e-5, abs=0)


def test_thermal_voltage():
    assert fit.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert fit.thermal_voltage(-40.0) == pytest.approx(20.091e-3, rel=1e-4)


def test_dcpath_recovers_channels():
    truth = {"isa": 3e-12, "isb": 1.5e-12, "slope": 1.25, "ileak": 0.05e-12}
    runs = [recovery(0.3, ut=UT, **truth), recovery(-0.3, ut=UT, **truth)]
    found, rms = fit.dcpath(runs, CF, 60e-6, UT)
    assert rms < 0.01
    assert found["ut"] == UT
    for key in ("isa", "isb", "slope"):
        assert found[key] == pytest.approx(truth[key], rel=0.03, abs=0)
    assert found["ileak"] == pytest.approx(truth["ileak"], abs=0.02e-12)


def test_dcpath_slope_not_below_one():
    # channels steeper than kT/q allows: the fit stays at slope 1
    runs = [recovery(0.3, 3e-12, 3e-12, 0.8 * UT, 1.0, 0), recovery(-0.3, 3e-12, 3e-12, 0.8 * UT, 1.0, 0)]
    found, _ = fit.dcpath(runs, CF, 60e-6, UT)
    assert found["slope"] == pytest.approx(1.0)


def test_dcpath_channels_not_swapped():
    runs = [recovery(0.3, 4e-12, 1e-12, UT, 1.0, 0), recovery(-0.3, 4e-12, 1e-12, UT, 1.0, 0)]
    found, _ = fit.dcpath(runs, CF, 60e-6, UT)
    assert found["isa"] > 3 * found["isb"]


def test_dcpath_needs_both_sides():
    runs = [recovery(0.3, 3e-12, 3e-12, UT, 1.0, 0)]
    with pytest.raises(records.RecordError):
        fit.dcpath(runs, CF, 60e-6, UT)


def test_dcpath_refuses_a_law_it_cannot_follow():
    # a current that grows as v^3 does not saturate: no two channels in series give it
    t = np.arange(0, 20e-3, 2e-6)
    runs = []
    for v0 in (0.3, -0.3):
        k = 2e-10 / CF
        v = np.sign(v0) / np.sqrt(1 / v0 ** 2 + 2 * k * t)
        runs.append((t, v))
    with pytest.raises(records.RecordError, match="misses"):
        fit.dcpath(runs, CF, 60e-6, UT)


def test_envdet_recovers_conversion():
    kconv, msat = 7.5, 0.03
    fig = {"vg_pk_mv": 20.0, "vg100_pk_mv": 100.0, "vrfin_v": 0.9, "vdet_rest_mv": 5.0, "t_fall_us": 0.3}
    for name, amp in (("dvs20_mv", 0.02), ("dvs100_mv", 0.1)):
        ms = amp ** 2 / 2
        fig[name] = kconv * ms / (1 + ms / msat) * 1e3
    found = fit.envdet(fig)
    assert found["kconv"] == pytest.approx(kconv, rel=1e-6)
    assert found["msat"] == pytest.approx(msat, rel=1e-6)
    assert found["tau"] == pytest.approx(0.3e-6 / math.log(9), abs=0)
    assert found["vrest"] == pytest.approx(5e-3)


def test_envdet_refuses_swapped_bursts():
    fig = {"vg_pk_mv": 20.0, "vg100_pk_mv": 100.0, "vrfin_v": 0.9, "vdet_rest_mv": 5.0, "t_fall_us": 0.3,
           "dvs20_mv": 30.0, "dvs100_mv": 1.5}
    with pytest.raises(records.RecordError):
        fit.envdet(fig)


def latch(hyst, u, s0, duration, tau=1.0, vsharp=fit.VSHARP):
    """Time and input u(t) at which the latch state first crosses 0, from s0, by solve_ivp."""
    def rhs(t, s):
        return [(math.tanh((u(t) + s[0] * hyst / 2) / vsharp) - s[0]) / tau]

    def crossing(t, s):
        return s[0]
    crossing.terminal = True
    solution = integrate.solve_ivp(rhs, (0, duration), [s0], events=crossing, method="LSODA",
                                   rtol=1e-9, atol=1e-12, max_step=duration / 2000)
    assert solution.success and len(solution.t_events[0]) == 1
    when = solution.t_events[0][0]
    return when, u(when)


def trip_points(hyst, span=20e-3, duration=2e6):
    """The latch's trip points in u under a slow triangle, 2 span per `duration` time constants."""
    rate = 2 * span / duration
    _, up = latch(hyst, lambda t: -span + rate * t, -1.0, duration)
    _, down = latch(hyst, lambda t: span - rate * t, 1.0, duration)
    return up, down


def rest_state(hyst, u, vsharp=fit.VSHARP):
    return optimize.brentq(lambda s: math.tanh((u + s * hyst / 2) / vsharp) - s, 0.5, 1.0)


@pytest.mark.parametrize("hyst", [2e-3, 10e-3, 30e-3])
def test_fold_is_half_the_latch_hysteresis(hyst):
    up, down = trip_points(hyst)
    assert up == pytest.approx(-down, rel=1e-3)
    assert 2 * fit.fold(hyst) == pytest.approx(up - down, rel=3e-3)


def test_unit_delay_is_the_latch_delay():
    hyst = 10e-3
    up, down = trip_points(hyst)
    # rest 10 mV past one trip point, then 10 mV past the other, as bench/comparator_dc.sp steps
    start = rest_state(hyst, up + 10e-3)
    when, _ = latch(hyst, lambda t: down - 10e-3, start, 10.0)
    assert fit.unit_delay(hyst) == pytest.approx(when, rel=3e-3)


def test_comparator_reproduces_its_bench():
    fig = {"trip_up_mv": 6.0, "trip_dn_mv": -4.0, "t_dly_fall_us": 1.1, "t_dly_rise_us": 1.3, "cin_ff": 120.0}
    found = fit.comparator(fig)
    assert found["centre"] == pytest.approx(1e-3)
    assert found["cin"] == pytest.approx(120e-15, rel=1e-9, abs=0)
    # the fitted latch, ramped slowly and then stepped in its own time, gives the bench's figures
    up, down = trip_points(found["hyst"])
    assert up - down == pytest.approx(10e-3, rel=3e-3)
    start = rest_state(found["hyst"], 15e-3)
    when, _ = latch(found["hyst"], lambda t: -15e-3, start, 10 * found["tau"], tau=found["tau"])
    assert when == pytest.approx(1.2e-6, rel=3e-3, abs=0)


@pytest.mark.parametrize("trip_dn_mv, delay_us", [(5.6, 1.2), (-4.0, 0.0), (-4.0, -1.0)])
def test_comparator_refuses(trip_dn_mv, delay_us):
    # hysteresis of 0.4 mV, under 4 vsharp; no delay; a negative delay
    fig = {"trip_up_mv": 6.0, "trip_dn_mv": trip_dn_mv, "t_dly_fall_us": delay_us, "t_dly_rise_us": delay_us,
           "cin_ff": 120.0}
    with pytest.raises(records.RecordError):
        fit.comparator(fig)


@pytest.mark.parametrize("low, high", [(0.05, 0.35), (0.6, 0.5), (0.0, 0.0)])
def test_rails_refuse_no_swing(low, high):
    with pytest.raises(records.RecordError, match="no swing"):
        fit.rails({"rail_lo_v": low, "rail_hi_v": high})


def test_rails():
    assert fit.rails({"rail_lo_v": 0.0, "rail_hi_v": 1.13}) == {"vlo": 0.0, "vhi": 1.13, "vknee": fit.VKNEE}


def test_gains_recover_groups():
    na, nb, nf = 85, 15, 2
    fig = {"gain34_db": 20 * math.log10((na + nb) / nf), "gain14_db": 20 * math.log10(na / (nb + nf)),
           "f_c34_khz": 100.0, "f_c14_khz": 850.0, "t_lf34_db": 40.0}
    found = fit.gains(fig)
    assert found["na"] == pytest.approx(na)
    assert found["nb_units"] == pytest.approx(nb)
    assert found["fu34"] == pytest.approx(100e3 * 102 / 2)


def test_gains_refuse_swapped_ranges():
    fig = {"gain34_db": 14.0, "gain14_db": 34.0, "f_c34_khz": 100.0, "f_c14_khz": 850.0, "t_lf34_db": 40.0}
    with pytest.raises(records.RecordError):
        fit.gains(fig)


def tone(hd2=-70.0, hd3=-80.0, drift_a_period=0.0, baseline=-0.05, floor=0.0, f0=5e3, periods=10.0, step=4096):
    t = np.arange(int(round(periods * step)) + 1) / (f0 * step)
    w = 2 * np.pi * f0 * t
    v = (0.45 + baseline + 0.1 * np.sin(w) + 0.1 * 10 ** (hd2 / 20) * np.cos(2 * w)
         + 0.1 * 10 ** (hd3 / 20) * np.sin(3 * w) + drift_a_period * f0 * t + floor * np.cos(1.5 * w))
    return t, v, np.full_like(t, 0.45)


def test_tone_figures_known_harmonics_and_baseline():
    found = fit.tone_figures(*tone(), 5e3, 4, 6, "tone")
    assert found["hd2_dbc"] == pytest.approx(-70, abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(-80, abs=0.01)
    assert found["baseline_v"] == pytest.approx(-0.05, abs=1e-6)
    assert found["fund_pp_v"] == pytest.approx(0.2, rel=1e-4)


def test_tone_figures_refuse_a_moving_baseline():
    # 0.05 mV a period moves the four period means by 0.15 mV, under the 0.2 mV of 0.2 Vpp; 0.1 mV does not
    fit.tone_figures(*tone(drift_a_period=0.05e-3), 5e3, 4, 6, "tone")
    with pytest.raises(records.RecordError, match="still settles"):
        fit.tone_figures(*tone(drift_a_period=0.1e-3), 5e3, 4, 6, "tone")


def test_tone_figures_refuse_a_record_at_the_floor():
    with pytest.raises(records.RecordError, match="numerical floor"):
        fit.tone_figures(*tone(hd2=-100, hd3=-110, floor=1e-6), 5e3, 4, 6, "tone")


def test_tone_figures_refuse_the_rest_baseline_record():
    rec = records.read(CASES / "hd_rest_baseline.txt", ["v(out)", "v(vcm)"])
    with pytest.raises(records.RecordError, match="still settles"):
        fit.tone_figures(rec["scale"], rec["v(out)"], rec["v(vcm)"], 5e3, 4, 2, "hd_rest_baseline.txt")


def test_above_floor():
    assert fit.above_floor({"thd_dbc": -70.0, "floor_dbc": -90.0}, "record")["thd_dbc"] == -70.0
    with pytest.raises(records.RecordError, match="numerical floor"):
        fit.above_floor({"thd_dbc": -70.0, "floor_dbc": -89.9}, "record")
    with pytest.raises(records.RecordError, match="numerical floor"):
        model_thd.above_floor({"thd_dbc": -140.0, "floor_dbc": -130.0}, "record")


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain34_db = 33.9\nnoise\ngain14_db = 13.97\n")
    assert fit.read_figures(log, ["gain34_db", "gain14_db"]) == {"gain34_db": 33.9, "gain14_db": 13.97}
    with pytest.raises(records.RecordError):
        fit.read_figures(log, ["gain34_db", "f_c34_khz"])
    with pytest.raises(records.RecordError):
        fit.read_figures(tmp_path / "none.log", ["gain34_db"])
    log.write_text("gain34_db = 3x.9\n")
    with pytest.raises(records.RecordError):
        fit.read_figures(log, ["gain34_db"])
    log.write_text("gain34_db = 33.9\ngain34_db = 30.1\n")
    with pytest.raises(records.RecordError):
        fit.read_figures(log, ["gain34_db"])
    log.write_text("gain34_db = nan\n")
    with pytest.raises(records.RecordError):
        fit.read_figures(log, ["gain34_db"])


def synthetic_tones(found):
    # an invertible stand-in for the model's tone runs at their steady baselines
    cpv, cpf, kgate, square, cube, width = (found[key] for key in ("cpv", "cpf", "kgate", "square", "cube", "width"))
    return {"lo": {"thd_dbc": -70 + 20 * math.log10(cpv / 3e-15) + 100 * square + 10 * cube,
                   "baseline_v": -0.02 * cpf / (cpv + cpf)},
            "hi": {"thd_dbc": -75 + 10 * math.log10(cpf / 3e-15) - 50 * square - 10 * width + 20 * kgate,
                   "baseline_v": -0.12 * cpf / (cpv + cpf) - 0.01 * kgate}}


TRUTH = {"cpv": 4e-15, "cpf": 2e-15, "kgate": 0.1, "square": 0.01, "cube": 0.2, "width": 0.2}


def test_coupling_meets_its_targets():
    # four targets for six parameters: the fit must meet the targets, not find the truth
    found, misses = fit.coupling(synthetic_tones(TRUTH), synthetic_tones)
    assert max(abs(m) for figures in misses.values() for m in figures.values()) <= fit.COUPLING_DONE
    assert fit.misses(synthetic_tones(TRUTH), synthetic_tones(found)) == misses


def test_coupling_refuses_targets_out_of_reach():
    # a baseline 150 mV away from anything the model gives
    targets = synthetic_tones(TRUTH)
    targets["hi"]["baseline_v"] = -0.3
    with pytest.raises(records.RecordError, match="misses a target"):
        fit.coupling(targets, synthetic_tones)


def test_coupling_refuses_a_fit_that_does_not_finish():
    with pytest.raises(records.RecordError, match="fit failed"):
        fit.coupling(synthetic_tones(TRUTH), synthetic_tones, evaluations=1)


def test_coupling_fails_on_a_model_run_failure():
    def broken(found):
        raise records.RecordError("tone.log: ngspice failed")
    with pytest.raises(records.RecordError, match="ngspice failed"):
        fit.coupling(synthetic_tones(TRUTH), broken)


def test_cards_carry_the_clamp_from_the_sizes():
    params = {"envdet": {"kconv": 7.0}, "pga": {"isa": 3e-12}, "comparator": {"hyst": 0.01}}
    line = [line for line in fit.cards(params, 1.8).splitlines() if "sulwick_pga" in line][0]
    assert "kclamp=40 " in line + " "


def test_model_thd_needs_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(records.RecordError):
        model_thd.run([])
    assert model_thd.records.main_wrapper(model_thd.run, []) == 1


def test_model_thd_needs_the_corner_temperature(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(records.RecordError, match="SIGNOFF_TEMP"):
        model_thd.run([])
