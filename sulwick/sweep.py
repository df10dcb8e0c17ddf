import argparse
import csv
import datetime
import math
import multiprocessing
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from sulwick import decode, model_thd, plots, records

ROOT = Path(__file__).resolve().parent.parent
DECODE_DECK = ROOT / "model" / "decode.sp"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
TBIT = 50e-6
PATTERN = "11110000"
# traffic and bursts start here, after settle
T_ON = 50e-6
# the solver's largest step, and the record's
TMAX = 0.5e-6

# amplitude sweep from rest
AMPLITUDES_MV = list(range(10, 151, 5))

# recovery against the burst's amplitude: 300 us bursts, then the range's low end
BURSTS_MV = [20, 50, 100, 150, 200, 300]
BURST_AMPLITUDE_S = 300e-6
RECOVERED_V = 5e-3
RECOVERY_WINDOW = 10e-3

# traffic and pattern level of each range (rng 1: 34 dB)
LEVEL_MV = {1: 20, 0: 70}

# margins against traffic duty: ones in the first `ones` of every `period` bits
DUTIES = [(1, 8), (1, 4), (3, 8), (1, 2), (5, 8), (3, 4), (7, 8)]
TRAFFIC_S = 100e-3

# recovery against burst length
BURST_V = 0.1
BURST_LENGTHS_MS = [0.1, 0.3, 1, 3, 5, 10, 20]
GAP_S = 2e-3
# out - vcm averaged over these windows after the burst's end, as bench/burst_long.inc measures it
RECOVERY_WINDOWS_MS = {"out_vcm_05_mv": (0.49, 0.5), "out_vcm_1_mv": (0.99, 1.0), "out_vcm_2_mv": (1.98, 1.99)}

