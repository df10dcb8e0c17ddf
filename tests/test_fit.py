import math

import numpy as np
import pytest

from sulwick import fit, records


def recovery(v0, isa, isb, ut, ileak, cf, t_end=20e-3, dt=2e-6):
    t = np.arange(0, t_end, dt)
    v = np.empty_like(t)
    v[0] = v0
    for k in range(1, len(t)):
        # midpoint step
        half = v[k - 1] - 0.5 * dt * (fit.dcpath_current(v[k - 1], isa, isb, ut) + ileak) / cf
        v[k] = v[k - 1] - dt * (fit.dcpath_current(half, isa, isb, ut) + ileak) / cf
    return t, v


def test_dcpath_recovers_channels():
    cf = 128e-15
    truth = {"isa": 3e-12, "isb": 1.5e-12, "ut": 0.025, "ileak": 0.05e-12}
    runs = [recovery(0.3, **truth, cf=cf), recovery(-0.3, **truth, cf=cf)]
    found, rms = fit.dcpath(runs, cf, 60e-6)
    assert rms < 0.01
    for key in ("isa", "isb", "ut"):
        assert found[key] == pytest.approx(truth[key], rel=0.05)
    assert found["ileak"] == pytest.approx(truth["ileak"], abs=0.02e-12)


def test_dcpath_channels_not_swapped():
    cf = 128e-15
    runs = [recovery(0.3, 4e-12, 1e-12, 0.025, 0, cf), recovery(-0.3, 4e-12, 1e-12, 0.025, 0, cf)]
    found, _ = fit.dcpath(runs, cf, 60e-6)
    assert found["isa"] > 3 * found["isb"]


def test_dcpath_needs_both_sides():
    cf = 128e-15
    runs = [recovery(0.3, 3e-12, 3e-12, 0.025, 0, cf)]
    with pytest.raises(records.RecordError):
        fit.dcpath(runs, cf, 60e-6)


def test_envdet_recovers_conversion():
    kconv, msat = 7.5, 0.03
    fig = {"vg_pk_mv": 20.0, "vg100_pk_mv": 100.0, "vrfin_v": 0.9, "vdet_rest_mv": 5.0, "t_fall_us": 0.3}
    for name, amp in (("dvs20_mv", 0.02), ("dvs100_mv", 0.1)):
        ms = amp ** 2 / 2
        fig[name] = kconv * ms / (1 + ms / msat) * 1e3
    found = fit.envdet(fig)
    assert found["kconv"] == pytest.approx(kconv, rel=1e-6)
    assert found["msat"] == pytest.approx(msat, rel=1e-6)
    assert found["tau"] == pytest.approx(0.3e-6 / math.log(9))
    assert found["vrest"] == pytest.approx(5e-3)


def test_envdet_refuses_swapped_bursts():
    fig = {"vg_pk_mv": 20.0, "vg100_pk_mv": 100.0, "vrfin_v": 0.9, "vdet_rest_mv": 5.0, "t_fall_us": 0.3,
           "dvs20_mv": 30.0, "dvs100_mv": 1.5}
    with pytest.raises(records.RecordError):
        fit.envdet(fig)


def test_comparator_hysteresis_and_centre():
    fig = {"trip_up_mv": 6.0, "trip_dn_mv": -4.0, "t_dly_fall_us": 1.2, "t_dly_rise_us": 1.2, "cin_ff": 120.0}
    found = fit.comparator(fig)
    assert 2 * fit.fold(found["hyst"]) == pytest.approx(10e-3, rel=1e-6)
    assert found["centre"] == pytest.approx(1e-3)
    assert found["cin"] == pytest.approx(120e-15)
    assert found["tau"] * fit.unit_delay(found["hyst"]) == pytest.approx(1.2e-6, rel=1e-6)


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


def test_tone_figures_known_harmonics():
    f0 = 5e3
    t = np.arange(0, 6.1 / f0, 1 / f0 / 4096)
    w = 2 * np.pi * f0 * t
    drift = -2e-4 * f0 * t
    v = 0.2 * np.sin(w) + 0.2 * 10 ** (-70 / 20) * np.cos(2 * w) + 0.2 * 10 ** (-80 / 20) * np.sin(3 * w) + drift
    found = fit.tone_figures(t, v, np.zeros_like(t), f0, 4, 2)
    assert found["hd2_db"] == pytest.approx(-70, abs=0.1)
    assert found["hd3_db"] == pytest.approx(-80, abs=0.1)
    assert found["drift_v"] == pytest.approx(-2e-4, rel=0.01)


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


def synthetic_tones(cpv, cpf, kgate):
    # an invertible stand-in for the model's tone runs
    return {"lo": {"hd2_db": -70 + 20 * math.log10(cpv / 3e-15), "hd3_db": -80 + 10 * kgate,
                   "drift_v": -0.5e-3 * cpf / (cpv + cpf)},
            "hi": {"hd2_db": -75 + 10 * math.log10(cpf / 3e-15), "hd3_db": -90 - 20 * kgate,
                   "drift_v": -1.5e-3 * cpf / (cpv + cpf)}}


def test_coupling_recovers_parameters():
    truth = (4e-15, 2e-15, 0.1)
    found, rms = fit.coupling(synthetic_tones(*truth), synthetic_tones)
    assert found["cpv"] == pytest.approx(truth[0], rel=0.05)
    assert found["cpf"] == pytest.approx(truth[1], rel=0.05)
    assert found["kgate"] == pytest.approx(truth[2], abs=0.02)
    assert rms < 0.1


def test_model_thd_needs_signoff_environment(monkeypatch, tmp_path):
    from sulwick import model_thd
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(records.RecordError):
        model_thd.run([])
    assert model_thd.records.main_wrapper(model_thd.run, []) == 1
