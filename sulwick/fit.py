import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from sulwick import records, thd

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

# model constants, not fitted
CUNIT = 64e-15
NF = 2
TONE_HZ = 5e3
VKNEE = 0.01
VSHARP = 0.2e-3

# fit runs and the figures that each must print
RUN_FIGURES = {
    "envdet_tran": ["vdet_rest_mv", "dvs20_mv", "dvs100_mv", "vg_pk_mv", "vg100_pk_mv", "vrfin_v", "t_fall_us"],
    "pga_ac": ["gain34_db", "gain14_db", "f_c34_khz", "f_c14_khz", "t_lf34_db"],
    "pga_hd": ["rail_hi_v", "rail_lo_v", "vin_lo_pk_v", "vin_hi_pk_v"],
    "comparator_dc": ["trip_up_mv", "trip_dn_mv", "t_dly_fall_us", "t_dly_rise_us", "cin_ff"],
    "dcpath": ["out_hi_end_mv", "out_lo_end_mv"],
}


def read_figures(path, wanted):
    """The `name = number` lines of a run log; each wanted name must be printed once, as a finite number."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path}: run log is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise records.RecordError(f"{path}: {name} is not a number: {text[:40]}") from None
        if not math.isfinite(value):
            raise records.RecordError(f"{path}: {name} is not finite")
        if name in found and found[name] != value:
            raise records.RecordError(f"{path}: {name} printed twice with two values")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise records.RecordError(f"{path}: no {', '.join(missing)}")
    return found


# ENVELOPE DETECTOR

def envdet(fig):
    """Conversion dv = kconv ms / (1 + ms / msat) through the two bursts, ms = a^2 / 2 at the gate."""
    ms1 = (fig["vg_pk_mv"] * 1e-3) ** 2 / 2
    ms2 = (fig["vg100_pk_mv"] * 1e-3) ** 2 / 2
    d1, d2 = fig["dvs20_mv"] * 1e-3, fig["dvs100_mv"] * 1e-3
    if not (0 < ms1 < ms2 and 0 < d1 < d2):
        raise records.RecordError(f"detector bursts out of order: {d1 * 1e3:.4g} mV at {ms1:.3g} V^2, "
                                  f"{d2 * 1e3:.4g} mV at {ms2:.3g} V^2")
    # 1/d = (1/kconv) (1/ms) + 1/(kconv msat): a line in 1/ms
    slope = (1 / d1 - 1 / d2) / (1 / ms1 - 1 / ms2)
    intercept = 1 / d1 - slope / ms1
    kconv = 1 / slope
    if intercept <= 0:
        raise records.RecordError(f"detector conversion rises faster than square law "
                                  f"({d1 * 1e3:.4g} and {d2 * 1e3:.4g} mV): no saturation to fit")
    return {
        "vgate": fig["vrfin_v"],
        "vrest": fig["vdet_rest_mv"] * 1e-3,
        "kconv": kconv,
        "msat": 1 / (kconv * intercept),
        "tau": fig["t_fall_us"] * 1e-6 / math.log(9),
    }


# COMPARATOR

def fold(hyst, vsharp=VSHARP):
    """Half the hysteresis of the latch equation s = tanh((u + s hyst / 2) / vsharp)."""
    s = math.sqrt(1 - 2 * vsharp / hyst)
    return s * hyst / 2 - vsharp * math.atanh(s)


def unit_delay(hyst, overdrive=10e-3, vsharp=VSHARP, steps=20000):
    """Time for s to cross 0 with tau = 1, from rest at s = 1, with the input `overdrive` past the trip point."""
    u = -(fold(hyst, vsharp) + overdrive)
    s_rest = 1.0
    for _ in range(200):
        s_rest = math.tanh((fold(hyst, vsharp) + 5e-3 + s_rest * hyst / 2) / vsharp)
    s, t, dt = s_rest, 0.0, 10.0 / steps
    while s > 0:
        s += dt * (math.tanh((u + s * hyst / 2) / vsharp) - s)
        t += dt
        if t > 10:
            raise records.RecordError("latch equation does not switch within 10 time constants")
    return t


def comparator(fig):
    measured = (fig["trip_up_mv"] - fig["trip_dn_mv"]) * 1e-3
    if not measured > 4 * VSHARP:
        raise records.RecordError(f"comparator hysteresis {measured * 1e3:.4g} mV: too small to fit")
    hyst = optimize.brentq(lambda h: 2 * fold(h) - measured, 2.0001 * VSHARP, 10 * measured)
    delay = (fig["t_dly_fall_us"] + fig["t_dly_rise_us"]) / 2 * 1e-6
    if not delay > 0:
        raise records.RecordError(f"comparator delay {delay:.3g} s")
    return {
        "hyst": hyst,
        "centre": (fig["trip_up_mv"] + fig["trip_dn_mv"]) / 2 * 1e-3,
        "tau": delay / unit_delay(hyst),
        "cin": fig["cin_ff"] * 1e-15,
        "vsharp": VSHARP,
    }


# PGA: GAINS, POLES, RAILS

def gains(fig):
    """Group sizes in units from the two gains (F = NF units), op-amp unity-gain frequency per range."""
    r34 = 10 ** (fig["gain34_db"] / 20)
    r14 = 10 ** (fig["gain14_db"] / 20)
    if not r34 > r14 > 0:
        raise records.RecordError(f"gains out of order: {fig['gain34_db']:.4g} dB and {fig['gain14_db']:.4g} dB")
    nb = NF * (r34 - r14) / (1 + r14)
    na = r34 * NF - nb
    total = na + nb + NF
    beta34, beta14 = NF / total, (nb + NF) / total
    return {
        "cunit": CUNIT,
        "na": na,
        "nb_units": nb,
        "nf": NF,
        "fu34": fig["f_c34_khz"] * 1e3 / beta34,
        "fu14": fig["f_c14_khz"] * 1e3 / beta14,
        "a0": 10 ** (fig["t_lf34_db"] / 20) / beta34,
    }


def rails(fig):
    lo, hi = fig["rail_lo_v"], fig["rail_hi_v"]
    if not hi - lo > 0.3:
        raise records.RecordError(f"rails {lo:.4g} V and {hi:.4g} V: no swing")
    return {"vlo": lo, "vhi": hi, "vknee": VKNEE}


# PGA: DC PATH

def dcpath_current(v, isa, isb, ut):
    """Current into sn from out through the two channels in series, out at v from vcm."""
    e = np.exp(np.clip(v / ut, -200, 200))
    return isa * isb * (e - 1) / (isa + isb * e)


def slopes(t, v, start, spacing=100e-6):
    """(v, dv/dt) on a grid from `start`, by a straight line through each window of the record."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    grid = np.arange(start, t[-1] - spacing, spacing)
    if len(grid) < 20:
        raise records.RecordError(f"recovery record too short: {t[-1]:.4g} s")
    level, rate = [], []
    for left in grid:
        pick = (t >= left) & (t < left + spacing)
        if pick.sum() < 5:
            raise records.RecordError(f"recovery record too sparse near {left:.4g} s")
        p = np.polyfit(t[pick] - left, v[pick], 1)
        rate.append(p[0])
        level.append(np.polyval(p, spacing / 2))
    return np.array(level), np.array(rate)