# the rows of the transistor benches that match a model record: (record, range_db, key) -> bench, {figure: row}
MARGIN_ROWS = ("errors", "bits"), ("margin_one_mv", "mV"), ("margin_zero_mv", "mV")
TRANSISTOR_ROWS = {
    ("duty", 34, "1/2"): ("traffic", {"errors": "decode_34db_after_traffic",
                                      "margin_one_mv": "after_traffic_ones_margin",
                                      "margin_zero_mv": "after_traffic_zeros_margin"}),
    ("duty", 34, "3/4"): ("traffic75", {"errors": "decode_34db_after_traffic75",
                                        "margin_one_mv": "after_traffic75_ones_margin",
                                        "margin_zero_mv": "after_traffic75_zeros_margin"}),
    ("duty", 34, "1/4"): ("traffic25", {"errors": "decode_34db_after_traffic25",
                                        "margin_one_mv": "after_traffic25_ones_margin",
                                        "margin_zero_mv": "after_traffic25_zeros_margin"}),
    ("burst", 34, "5"): ("overload5", {"errors": "overload5_recovery",
                                       "margin_one_mv": "overload5_ones_margin",
                                       "margin_zero_mv": "overload5_zeros_margin"}),
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIT_FIGURES = ["thd_dbc", "model_thd_dbc", "thd_delta_db", "model_baseline_mv", "transistor_baseline_mv",
               "baseline_delta_mv"]
MARGIN_MV = 13.7
# margin axis of the duty plot (mV)
DUTY_YLIM = (-80, 140)
KEYS = ["record", "corner", "range_db", "amp_mv", "ones", "period", "duty_pct", "burst_mv", "burst_ms",
        "errors", "margin_one_mv", "margin_zero_mv", "zero_level_mv", "recovery_us",
        "out_vcm_05_mv", "out_vcm_1_mv", "out_vcm_2_mv"]


# STIMULUS

def traffic_bits(ones, period, ttraffic):
    """The traffic's bit in each 50 us slot from t = 0 to ttraffic: the data source is on in the first
    `ones` slots of every `period`, its gate from 50 us (bench/traffic_long.inc)."""
    if not 0 < ones < period:
        raise records.RecordError(f"traffic of {ones} ones in {period} bits has no ones or no zeros")
    slots = round(ttraffic / TBIT)
    if abs(slots * TBIT - ttraffic) > 1e-12 or slots < 2:
        raise records.RecordError(f"traffic of {ttraffic:g} s is not a whole number of bits after the first")
    return [int(k * TBIT >= T_ON and k % period < ones) for k in range(slots)]


def envelope(t, vgpk, traffic=None, burst=None, tpat=T_ON):
    """The envelope that model/decode.sp should send at times t away from edges (V peak)."""
    t = np.asarray(t, float)
    env = np.zeros_like(t)
    if traffic:
        ones, period, vtraffic, ttraffic = traffic
        bits = np.array(traffic_bits(ones, period, ttraffic))
        slot = np.floor(t / TBIT).astype(int)
        inside = (slot >= 0) & (slot < len(bits))
        env[inside] += vtraffic * bits[slot[inside]]
    if burst:
        vburst, tb = burst
        env += vburst * ((t >= T_ON) & (t < T_ON + tb))
    env += vgpk * ((t >= tpat) & (t < tpat + 4 * TBIT))
    return env


# ONE MODEL RUN

def decode_deck(vdd, rng, vgpk, traffic, burst, tpat, tstart, tstop):
    ones, period, vtraffic, ttraffic = traffic or (1, 2, 0.0, 2 * T_ON)
    vburst, tb = burst or (0.0, 2 * T_ON)
    return model_thd.with_params(DECODE_DECK, f".param vdd={vdd:g} rng={rng:g} vgpk={vgpk:.6g} vtraffic={vtraffic:.6g} "
                                              f"ttraffic={ttraffic:.9g} period={period:d} ones={ones:d} "
                                              f"vburst={vburst:.6g} tb={tb:.9g} tpat={tpat:.9g} tstart={tstart:.9g} "
                                              f"tstop={tstop:.9g} tstep={TMAX:.6g} tmax={TMAX:.6g}")


def window_mean(t, v, a, b):
    """Time average of v over [a, b], from a uniform grid: the solver's steps are not uniform."""
    grid = np.linspace(a, b, 201)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise records.RecordError(f"record spans {t[0]:.6g} to {t[-1]:.6g} s, the window {a:.6g} to {b:.6g} s")
    return float(np.mean(np.interp(grid, t, v)))


def decode_run(folder, vdd, rng, vgpk, traffic=None, burst=None, tgap=GAP_S):
    """Errors and margins of the model decoding the pattern, and the record.

    traffic: (ones, period, V peak, end) from 50 us; burst: (V peak, length) from 50 us; the pattern
    follows the traffic's end by one bit, or the burst's by tgap, or starts at 50 us from rest.
    dout is judged from 20 us after the traffic or the burst, as the transistor benches judge it."""
    if traffic and burst:
        raise records.RecordError("a record has traffic or a burst, not both")
    if traffic:
        tend = traffic[3]
        tpat, twatch, tstart = tend + TBIT, tend + 20e-6, tend - 16 * TBIT
    elif burst:
        tend = T_ON + burst[1]
        tpat, twatch, tstart = tend + tgap, tend + 20e-6, max(0.0, tend - 2 * TBIT)
    else:
        tend = 0.0
        tpat, twatch, tstart = T_ON, 21e-6, 0.0
    bits = decode.pattern_bits(PATTERN)
    tstop = tpat + (len(bits) + 0.5) * TBIT
    model_thd.ngspice(decode_deck(vdd, rng, vgpk, traffic, burst, tpat, tstart, tstop), folder, "decode")
    rec = records.read(Path(folder) / "decode.txt", ["v(dout)", "v(out)", "v(vth)", "v(env)", "v(vcm)"])
    t = np.asarray(rec["scale"])
    # the deck sent what was meant: the envelope at every bit's centre in the record
    centres = (np.floor(t[0] / TBIT) + 0.5 + np.arange(int((t[-1] - t[0]) / TBIT))) * TBIT
    centres = centres[(centres > t[0]) & (centres < t[-1])]
    sent = np.interp(centres, t, rec["v(env)"])
    meant = envelope(centres, vgpk, traffic, burst, tpat)
    if np.max(np.abs(sent - meant)) > 1e-6:
        k = int(np.argmax(np.abs(sent - meant)))
        raise records.RecordError(f"{folder}: the deck sent {sent[k]:.6g} V at {centres[k]:.9g} s where "
                                  f"{meant[k]:.6g} V was meant")
    errors, latency, _ = decode.count_errors(t, rec["v(dout)"], vdd, tpat, TBIT, bits, twatch)
    window = (t >= tpat) & (t <= tpat + len(bits) * TBIT)
    vth = float(np.mean(np.asarray(rec["v(vth)"])[window]))
    _, one, zero = decode.eye(t, rec["v(out)"], vth, tpat, TBIT, bits, latency, True)
    found = {"errors": errors, "margin_one_mv": one * 1e3, "margin_zero_mv": zero * 1e3}
    v = np.asarray(rec["v(out)"]) - np.asarray(rec["v(vcm)"])
    if traffic:
        # the zeros' level: out - vcm over the central half of the traffic's last bit, a zero at every duty
        if traffic_bits(*traffic[:2], tend)[-1] != 0:
            raise records.RecordError(f"traffic of {traffic[0]} ones in {traffic[1]} ends on a one")
        found["zero_level_mv"] = window_mean(t, v, tend - 0.75 * TBIT, tend - 0.25 * TBIT) * 1e3
    if burst:
        for key, (a, b) in RECOVERY_WINDOWS_MS.items():
            if tend + b * 1e-3 < tpat:
                found[key] = window_mean(t, v, tend + a * 1e-3, tend + b * 1e-3) * 1e3
    return found, (t, v)


def recovery_time(t, v, t_end, t_limit):
    """Time after t_end from which |v| stays under RECOVERED_V up to t_limit; None if it never does."""
    t, v = np.asarray(t), np.asarray(v)
    keep = t < t_limit
    t, v = t[keep], v[keep]
    after = t >= t_end
    outside = np.nonzero(after & (np.abs(v) >= RECOVERED_V))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        return None
    return float(t[last + 1] - t_end)


# JOBS: one ngspice run a job, each in its own folder

def corner_jobs(corner, cards, work):
    jobs = []
    for rng in (1, 0):
        range_db = 34 if rng else 14
        level = LEVEL_MV[rng]
        base = {"corner": corner, "range_db": range_db}
        for ones, period in DUTIES:
            jobs.append({**base, "record": "duty", "amp_mv": level, "ones": ones, "period": period,
                         "duty_pct": 100 * ones / period})
        for length in BURST_LENGTHS_MS:
            jobs.append({**base, "record": "burst", "amp_mv": level, "burst_mv": BURST_V * 1e3, "burst_ms": length})
        for amp in AMPLITUDES_MV:
            jobs.append({**base, "record": "amplitude", "amp_mv": amp})
        for amp in BURSTS_MV:
            jobs.append({**base, "record": "overload", "amp_mv": amp})
    for k, job in enumerate(jobs):
        job["folder"] = str(work / f"{k:03d}_{job['record']}_{job['range_db']}")
        job["cards"] = str(cards)
    return jobs


def run_job(job):
    folder = Path(job.pop("folder"))
    cards = Path(job.pop("cards"))
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("sulwick_fit.spice", "sulwick.osdi"):
        shutil.copy(cards / name, folder / name)
    # one thread: ngspice's default spins a second core on this small circuit
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    vdd, rng = VDD[job["corner"]], 1 if job["range_db"] == 34 else 0
    if job["record"] == "duty":
        traffic = (job["ones"], job["period"], job["amp_mv"] * 1e-3, TRAFFIC_S)
        found, _ = decode_run(folder, vdd, rng, job["amp_mv"] * 1e-3, traffic=traffic)
    elif job["record"] == "burst":
        found, _ = decode_run(folder, vdd, rng, job["amp_mv"] * 1e-3, burst=(BURST_V, job["burst_ms"] * 1e-3))
    elif job["record"] == "amplitude":
        found, _ = decode_run(folder, vdd, rng, job["amp_mv"] * 1e-3)
    else:
        low_end = LEVEL_MV[rng] * 1e-3
        burst = (job["amp_mv"] * 1e-3, BURST_AMPLITUDE_S)
        _, (t, v) = decode_run(folder, vdd, rng, low_end, burst=burst, tgap=RECOVERY_WINDOW)
        tend = T_ON + BURST_AMPLITUDE_S
        rec = recovery_time(t, v, tend, tend + RECOVERY_WINDOW)
        found, _ = decode_run(folder, vdd, rng, low_end, burst=burst)
        found = {key: found[key] for key in ("errors", "margin_one_mv", "margin_zero_mv")}
        found["recovery_us"] = "" if rec is None else rec * 1e6
    return {**job, **found}


# FITS

def read_fit(fits, corner):
    """(cards folder, fit figures, pga card) of one corner, or (None, reason, None) when its fit failed."""
    found = sorted(Path(fits).glob(f"*/spec/model_thd/{corner}"))
    if len(found) > 1:
        raise records.RecordError(f"{fits}: {len(found)} model_thd run folders for {corner}, need one")
    if not found:
        return None, f"no model_thd run folder under {fits}", None
    folder = found[0]
    log = folder / "command.log"
    if not log.is_file():
        return None, f"{log}: missing", None
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                printed[name.strip()] = float(value)
            except ValueError:
                pass
        if line.startswith("post script failed"):
            return None, f"{log}: {line}", None
    missing = [name for name in FIT_FIGURES if name not in printed]
    if missing:
        return None, f"{log}: no {', '.join(missing)} (the fit did not finish)", None
    for name in ("sulwick_fit.spice", "sulwick.osdi"):
        if not (folder / name).is_file():
            return None, f"{folder / name}: missing", None
    card = {}
    for line in (folder / "sulwick_fit.spice").read_text().splitlines():
        words = line.split()
        if words[:3] == [".model", "pga_fit", "sulwick_pga"]:
            card = dict(word.split("=", 1) for word in words[3:])
    if not card:
        raise records.RecordError(f"{folder / 'sulwick_fit.spice'}: no .model pga_fit card")
    return folder, {name: printed[name] for name in FIT_FIGURES}, card


# TRANSISTOR ROWS

def read_values(folder):
    """{(row, where): (value, unit, netlist)} of a signoff run folder's spec/values.csv; refuses what it can't read."""
    folder = Path(folder)
    if not folder.is_dir():
        raise records.RecordError(f"{folder}: transistor run folder is missing")
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise records.RecordError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [name.strip() for name in lines[0]] != VALUES_HEADER:
        raise records.RecordError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise records.RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not where:
            raise records.RecordError(f"{path}:{number}: no row name or no place")
        try:
            number_value = float(value)
        except ValueError:
            raise records.RecordError(f"{path}:{number}: value '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise records.RecordError(f"{path}:{number}: value '{value}' is not finite")
        if (row, where) in found:
            raise records.RecordError(f"{path}:{number}: {row} at {where} a second time")
        found[(row, where)] = (number_value, unit, netlist)
    return found


def read_transistors(folders):
    """{(row, where): {value, unit, netlist, folder}} over run folders; a row in two folders is refused."""
    found = {}
    for folder in folders:
        for key, (value, unit, netlist) in read_values(folder).items():
            if key in found:
                raise records.RecordError(f"{key[0]} at {key[1]} in both {found[key]['folder']} and {folder}")
            found[key] = {"value": value, "unit": unit, "netlist": netlist, "folder": str(folder)}
    return found


def record_key(row):
    if row["record"] == "duty":
        return ("duty", row["range_db"], f"{row['ones']}/{row['period']}")
    if row["record"] == "burst":
        return ("burst", row["range_db"], f"{row['burst_ms']:g}")
    return None


def differences(rows, transistors, corners=CORNERS):
    """Each model figure that a transistor bench has a row for, beside that row at the same corner."""
    table = []
    for row in rows:
        key = record_key(row)
        if key not in TRANSISTOR_ROWS or row["corner"] not in corners:
            continue
        bench, names = TRANSISTOR_ROWS[key]
        for figure, unit in MARGIN_ROWS:
            name = names[figure]
            entry = {"corner": row["corner"], "record": row["record"], "case": key[2], "figure": figure,
                     "row": name, "model": row[figure], "unit": unit}
            found = transistors.get((name, row["corner"]))
            if found is None:
                entry.update(transistor=None, difference=None, provenance="", source="no transistor row")
            else:
                if found["unit"] != unit:
                    raise records.RecordError(f"{found['folder']}: {name} at {row['corner']} in "
                                              f"'{found['unit']}', not {unit}")
                said = plots.provenance(Path(found["folder"]) / "spec" / bench / row["corner"])
                entry.update(transistor=found["value"], difference=row[figure] - found["value"],
                             provenance=said, source=f"{found['folder']} ({said}; bench {bench})")
            table.append(entry)
    return table


# RUN

def run(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulwick.sweep")
    parser.add_argument("fits", type=Path, help="folder holding one model_thd run folder a corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--transistors", type=Path, action="append", required=True,
                        help="signoff run folder with spec/values.csv; may be given more than once")
    parser.add_argument("--plots", type=Path, help="folder for the four plots")
    parser.add_argument("--doc", type=Path, help="the records document to write")
    args = parser.parse_args(argv)
    transistors = read_transistors(args.transistors)
    args.out.mkdir(parents=True, exist_ok=True)
    fits, failed, jobs = {}, {}, []
    for corner in CORNERS:
        folder, figures, card = read_fit(args.fits, corner)
        if folder is None:
            failed[corner] = figures
            print(f"fit at {corner} failed: {figures}", file=sys.stderr)
            continue
        fits[corner] = {"folder": folder, "figures": figures, "card": card}
        work = args.out / corner
        shutil.rmtree(work, ignore_errors=True)
        jobs += corner_jobs(corner, folder, work)
    # the long records first, so that the pool ends together
    order = {"duty": 0, "burst": 1, "overload": 2, "amplitude": 3}
    jobs.sort(key=lambda job: order[job["record"]])
    with multiprocessing.Pool(args.jobs) as pool:
        rows = pool.map(run_job, jobs, chunksize=1)
    with open(args.out / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=KEYS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    table = differences(rows, transistors, list(fits))
    with open(args.out / "transistors.csv", "w", newline="") as handle:
        names = ["corner", "record", "case", "figure", "row", "model", "transistor", "difference", "unit", "provenance",
                 "source"]
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows({**entry, "transistor": "" if entry["transistor"] is None else entry["transistor"],
                          "difference": "" if entry["difference"] is None else entry["difference"]} for entry in table)
    for entry in table:
        if entry["transistor"] is None:
            print(f"{entry['corner']} {entry['record']} {entry['case']} {entry['figure']}: model {entry['model']:.4g}, "
                  f"no transistor row")
        else:
            print(f"{entry['corner']} {entry['record']} {entry['case']} {entry['figure']}: model {entry['model']:.4g}, "
                  f"transistors {entry['transistor']:.4g} ({entry['row']}), difference {entry['difference']:+.4g} "
                  f"{entry['unit']}")
    if args.plots:
        plot(rows, table, args.plots)
    if args.doc:
        write_doc(args.doc, rows, table, fits, failed, args, argv)
    if failed:
        raise records.RecordError("no fit at " + ", ".join(f"{corner} ({why})" for corner, why in failed.items()))
    return {"records": len(rows), "corners": len(fits),
            "records_with_errors": sum(1 for row in rows if row["errors"] > 0),
            "transistor_rows_compared": sum(1 for entry in table if entry["transistor"] is not None)}


# PLOTS

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def save(figure, path):
    """The figure as a PNG of at most 256 colours, which keeps it small."""
    from PIL import Image
    figure.savefig(path)
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=256)
    small.save(path, optimize=True)


def pick(rows, record, range_db, corner):
    return [row for row in rows if row["record"] == record and row["range_db"] == range_db and row["corner"] == corner]


def plot(rows, table, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.5), dpi=100, sharey=True)
    for axis, range_db in zip(axes, (34, 14)):
        for corner in corners:
            part = pick(rows, "amplitude", range_db, corner)
            axis.plot([row["amp_mv"] for row in part],
                      [min(row["margin_one_mv"], row["margin_zero_mv"]) for row in part],
                      marker=".", label=corner, color=COLOURS[corner])
        axis.axhline(MARGIN_MV, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{range_db} dB range")
        axis.set_xlabel("carrier at the gate (mV peak)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("smaller margin from vth (mV)")
    axes[0].set_ylim(-50, 100)
    axes[1].legend(fontsize=8)
    figure.suptitle("Decode margin against amplitude from rest; model fitted at each corner; make sweeps", fontsize=10)
    figure.tight_layout()
    save(figure, folder / "amplitude_sweep.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for range_db in (34, 14):
        for corner in corners:
            part = [row for row in pick(rows, "overload", range_db, corner) if row["recovery_us"] != ""]
            axis.plot([row["amp_mv"] for row in part], [row["recovery_us"] / 1e3 for row in part], marker=".",
                      linestyle="-" if range_db == 34 else ":", color=COLOURS[corner], label=f"{range_db} dB {corner}")
    axis.set_xlabel("burst at the gate, 300 us (mV peak)")
    axis.set_ylabel(f"out within {RECOVERED_V * 1e3:g} mV of vcm (ms)")
    axis.set_title("Recovery after overload; model fitted at each corner; make sweeps", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    save(figure, folder / "overload_recovery.png")
    plt.close(figure)

    found = sorted({entry["provenance"] for entry in table if entry["transistor"] is not None})
    kinds = f", {' and '.join(found)}" if found else ""

    def margins(axis, part, x_key, corner):
        # ones solid, zeros dashed, the error count beside each record that has errors
        x = [row[x_key] for row in part]
        axis.plot(x, [row["margin_one_mv"] for row in part], marker=".", color=COLOURS[corner], label=f"{corner} ones")
        axis.plot(x, [row["margin_zero_mv"] for row in part], marker=".", linestyle="--", color=COLOURS[corner],
                  label=f"{corner} zeros")
        for row in part:
            if row["errors"]:
                axis.annotate(f"{row['errors']}", (row[x_key], min(row["margin_one_mv"], row["margin_zero_mv"])),
                              fontsize=6, color=COLOURS[corner], textcoords="offset points", xytext=(2, -8))

    def transistor_points(axis, record, figure_name, x_of):
        for entry in table:
            if entry["record"] == record and entry["figure"] == figure_name and entry["transistor"] is not None:
                axis.plot(x_of(entry["case"]), entry["transistor"], marker="o" if figure_name == "margin_one_mv" else "s",
                          markersize=6, markerfacecolor="none", color=COLOURS[entry["corner"]], linestyle="none")

    def duty_of(case):
        ones, period = case.split("/")
        return 100 * int(ones) / int(period)

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90, sharey=True)
    for axis, range_db in zip(axes, (34, 14)):
        for corner in corners:
            margins(axis, pick(rows, "duty", range_db, corner), "duty_pct", corner)
        if range_db == 34:
            transistor_points(axis, "duty", "margin_one_mv", duty_of)
            transistor_points(axis, "duty", "margin_zero_mv", duty_of)
        # a latched corner would squash the others: its levels are written out instead
        low, high = DUTY_YLIM
        notes = []
        for corner in corners:
            part = pick(rows, "duty", range_db, corner)
            for key, name in (("margin_one_mv", "ones"), ("margin_zero_mv", "zeros")):
                off = [row[key] for row in part if not low <= row[key] <= high]
                if off:
                    notes.append(f"{corner} {name}: {min(off):.0f} to {max(off):.0f} mV" if len(off) > 1
                                 else f"{corner} {name}: {off[0]:.0f} mV")
        axis.set_ylim(low, high)
        if notes:
            axis.text(0.02, 0.02, "off scale: " + "; ".join(notes), transform=axis.transAxes, fontsize=6,
                      verticalalignment="bottom")
        axis.axhline(MARGIN_MV, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_title(f"{range_db} dB range, {LEVEL_MV[1 if range_db == 34 else 0]} mV", fontsize=9)
        axis.set_xlabel("ones in the 100 ms of traffic (%)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("margin from vth (mV)")
    axes[1].legend(fontsize=6, ncol=2)
    figure.suptitle("Pattern after 100 ms of traffic against its duty; make sweeps. Lines: model fitted at each "
                    f"corner;\ncircles, squares: transistor rows{kinds} (ones, zeros); numbers: errors", fontsize=8)
    figure.tight_layout()
    save(figure, folder / "duty_margins.png")
    plt.close(figure)

    figure, axes = plt.subplots(2, 2, figsize=(9, 6), dpi=90, sharex=True)
    for column, range_db in enumerate((34, 14)):
        axis = axes[0][column]
        for corner in corners:
            margins(axis, pick(rows, "burst", range_db, corner), "burst_ms", corner)
        if range_db == 34:
            transistor_points(axis, "burst", "margin_one_mv", float)
            transistor_points(axis, "burst", "margin_zero_mv", float)
        axis.axhline(MARGIN_MV, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_title(f"{range_db} dB range: pattern at {LEVEL_MV[1 if range_db == 34 else 0]} mV, "
                       f"2 ms after", fontsize=9)
        axis.set_ylabel("margin from vth (mV)")
        axis.grid(True, linewidth=0.3)
        axis = axes[1][column]
        for corner in corners:
            part = pick(rows, "burst", range_db, corner)
            length = [row["burst_ms"] for row in part]
            for key, style, label in (("out_vcm_05_mv", ":", "0.5 ms"), ("out_vcm_1_mv", "--", "1 ms"),
                                      ("out_vcm_2_mv", "-", "2 ms")):
                axis.plot(length, [row[key] for row in part], marker=".", linestyle=style, color=COLOURS[corner],
                          label=f"{corner} {label}")
        axis.axhline(0, color="black", linewidth=0.5)
        axis.set_xscale("log")
        axis.set_xlabel(f"burst of {BURST_V * 1e3:g} mV at the gate (ms)")
        axis.set_ylabel("out - vcm after the burst (mV)")
        axis.grid(True, linewidth=0.3)
    axes[0][1].legend(fontsize=6, ncol=2)
    axes[1][1].legend(fontsize=5, ncol=2)
    figure.suptitle("After a burst against its length; make sweeps. Lines: model fitted at each corner;\n"
                    f"circles, squares: transistor rows{kinds} (ones, zeros); numbers: errors", fontsize=8)
    figure.tight_layout()
    save(figure, folder / "burst_recovery.png")
    plt.close(figure)


# THE RECORDS DOCUMENT

def git_state():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if line[3:].split("/")[0] in ("model", "sulwick", "bench", "netlist", "xschem", "layout", "signoff")]
    return commit, changed


def fmt(value, digits=1):
    if value == "" or value is None:
        return "-"
    return f"{value:.{digits}f}"


def cell(row):
    text = f"{fmt(row['margin_one_mv'])} / {fmt(row['margin_zero_mv'])}"
    return text + (f" ({row['errors']} errors)" if row["errors"] else "")


def amplitude_summary(rows, range_db, corners):
    with_errors, margin_from = [], []
    for corner in corners:
        part = sorted(pick(rows, "amplitude", range_db, corner), key=lambda row: row["amp_mv"])
        bad = [row["amp_mv"] for row in part if row["errors"]]
        with_errors.append(f"{corner}: " + (", ".join(f"{amp}" for amp in bad) + " mV" if bad else "none"))
        low = [row for row in part if min(row["margin_one_mv"], row["margin_zero_mv"]) < MARGIN_MV]
        above = [row["amp_mv"] for row in part if not low or row["amp_mv"] > max(r["amp_mv"] for r in low)]
        margin_from.append(f"{corner}: " + (f"{above[0]} mV" if above else "never"))
    return "; ".join(with_errors), "; ".join(margin_from)


def para(text):
    return textwrap.wrap(text, width=105, break_on_hyphens=False) + [""]


def errors_summary(rows, record, label):
    bad = [row for row in rows if row["record"] == record and row["errors"]]
    low = [row for row in rows if row["record"] == record and not row["errors"]
           and min(row["margin_one_mv"], row["margin_zero_mv"]) < MARGIN_MV]
    text = (f"Records with errors: {', '.join(label(row) for row in bad)}. " if bad else "No record has errors. ")
    text += (f"Records without errors but with a margin under {MARGIN_MV} mV: {', '.join(label(row) for row in low)}."
             if low else f"Every record without errors keeps both margins at {MARGIN_MV} mV or more.")
    return text


def write_doc(path, rows, table, fits, failed, args, argv):
    corners = [corner for corner in CORNERS if corner in fits]
    commit, changed = git_state()
    today = datetime.date.today().isoformat()
    command = "python3 -m sulwick.sweep " + " ".join(argv if argv is not None else sys.argv[1:])
    state = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    lines = ["# Long records on the model", ""]
    lines += para(f"Written by `{command}` (the last step of `make sweeps`) on {today}, on {state}. The file is "
                  "generated: rerun `make sweeps` rather than edit it.")
    lines += para("Records too long for transistors, run on the Verilog-A model (`model/sulwick.va`) with the DC path's "
                  "hold. `make sweeps` first runs the model_thd bench at each locked corner, which fits the model from "
                  "block runs at that corner on the netlists named in the table of fits "
                  f"(fits under `{args.fits}`). The sweep then runs the fitted model (`sulwick/sweep.py`, deck "
                  "`model/decode.sp`) with the detector at baseband: its input is the carrier's peak amplitude at the "
                  f"gate. Every figure below is **model**, from this run (`{args.out / 'sweep.csv'}`), except those in "
                  "the transistor column of the comparison, which name their runs.")
    lines += para(f"Each record judges dout on the pattern {PATTERN} at 20 kb/s with the decoder of the transistor "
                  "benches (`sulwick/decode.py`), from 20 us after the traffic or the burst ends. Margins are of the "
                  f"ones below vth / the zeros above vth, in mV; every margin should reach {MARGIN_MV} mV "
                  "(doc/mismatch.md). vth is 20 mV below vcm. In each record the deck's envelope is checked against "
                  "the stimulus meant at every bit's centre.")

    lines += ["## Fits", "",
              "| corner | fitted on | model THD against transistors | model baseline under the tone (transistors) | "
              "isa / isb | ut | ileak | ileak / (nf cunit) | kclamp | fit run |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner in failed:
            lines.append(f"| {corner} | fit failed: {failed[corner]} | | | | | | | | |")
            continue
        fig, card = fits[corner]["figures"], fits[corner]["card"]
        isa, isb, ut, ileak = (float(card.get(name, "nan")) for name in ("isa", "isb", "ut", "ileak"))
        # defaults of model/sulwick.va where the card leaves them out
        cfb = float(card.get("nf", 2)) * float(card.get("cunit", 64e-15))
        finished = datetime.datetime.fromtimestamp((fits[corner]["folder"] / "command.log").stat().st_mtime,
                                                   datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        lines.append(f"| {corner} | {plots.provenance(fits[corner]['folder'])}, others schematic | "
                     f"{fig['thd_delta_db']:.2f} dB | {fig['model_baseline_mv']:+.1f} mV "
                     f"({fig['transistor_baseline_mv']:+.1f}; {fig['baseline_delta_mv']:.1f} apart) | {isa * 1e12:.2f} / {isb * 1e12:.2f} pA | "
                     f"{ut * 1e3:.1f} mV | {ileak * 1e15:.1f} fA | {ileak / cfb * 1e3 * 1e-3:.2f} mV/ms | "
                     f"{card.get('kclamp', 'default (40)')} | `{fits[corner]['folder']}`, {finished} |")
    lines.append("")
    lines += para("isa, isb, the slope factor and ileak, a constant current into the summing node sn, are fitted to "
                  "the DC path's recoveries in the 14 dB range, where the hold is off; ut is kT/q at the corner; "
                  "kclamp is set from the clamp's and the sn-pm channel's sizes (sulwick/fit.py), not fitted. In the "
                  "model's equations, while the hold clamps pm to vcm in the 34 dB range the sn-pm channel carries "
                  "almost nothing (sn and pm both at vcm), so ileak charges group F alone and out falls at "
                  "ileak / (nf cunit) for as long as dout stays high. The "
                  f"fits' own figures are in the command.log of each fit's run folder under `{args.fits}`.")
    if failed:
        lines += para("The corners whose fit failed have no records below: " + ", ".join(failed) + ".")

    def duty_label(row):
        return f"{row['ones']} of {row['period']} at {row['corner']} ({row['range_db']} dB)"

    lines += ["## Margins against traffic duty", ""]
    lines += para(f"{TRAFFIC_S * 1e3:g} ms of traffic at 20 kb/s from 50 us, ones in the first `ones` of every "
                  "`period` bits counted from t = 0 (the phase of bench/traffic_long.inc), one bit of silence, then "
                  f"the pattern; the traffic and the pattern at {LEVEL_MV[1]} mV in the 34 dB range and at "
                  f"{LEVEL_MV[0]} mV in the 14 dB range. Plot: doc/plots/duty_margins.png.")
    for range_db in (34, 14):
        lines += [f"{range_db} dB range, margins of ones / zeros in mV (errors when any):", "",
                  "| ones in traffic | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for ones, period in DUTIES:
            cells = [cell(next(row for row in pick(rows, "duty", range_db, corner)
                               if (row["ones"], row["period"]) == (ones, period))) for corner in corners]
            lines.append(f"| {ones} of {period} ({100 * ones / period:g} %) | " + " | ".join(cells) + " |")
        lines += [""] + para(f"The zeros' level at the traffic's end, {range_db} dB range: out - vcm over the central "
                             "half of the traffic's last bit, a zero at every duty, in mV:")
        lines += ["| ones in traffic | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for ones, period in DUTIES:
            cells = [fmt(next(row for row in pick(rows, "duty", range_db, corner)
                              if (row["ones"], row["period"]) == (ones, period))["zero_level_mv"]) for corner in corners]
            lines.append(f"| {ones} of {period} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += para(errors_summary(rows, "duty", duty_label))

    def burst_label(row):
        return f"{row['burst_ms']:g} ms at {row['corner']} ({row['range_db']} dB)"

    lines += ["## Recovery against burst length", ""]
    lines += para(f"A {BURST_V * 1e3:g} mV burst from 50 us, then the pattern {GAP_S * 1e3:g} ms after the burst ends, "
                  f"at {LEVEL_MV[1]} mV in the 34 dB range and at {LEVEL_MV[0]} mV in the 14 dB range. out - vcm is "
                  "averaged over 10 us ending 0.5 and 1 ms after the burst, and from 1.98 to 1.99 ms, as "
                  "bench/burst_long.inc measures it. Plot: doc/plots/burst_recovery.png.")
    for range_db in (34, 14):
        lines += [f"{range_db} dB range, margins of ones / zeros in mV (errors when any):", "",
                  "| burst | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for length in BURST_LENGTHS_MS:
            cells = [cell(next(row for row in pick(rows, "burst", range_db, corner) if row["burst_ms"] == length))
                     for corner in corners]
            lines.append(f"| {length:g} ms | " + " | ".join(cells) + " |")
        lines += ["", f"{range_db} dB range, out - vcm 0.5 / 1 / 2 ms after the burst, in mV:", "",
                  "| burst | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for length in BURST_LENGTHS_MS:
            cells = [" / ".join(fmt(row[key]) for key in RECOVERY_WINDOWS_MS)
                     for row in (next(row for row in pick(rows, "burst", range_db, corner) if row["burst_ms"] == length)
                                 for corner in corners)]
            lines.append(f"| {length:g} ms | " + " | ".join(cells) + " |")
        lines.append("")
    lines += para(errors_summary(rows, "burst", burst_label))

    lines += ["## Model against transistors", ""]
    lines += para("Each model figure beside the transistor row of the same bench at the same corner, read from "
                  "spec/values.csv of the signoff run folders " + ", ".join(f"`{folder}`" for folder in args.transistors)
                  + ". The difference is model - transistors. The provenance of each transistor row is read from "
                  "its run's cell netlist. The transistor benches drive the PGA with the detector's Thevenin "
                  "equivalent, its conversion measured in the whole chain; the model runs its fitted detector.")
    lines += ["| corner | record | figure | model | transistors | difference | transistor row, run |",
              "|---|---|---|---|---|---|---|"]
    for entry in table:
        case = (f"{entry['case'].replace('/', ' of ')} traffic" if entry["record"] == "duty"
                else f"{entry['case']} ms burst")
        digits = 0 if entry["unit"] == "bits" else 1
        if entry["transistor"] is None:
            lines.append(f"| {entry['corner']} | {case} | {entry['figure']} | {entry['model']:.{digits}f} "
                         f"{entry['unit']} | no transistor row | | {entry['row']} |")
        else:
            lines.append(f"| {entry['corner']} | {case} | {entry['figure']} | {entry['model']:.{digits}f} "
                         f"{entry['unit']} | {entry['transistor']:.{digits}f} {entry['unit']} | "
                         f"{entry['difference']:+.{digits}f} {entry['unit']} | {entry['row']}, {entry['source']} |")
    lines.append("")
    compared = [entry for entry in table if entry["transistor"] is not None and entry["unit"] == "mV"]
    if compared:
        worst = max(compared, key=lambda entry: abs(entry["difference"]))
        close = [entry for entry in compared if abs(entry["difference"]) <= 5]
        errors = [entry for entry in table if entry["transistor"] is not None and entry["unit"] == "bits"]
        differ = [entry for entry in errors if entry["difference"] != 0]
        lines += para(f"{len(compared)} margins compared, {len(close)} of them within 5 mV; the largest difference is "
                      f"{worst['difference']:+.1f} mV ({worst['row']} at {worst['corner']}). The error counts differ "
                      f"in {len(differ)} of {len(errors)} records"
                      + (": " + ", ".join(f"{entry['row']} at {entry['corner']}" for entry in differ) if differ else "")
                      + ".")
    else:
        lines += para("No transistor row matched a model figure.")

    lines += ["## Amplitude sweep", ""]
    lines += para(f"{AMPLITUDES_MV[0]} to {AMPLITUDES_MV[-1]} mV peak at the gate in 5 mV steps, from rest, both "
                  "ranges. Plot: doc/plots/amplitude_sweep.png.")
    lines += [f"| range | amplitudes with errors | every margin at least {MARGIN_MV} mV from |", "|---|---|---|"]
    for range_db in (34, 14):
        with_errors, margin_from = amplitude_summary(rows, range_db, corners)
        lines.append(f"| {range_db} dB | {with_errors} | {margin_from} |")
    lines.append("")

    lines += ["## Recovery against burst amplitude", ""]
    lines += para(f"A burst of {BURSTS_MV[0]} to {BURSTS_MV[-1]} mV for {BURST_AMPLITUDE_S * 1e6:g} us from 50 us, "
                  f"then the time until out stays within {RECOVERED_V * 1e3:g} mV of vcm (recorded over "
                  f"{RECOVERY_WINDOW * 1e3:g} ms), and the margins of ones / zeros in mV of the pattern at the range's "
                  "low end 2 ms after the burst. Plot: doc/plots/overload_recovery.png.")
    lines += ["| range, burst | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for range_db in (34, 14):
        for amp in BURSTS_MV:
            cells = []
            for corner in corners:
                row = next(row for row in pick(rows, "overload", range_db, corner) if row["amp_mv"] == amp)
                time = "never" if row["recovery_us"] == "" else f"{row['recovery_us'] / 1e3:.2f} ms"
                cells.append(f"{time}; {cell(row)}")
            lines.append(f"| {range_db} dB, {amp} mV | " + " | ".join(cells) + " |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
