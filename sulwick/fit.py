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
# the 34 dB hold's clamp of pm, MEC 2.4/2, over the sn-pm channel MEA 0.6/20 at the same gate drive
KCLAMP = (2.4 / 2) / (0.6 / 20)
BOLTZMANN_V_PER_K = 8.617333262e-5

# fit runs and the figures that each must print
RUN_FIGURES = {
    "envdet_tran": ["vdet_rest_mv", "dvs20_mv", "dvs100_mv", "vg_pk_mv", "vg100_pk_mv", "vrfin_v", "t_fall_us"],
    "pga_ac": ["gain34_db", "gain14_db", "f_c34_khz", "f_c14_khz", "t_lf34_db"],
    "pga_hd": ["rail_hi_v", "rail_lo_v", "vin_lo_pk_v", "vin_hi_pk_v", "baseline_lo_mv", "baseline_hi_mv"],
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

def thermal_voltage(celsius):
    return BOLTZMANN_V_PER_K * (celsius + 273.15)


def dcpath_current(v, isa, isb, ut, slope=1.0, gate=0.0):
    """Current into sn from out through the two channels in series, out at v from vcm.

    gate > 0: the sn-pm channel's gate follows out (the 34 dB range), its drive scaled by exp(v / gate).
    """
    e = np.exp(np.clip(v / (slope * ut), -200, 200))
    drive = np.exp(np.clip(v / gate, -200, 200)) if gate > 0 else 1.0
    return isa * drive * isb * (e - 1) / (isa * drive + isb * e)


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


# rms of the DC path fit's miss, as a fraction of the largest current (0.025 to 0.031 at tt, ss_cold
# and ss_hot, where the slope stays at 1: the recoveries are steeper than kT/q allows)
DCPATH_RMS_LIMIT = 0.05


def dcpath(recoveries, cf, start, ut):
    """isa, isb, slope >= 1 and ileak from recoveries [(t, out - vcm), ...]: cf dv/dt = -(i(v) + ileak); ut is kT/q."""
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
        isa, isb = np.exp(p[:2])
        return (dcpath_current(level, isa, isb, ut, p[2]) + p[3] * scale - current) / scale

    top = current[level > 0.1].mean()
    bottom = -current[level < -0.1].mean()
    if not (top > 0 and bottom > 0):
        raise records.RecordError("recoveries do not run back towards vcm")
    start_point = [math.log(top), math.log(bottom), 1.2, 0.0]
    solution = optimize.least_squares(residual, start_point, bounds=([-np.inf, -np.inf, 1, -1], [np.inf, np.inf, 10, 1]),
                                      max_nfev=2000)
    if not solution.success:
        raise records.RecordError(f"DC path fit failed: {solution.message}")
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if not rms <= DCPATH_RMS_LIMIT:
        raise records.RecordError(f"DC path fit misses the recoveries by {rms:.3g} rms of the largest current, "
                                  f"more than {DCPATH_RMS_LIMIT:g}")
    isa, isb = np.exp(solution.x[:2])
    return {"isa": float(isa), "isb": float(isb), "ut": float(ut), "slope": float(solution.x[2]),
            "ileak": float(solution.x[3] * scale)}, rms


# PGA: THE MIDDLE NODE'S PUMP AND THE DISTORTION, FROM TONE RUNS AT THE STEADY BASELINE

def above_floor(figures, what):
    """THD figures whose THD clears the record's numerical floor as the THD row's does."""
    margin = figures["thd_dbc"] - figures["floor_dbc"]
    if margin < thd.FLOOR_MARGIN_DB:
        raise records.RecordError(f"{what}: THD {figures['thd_dbc']:.2f} dBc lies {margin:.2f} dB above the "
                                  f"numerical floor, less than {thd.FLOOR_MARGIN_DB:g} dB")
    return figures


def tone_figures(t, v, vcm, f0, periods, settle_periods, what):
    """The THD row's figures of a tone record (with its refusals), and its baseline out - vcm in V."""
    t, v, vcm = np.asarray(t, float), np.asarray(v, float), np.asarray(vcm, float)
    try:
        figures = above_floor(thd.figures(t, v, f0, periods, settle_periods), what)
    except records.RecordError as error:
        raise records.RecordError(f"{what}: {error}") from None
    late = t >= t[-1] - periods / f0
    figures["baseline_v"] = float(np.mean(v[late] - vcm[late]))
    return figures


# Each target's miss in units of what the model may miss by: the project holds the model's THD within
# 1.5 dB and its baseline within 10 mV. HD2 and HD3 apart are not targets: fitted with them (tones at
# 0.2 and 0.5 Vpp), the model kept HD3 at 0.5 Vpp 5 to 6 dB above the transistors' at tt and ff_hot.
TOLERANCE = {"thd_dbc": 1.5, "baseline_v": 10e-3}
# fitted as (log10 cpv + 15, log10 cpf + 15, 10 kgate, 10 square, 10 cube, 10 width), each near unity
COUPLING_BOUNDS = ([-1, -1, 0, -100, -1000, 0.1], [2.5, 2.5, 10, 100, 1000, 10])
COUPLING_STARTS = [(math.log10(total * (1 - share)) + 15, math.log10(total * share) + 15, 0.2, 0.5, 1.0, 1.0)
                   for total in (5e-15, 15e-15) for share in (0.2, 0.5)]
# least squares' evaluations at most, each with a Jacobian of six more
COUPLING_EVALUATIONS = 30
COUPLING_STEP = 0.05
# the fit stops once every miss is under this share of its tolerance
COUPLING_DONE = 0.1


class Met(Exception):
    """Raised by the coupling fit's residual to stop where every target is met."""


def misses(targets, model):
    """Each target's miss in units of its tolerance, as {tag: {figure: miss}}."""
    return {tag: {name: (model[tag][name] - want[name]) / unit for name, unit in TOLERANCE.items()}
            for tag, want in targets.items()}


def coupling(targets, simulate, starts=COUPLING_STARTS, evaluations=COUPLING_EVALUATIONS):
    """cpv, cpf, kgate and the explicit terms whose model tones match the transistors' tones.

    targets: {tag: tone_figures}; simulate(params) returns {tag: tone_figures} of the model. Least
    squares from the best start; a fit that fails or misses any target by more than its tolerance fails.
    """
    def unpack(p):
        return {"cpv": float(10 ** (p[0] - 15)), "cpf": float(10 ** (p[1] - 15)), "kgate": float(p[2] / 10),
                "square": float(p[3] / 10), "cube": float(p[4] / 10), "width": float(p[5] / 10)}

    last = {}

    def residual(p):
        found = misses(targets, simulate(unpack(p)))
        last["p"], last["r"] = np.array(p, float), np.array([found[tag][name] for tag in targets for name in TOLERANCE])
        if np.max(np.abs(last["r"])) <= COUPLING_DONE:
            raise Met(last["p"])
        return last["r"]

    # forward differences of a fixed step: scipy's relative step is 1.5e-8 for a parameter at 0
    def jacobian(p):
        here = last["r"] if "p" in last and np.array_equal(last["p"], p) else residual(p)
        columns = []
        for k in range(len(p)):
            step = COUPLING_STEP if p[k] + COUPLING_STEP <= COUPLING_BOUNDS[1][k] else -COUPLING_STEP
            moved = np.array(p, float)
            moved[k] += step
            columns.append((residual(moved) - here) / step)
        return np.array(columns).T

    try:
        start = min(starts, key=lambda p: float(np.sum(residual(np.array(p, float)) ** 2)))
        solution = optimize.least_squares(residual, np.array(start, float), jac=jacobian, bounds=COUPLING_BOUNDS,
                                          max_nfev=evaluations)
        x, status, message, count = solution.x, solution.status, solution.message, solution.nfev
    except Met as met:
        x, status, message, count = met.args[0], 1, f"every target met within {COUPLING_DONE:g} of its tolerance", 0
    found = unpack(x)
    final = misses(targets, simulate(found))
    worst = max(abs(miss) for figures in final.values() for miss in figures.values())
    text = "; ".join(f"{tag} " + " ".join(f"{name} {miss:+.2f}" for name, miss in figures.items())
                     for tag, figures in final.items())
    if status < 1:
        raise records.RecordError(f"coupling fit failed ({message}); misses in tolerances: {text}")
    if worst > 1:
        raise records.RecordError(f"coupling fit misses a target by {worst:.2f} of its tolerance after "
                                  f"{count} evaluations ({message}); misses: {text}")
    return found, final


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
        if kind == "sulwick_pga":
            values["kclamp"] = KCLAMP
        if kind != "sulwick_comparator":
            values["vlogic"] = vdd / 2
        else:
            values["vdd"] = vdd
        text = " ".join(f"{key}={value:.6g}" for key, value in sorted(values.items()))
        lines.append(f".model {name} {kind} {text}")
    return "\n".join(lines) + "\n"