def dcpath(recoveries, cf, start):
    """isa, isb, ut and ileak from recoveries [(t, out - vcm), ...]: cf dv/dt = -(i(v) + ileak)."""
    level, current = [], []
    for t, v in recoveries:
        lv, rate = slopes(t, v, start)
        level.append(lv)
        current.append(-cf * rate)
    level, current = np.concatenate(level), np.concatenate(current)
    if level.max() < 0.1 or level.min() > -0.1:
        raise records.RecordError(f"recoveries span {level.min():.3g} to {level.max():.3g} V: need both sides past 0.1 V")
    scale = np.max(np.abs(current))
    if not scale > 0:
        raise records.RecordError("recoveries do not move")

    def residual(p):
        isa, isb, ut = np.exp(p[:3])
        return (dcpath_current(level, isa, isb, ut) + p[3] * scale - current) / scale

    top = current[level > 0.1].mean()
    bottom = -current[level < -0.1].mean()
    if not (top > 0 and bottom > 0):
        raise records.RecordError("recoveries do not run back towards vcm")
    start_point = [math.log(top), math.log(bottom), math.log(0.03), 0.0]
    solution = optimize.least_squares(residual, start_point, method="lm", max_nfev=2000)
    if not solution.success:
        raise records.RecordError(f"DC path fit failed: {solution.message}")
    isa, isb, ut = np.exp(solution.x[:3])
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    return {"isa": float(isa), "isb": float(isb), "ut": float(ut), "ileak": float(solution.x[3] * scale)}, rms


