import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from sulwick import fit, records, thd

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "sulwick.osdi"
TONE_DECK = ROOT / "model" / "pga_tone.sp"
PERIOD = 1 / fit.TONE_HZ
# the model's tone runs at the steady baseline: periods in all, the last four recorded
MODEL_PERIODS = 20
# settle offsets of the model's baseline search: out from +150 mV to -400 mV about vcm
BASELINE_GRID = (0.03, 0.0, -0.02, -0.04, -0.06, -0.08)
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


def above_floor(figures, what):
    """THD figures whose THD clears the record's numerical floor as the THD row's does."""
    margin = figures["thd_dbc"] - figures["floor_dbc"]
    if margin < thd.FLOOR_MARGIN_DB:
        raise records.RecordError(f"{what}: THD {figures['thd_dbc']:.2f} dBc lies {margin:.2f} dB above the "
                                  f"numerical floor, less than {thd.FLOOR_MARGIN_DB:g} dB")
    return figures


def tone(folder, vdd, amp, doff=0.0, periods=6.125, step=PERIOD / 1024):
    """The model's 14 dB tone run: (t, out, vcm)."""
    ngspice(tone_deck(vdd, 0, amp, doff, periods * PERIOD, step), folder, "tone")
    rec = records.read(Path(folder) / "tone.txt", ["v(out)", "v(vcm)"])
    return np.array(rec["scale"]), np.array(rec["v(out)"]), np.array(rec["v(vcm)"])


def write_cards(folder, params, vdd):
    (Path(folder) / "sulwick_fit.spice").write_text(fit.cards(params, vdd))


def fit_coupling(folder, params, vdd, transistor, amplitudes):
    """The model's middle-node and gate coupling from the transistors' tone runs at two amplitudes."""
    def simulate(cpv, cpf, kgate):
        params["pga"].update(cpv=cpv, cpf=cpf, kgate=kgate)
        write_cards(folder, params, vdd)
        return {tag: fit.tone_figures(*tone(folder, vdd, amp)) for tag, amp in amplitudes.items()}

    found, rms = fit.coupling(transistor, simulate)
    params["pga"].update(found)
    write_cards(folder, params, vdd)
    return found, rms


def steady_tone(folder, vdd, amp, step):
    """The model's tone record at the baseline where the period means stop moving."""
    # the model is cheap: drift taken late, past the slow start of its gate and middle node
    def drift(doff):
        t, v, c = tone(folder, vdd, amp, doff, periods=MODEL_PERIODS + 0.125, step=PERIOD / 1024)
        starts = [25e-6 + k * PERIOD for k in (MODEL_PERIODS - 9, MODEL_PERIODS - 1)]
        means = [np.mean(v[(t >= a) & (t < a + PERIOD)]) for a in starts]
        return (means[1] - means[0]) / 8

    # offsets of the settle pulse (out sits 5 doff away): the first change of sign, then Brent's method
    grid = list(BASELINE_GRID)
    drifts = [drift(grid[0])]
    for k in range(1, len(grid)):
        drifts.append(drift(grid[k]))
        if drifts[k - 1] * drifts[k] <= 0:
            break
    else:
        raise records.RecordError("model baseline not found: the drift keeps its sign from doff "
                                  f"{grid[0]:g} to {grid[-1]:g} ({drifts[0]:.3g} to {drifts[-1]:.3g} V a period)")
    d1 = optimize.brentq(drift, grid[k - 1], grid[k], xtol=1e-6, maxiter=40)
    t, v, c = tone(folder, vdd, amp, d1, periods=MODEL_PERIODS + 0.125, step=step)
    return t, v, c


def model_thd(folder, vdd, amp):
    """The model at the THD row's condition."""
    t, v, c = steady_tone(folder, vdd, amp, PERIOD / 4096)
    figures = above_floor(thd.figures(t, v, fit.TONE_HZ, 4, MODEL_PERIODS - 4), "model record")
    late = t >= t[-1] - 4 * PERIOD
    figures["baseline_mv"] = float(np.mean(v[late] - c[late]) * 1e3)
    return figures


def run(argv=None):
    folder = records.run_dir()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise records.RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise records.RecordError("SIGNOFF_VDD is not set")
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
    dc, dc_rms = fit.dcpath(recoveries, fit.NF * fit.CUNIT, 60e-6)
    params["pga"].update(dc)

    transistor, amplitudes = {}, {}
    for tag in ("lo", "hi"):
        rec = records.read(Path(folder) / f"hd_{tag}.txt", ["v(out)", "v(vcm)"])
        transistor[tag] = fit.tone_figures(rec["scale"], rec["v(out)"], rec["v(vcm)"])
        amplitudes[tag] = fig["pga_hd"][f"vin_{tag}_pk_v"]
    _, tone_rms = fit_coupling(folder, params, vdd, transistor, amplitudes)

    # the transistors' THD at the row's condition, and the model's
    par = Path(folder) / "thd.par"
    rec = records.read(Path(folder) / "thd_full.txt", ["v(out)"])
    full = above_floor(thd.figures(rec["scale"], rec["v(out)"],
                                   *records.need(records.read_params(par), par, "f0", "periods", "settle_periods")),
                       "thd_full.txt")
    vin = fit.read_figures(logs["thd"], ["vin_pk_v"])["vin_pk_v"]
    model = model_thd(folder, vdd, vin)

    report = [f"run {name}: {logs[name]}" for name in fit.RUN_FIGURES]
    report += [f"{block}: " + " ".join(f"{key}={value:.6g}" for key, value in sorted(values.items()))
               for block, values in params.items()]
    (Path(folder) / "fit.txt").write_text("\n".join(report) + "\n")
    return {
        "thd_dbc": full["thd_dbc"],
        "model_thd_dbc": model["thd_dbc"],
        "model_hd2_dbc": model["hd2_dbc"],
        "model_hd3_dbc": model["hd3_dbc"],
        "model_baseline_mv": model["baseline_mv"],
        "model_out_pp_v": model["fund_pp_v"],
        "delta_db": abs(model["thd_dbc"] - full["thd_dbc"]),
        "dcpath_fit_rms": dc_rms,
        "tone_fit_rms_db": tone_rms,
    }


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
