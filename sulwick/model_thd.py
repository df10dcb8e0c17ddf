import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from sulwick import fit, records, thd

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "sulwick.osdi"
TONE_DECK = ROOT / "model" / "pga_tone.sp"
PERIOD = 1 / fit.TONE_HZ
# the model's tone runs at the steady baseline: periods in all, the last four recorded
MODEL_PERIODS = 20
RECORDED_PERIODS = 4
# the model's baseline search: runs at most, the largest secant step of the settle offset (out moves
# 5 times as far), and the drift accepted, as a share of what the THD row refuses
BASELINE_RUNS = 16
DOFF_STEP_LIMIT = 0.02
BASELINE_SHARE = 0.001
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def ngspice(deck, folder, name):
    """Run one deck in `folder`; any ngspice error or a transient operating point fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.startswith("Error") or "Transient op finished" in line]
    if status != 0 or bad:
        raise records.RecordError(f"{log}: ngspice failed ({status}): {' / '.join(bad[:3]) or text[-300:]}")
    return log


# TRANSISTOR RUNS

def transistor_deck(bench, header, netlist):
    """A bench deck with signoff's corner header and cells; its includes made absolute."""
    lines = (ROOT / "bench" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / 'bench' / match.group(1)}"
        body.append(line)
    return "\n".join([lines[0], Path(header).read_text(), f".include {netlist}", *body]) + "\n"


def run_blocks(folder, header, netlist):
    logs = {}
    for name in [*fit.RUN_FIGURES, "thd"]:
        logs[name] = ngspice(transistor_deck(f"{name}.sp", header, netlist), folder, name)
    return logs


# MODEL RUNS

def with_params(path, line):
    """A model deck with its first .param line replaced."""
    text, count = re.subn(r"^\.param .*$", line, Path(path).read_text(), count=1, flags=re.MULTILINE)
    if count != 1:
        raise records.RecordError(f"{path}: no .param line")
    return text


def tone_deck(vdd, rng, amp, doff, tstop, tstep):
    return with_params(TONE_DECK, f".param vdd={vdd:g} rng={rng:g} amp={amp:.9g} doff={doff:.9g} sset=1 "
                                  f"tstop={tstop:.9g} tstep={tstep:.9g}")


above_floor = fit.above_floor


def tone(folder, vdd, amp, doff=0.0, periods=MODEL_PERIODS + 0.125, step=PERIOD / 1024):
    """The model's 14 dB tone run: (t, out, vcm)."""
    ngspice(tone_deck(vdd, 0, amp, doff, periods * PERIOD, step), folder, "tone")
    rec = records.read(Path(folder) / "tone.txt", ["v(out)", "v(vcm)"])
    return np.array(rec["scale"]), np.array(rec["v(out)"]), np.array(rec["v(vcm)"])


def write_cards(folder, params, vdd):
    (Path(folder) / "sulwick_fit.spice").write_text(fit.cards(params, vdd))


def drift(t, v):
    """(drift of the period means a period, peak-to-peak of the last period), late in the record."""
    # means over a uniform grid: the solver's steps are not uniform
    grid = np.arange(1024) * (PERIOD / 1024)
    starts = [25e-6 + k * PERIOD for k in (MODEL_PERIODS - 9, MODEL_PERIODS - 1)]
    means = [float(np.mean(np.interp(a + grid, t, v))) for a in starts]
    last = np.interp(starts[1] + grid, t, v)
    return (means[1] - means[0]) / 8, float(last.max() - last.min())


def steady_tone(folder, vdd, amp, doff=0.0, step=PERIOD / 1024, runs=BASELINE_RUNS):
    """(doff, t, out, vcm): the model's tone where the period means stop moving, by secant steps on doff."""
    # the drift falls as doff rises: secant steps until its sign changes, then false position on the
    # bracket, and a halving when the same end has moved three times running
    points, held = [], []
    for _ in range(runs):
        t, v, c = tone(folder, vdd, amp, doff)
        rate, pp = drift(t, v)
        if abs(rate) * RECORDED_PERIODS <= BASELINE_SHARE * thd.DRIFT_FRACTION * pp:
            if step != PERIOD / 1024:
                t, v, c = tone(folder, vdd, amp, doff, step=step)
            return doff, t, v, c
        points.append((doff, rate))
        rising = [p for p in points if p[1] > 0]
        falling = [p for p in points if p[1] < 0]
        if rising and falling:
            (d0, r0), (d1, r1) = max(rising), min(falling)
            held.append(rate > 0)
            if len(held) >= 3 and held[-1] == held[-2] == held[-3]:
                doff = (d0 + d1) / 2
            else:
                doff = d0 - r0 * (d1 - d0) / (r1 - r0)
            continue
        if len(points) == 1:
            # out sits 5 doff away: a 20 mV step of out towards the drift
            doff += 0.004 * np.sign(rate)
            continue
        (d0, r0), (d1, r1) = points[-2:]
        move = -r1 * (d1 - d0) / (r1 - r0) if r1 != r0 else 0.0
        # a stable baseline lies towards the drift: a secant step the other way is doubled the right way
        if move * rate <= 0:
            move = 2 * abs(d1 - d0) * np.sign(rate)
        doff = d1 + min(max(move, -DOFF_STEP_LIMIT), DOFF_STEP_LIMIT)
    raise records.RecordError(f"model baseline not found at {amp * 1e3:.4g} mV peak at vdet in {runs} runs, settle "
                              "offsets " + ", ".join(f"{d * 1e3:.4g} mV (drift {r * 1e6:.3g} uV a period)"
                                                     for d, r in points))