# PGA: COUPLING OF THE MIDDLE NODE, FROM THE TONE RUNS

def tone_figures(t, v, vcm, f0=TONE_HZ, periods=4, settle_periods=2):
    """HD2 and HD3 in dB below the fundamental, and the period means' drift a period in V."""
    amplitudes, _, means = thd.harmonics(np.asarray(t), np.asarray(v) - np.asarray(vcm), f0, periods, settle_periods)
    a1 = amplitudes[0]
    if not a1 > 1e-6:
        raise records.RecordError("tone record has no fundamental")
    drift = float(np.polyfit(np.arange(len(means)), means, 1)[0])
    return {"hd2_db": 20 * math.log10(amplitudes[1] / a1), "hd3_db": 20 * math.log10(amplitudes[2] / a1),
            "drift_v": drift, "pp_v": 2 * a1, "baseline_v": float(np.mean(means))}


# the drift weighs less than HD2: where the model cannot match both, HD2 sets the THD
DRIFT_WEIGHT = 0.3
COUPLING_STARTS = [(math.log10(total * (1 - share)), math.log10(total * share), 0.02)
                   for total in (5e-15, 9e-15, 15e-15) for share in (0.3, 0.4, 0.5)]


def coupling(targets, simulate, starts=COUPLING_STARTS):
    """cpv, cpf and kgate whose model tone runs match the transistors' HD2, HD3 and drift at each amplitude.

    targets: {tag: tone_figures}; simulate(cpv, cpf, kgate) returns {tag: tone_figures} of the model.
    Least squares from the best of a few start points: where cpv = cpf the drift has no slope to
    follow. HD3 weighs a quarter: the model's HD3 stays some 10 dB under the transistors' at 0.2 Vpp.
    """
    def residual(p):
        model = simulate(10 ** p[0], 10 ** p[1], p[2])
        out = []
        for tag, want in targets.items():
            got = model[tag]
            out += [got["hd2_db"] - want["hd2_db"], 0.25 * (got["hd3_db"] - want["hd3_db"]),
                    DRIFT_WEIGHT * (got["drift_v"] - want["drift_v"]) / (0.1 * abs(want["drift_v"]) + 20e-6)]
        return np.array(out)

    start = min(starts, key=lambda p: float(np.sum(residual(np.array(p)) ** 2)))
    solution = optimize.least_squares(residual, start, bounds=([-16, -16, 0], [-12.5, -12.5, 0.5]),
                                      diff_step=0.02, max_nfev=40)
    found = {"cpv": float(10 ** solution.x[0]), "cpf": float(10 ** solution.x[1]), "kgate": float(solution.x[2])}
    return found, float(np.sqrt(np.mean(solution.fun ** 2)))


# CARDS

def cards(params, vdd):
    """.model lines of the three blocks for ngspice with the compiled model loaded."""
    lines = []
    baseband = {**params["envdet"], "baseband": 1}
    for name, kind, block in (("envdet_fit", "sulwick_envdet", params["envdet"]),
                              ("envdet_bb", "sulwick_envdet", baseband),
                              ("pga_fit", "sulwick_pga", params["pga"]),
                              ("cmp_fit", "sulwick_comparator", params["comparator"])):
        values = dict(block)
        if kind != "sulwick_comparator":
            values["vlogic"] = vdd / 2
        else:
            values["vdd"] = vdd
        text = " ".join(f"{key}={value:.6g}" for key, value in sorted(values.items()))
        lines.append(f".model {name} {kind} {text}")
    return "\n".join(lines) + "\n"