def fit_coupling(folder, params, vdd, transistor, amplitudes):
    """The model's middle-node coupling and distortion terms from the transistors' tones at the steady baseline."""
    doffs = {tag: 0.0 for tag in amplitudes}

    def simulate(found):
        params["pga"].update(found)
        write_cards(folder, params, vdd)
        figures = {}
        for tag, amp in amplitudes.items():
            doffs[tag], t, v, c = steady_tone(folder, vdd, amp, doffs[tag])
            figures[tag] = fit.tone_figures(t, v, c, fit.TONE_HZ, RECORDED_PERIODS, MODEL_PERIODS - RECORDED_PERIODS,
                                            f"model tone at {amp * 1e3:.4g} mV peak at vdet")
        return figures

    found, misses = fit.coupling(transistor, simulate)
    params["pga"].update(found)
    write_cards(folder, params, vdd)
    return found, misses


def model_thd(folder, vdd, amp):
    """The model at the THD row's condition, through the THD row's code."""
    _, t, v, c = steady_tone(folder, vdd, amp, step=PERIOD / 4096)
    return fit.tone_figures(t, v, c, fit.TONE_HZ, RECORDED_PERIODS, MODEL_PERIODS - RECORDED_PERIODS, "model record")


def run(argv=None):
    folder = records.run_dir()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise records.RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise records.RecordError("SIGNOFF_VDD is not set")
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp):
        raise records.RecordError("SIGNOFF_TEMP is not set")
    if not OSDI.is_file():
        raise records.RecordError(f"{OSDI}: compiled model is missing (make model)")
    shutil.copy(OSDI, Path(folder) / "sulwick.osdi")

    logs = run_blocks(folder, header, netlist)
    fig = {name: fit.read_figures(logs[name], wanted) for name, wanted in fit.RUN_FIGURES.items()}

    params = {"envdet": fit.envdet(fig["envdet_tran"]), "comparator": fit.comparator(fig["comparator_dc"]),
              "pga": {**fit.gains(fig["pga_ac"]), **fit.rails(fig["pga_hd"])}}
    recoveries = []
    for side in ("hi", "lo"):
        rec = records.read(Path(folder) / f"dcpath_{side}.txt", ["v(out)", "v(vcm)"])
        recoveries.append((np.array(rec["scale"]), np.array(rec["v(out)"]) - np.array(rec["v(vcm)"])))
    # the recoveries run in the 14 dB range, where B and F feed back
    cf14 = (params["pga"]["nb_units"] + fit.NF) * fit.CUNIT
    dc, dc_rms = fit.dcpath(recoveries, cf14, 60e-6, fit.thermal_voltage(temp))
    params["pga"].update(dc)

    # the transistors' tones at their steady baselines, read as the THD row reads its record
    hd_par = Path(folder) / "hd.par"
    tone_params = records.need(records.read_params(hd_par), hd_par, "f0", "periods", "settle_periods")
    transistor, amplitudes = {}, {}
    for tag in ("lo", "hi"):
        path = Path(folder) / f"hd_{tag}.txt"
        rec = records.read(path, ["v(out)", "v(vcm)"])
        transistor[tag] = fit.tone_figures(rec["scale"], rec["v(out)"], rec["v(vcm)"], *tone_params, str(path))
        amplitudes[tag] = fig["pga_hd"][f"vin_{tag}_pk_v"]
    _, tone_misses = fit_coupling(folder, params, vdd, transistor, amplitudes)

    # the transistors' THD and baseline at the row's condition, and the model's
    par = Path(folder) / "thd.par"
    rec = records.read(Path(folder) / "thd_full.txt", ["v(out)"])
    full = above_floor(thd.figures(rec["scale"], rec["v(out)"],
                                   *records.need(records.read_params(par), par, "f0", "periods", "settle_periods")),
                       "thd_full.txt")
    row = fit.read_figures(logs["thd"], ["vin_pk_v", "baseline_full_mv"])
    model = model_thd(folder, vdd, row["vin_pk_v"])

    report = [f"run {name}: {logs[name]}" for name in fit.RUN_FIGURES]
    report += [f"{block}: " + " ".join(f"{key}={value:.6g}" for key, value in sorted(values.items()))
               for block, values in params.items()]
    report += [f"transistor tone {tag}: " + " ".join(f"{key}={value:.6g}" for key, value in sorted(values.items()))
               for tag, values in transistor.items()]
    (Path(folder) / "fit.txt").write_text("\n".join(report) + "\n")
    figures = {
        "thd_dbc": full["thd_dbc"],
        "model_thd_dbc": model["thd_dbc"],
        "model_hd2_dbc": model["hd2_dbc"],
        "model_hd3_dbc": model["hd3_dbc"],
        "transistor_hd2_dbc": full["hd2_dbc"],
        "transistor_hd3_dbc": full["hd3_dbc"],
        "model_out_pp_v": model["fund_pp_v"],
        "delta_db": abs(model["thd_dbc"] - full["thd_dbc"]),
        "thd_delta_db": abs(model["thd_dbc"] - full["thd_dbc"]),
        "model_baseline_mv": model["baseline_v"] * 1e3,
        "transistor_baseline_mv": row["baseline_full_mv"],
        "baseline_delta_mv": abs(model["baseline_v"] * 1e3 - row["baseline_full_mv"]),
        "dcpath_fit_rms": dc_rms,
        "dcpath_ut_mv": dc["ut"] * 1e3,
        "dcpath_slope": dc["slope"],
        "tone_fit_worst": max(abs(miss) for misses in tone_misses.values() for miss in misses.values()),
    }
    for tag, misses in tone_misses.items():
        for name, miss in misses.items():
            figures[f"tone_miss_{tag}_{name.rsplit('_', 1)[0]}"] = miss
    return figures


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
