import argparse
import csv
import multiprocessing
import sys
from pathlib import Path

import numpy as np

from sulwick import decode, model_thd, records

ROOT = Path(__file__).resolve().parent.parent
DECODE_DECK = ROOT / "model" / "decode.sp"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
AMPLITUDES_MV = list(range(10, 151, 5))
BURSTS_MV = [20, 50, 100, 150, 200, 300]
SPAN_ENDS_MV = {1: [20, 100], 0: [70, 100]}
TRAFFIC_S = 1.0
TBIT = 50e-6
# out back within this of vcm counts as recovered
RECOVERED_V = 5e-3
RECOVERY_WINDOW = 10e-3


def decode_deck(vdd, rng, vgpk, ttraffic=0.0, burst=0.0, tgap=2e-3, tstart=0.0, tstop=0.5e-3, tstep=0.5e-6):
    return model_thd.with_params(DECODE_DECK, f".param vdd={vdd:g} rng={rng:g} vgpk={vgpk:.6g} "
                                              f"ttraffic={ttraffic:.9g} burst={burst:.6g} tgap={tgap:.6g} "
                                              f"tstart={tstart:.9g} tstop={tstop:.9g} tstep={tstep:.6g}")


def pattern_start(ttraffic, burst, tgap):
    tburst = 350e-6 + tgap if burst > 0 else 0.0
    return max(50e-6, ttraffic + 50e-6, tburst)


def decode_run(folder, vdd, rng, vgpk, ttraffic=0.0, burst=0.0, tgap=2e-3):
    """Errors and margins of the model decoding the pattern; and the record's (t, out - vcm)."""
    t0 = pattern_start(ttraffic, burst, tgap)
    tstart = 0.0 if burst > 0 else max(0.0, t0 - 100e-6)
    model_thd.ngspice(decode_deck(vdd, rng, vgpk, ttraffic, burst, tgap, tstart, t0 + 425e-6), folder, "decode")
    rec = records.read(Path(folder) / "decode.txt", ["v(dout)", "v(out)", "v(vth)", "v(vcm)"])
    t = np.asarray(rec["scale"])
    bits = decode.pattern_bits("11110000")
    # after a burst dout is judged from 20 us past its end, as in bench/overload.sp
    if burst > 0:
        twatch = 370e-6
    else:
        twatch = t0 - 29e-6 if t0 > 50e-6 else 21e-6
    errors, latency, _ = decode.count_errors(t, rec["v(dout)"], vdd, t0, TBIT, bits, twatch)
    window = (t >= t0) & (t <= t0 + len(bits) * TBIT)
    vth = float(np.mean(np.asarray(rec["v(vth)"])[window]))
    _, one, zero = decode.eye(t, rec["v(out)"], vth, t0, TBIT, bits, latency, True)
    return {"errors": errors, "margin_one_mv": one * 1e3, "margin_zero_mv": zero * 1e3}, \
        (t, np.asarray(rec["v(out)"]) - np.asarray(rec["v(vcm)"]))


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


def corner_records(fit_folder, work):
    """Every model record of one corner, with the cards that the model_thd bench fitted there."""
    for name in ("sulwick_fit.spice", "sulwick.osdi"):
        if not (fit_folder / name).is_file():
            raise records.RecordError(f"{fit_folder / name}: missing (run the model_thd bench at this corner first)")
        (work / name).write_bytes((fit_folder / name).read_bytes())
    corner = fit_folder.name
    vdd = VDD[corner]
    rows = []
    for rng in (1, 0):
        for amp in AMPLITUDES_MV:
            found, _ = decode_run(work, vdd, rng, amp * 1e-3)
            rows.append({"record": "amplitude", "corner": corner, "range_db": 34 if rng else 14, "amp_mv": amp, **found})
        for amp in SPAN_ENDS_MV[rng]:
            found, _ = decode_run(work, vdd, rng, amp * 1e-3, ttraffic=TRAFFIC_S)
            rows.append({"record": "traffic", "corner": corner, "range_db": 34 if rng else 14, "amp_mv": amp, **found})
        for burst in BURSTS_MV:
            low_end = SPAN_ENDS_MV[rng][0] * 1e-3
            _, (t, v) = decode_run(work, vdd, rng, low_end, burst=burst * 1e-3, tgap=RECOVERY_WINDOW)
            rec = recovery_time(t, v, 350e-6, pattern_start(0, 1, RECOVERY_WINDOW))
            found, _ = decode_run(work, vdd, rng, low_end, burst=burst * 1e-3)
            rows.append({"record": "overload", "corner": corner, "range_db": 34 if rng else 14, "amp_mv": burst,
                         "recovery_us": "" if rec is None else rec * 1e6, **found})
    return rows


def run(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulwick.sweep")
    parser.add_argument("fits", type=Path, help="folder holding one model_thd run folder a corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--plots", type=Path, help="folder for amplitude_sweep.png and overload_recovery.png")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = []
    for corner in CORNERS:
        found = sorted(args.fits.glob(f"*/spec/model_thd/{corner}"))
        if len(found) != 1:
            raise records.RecordError(f"{args.fits}: {len(found)} model_thd run folders for {corner}, need one")
        work = args.out / corner
        work.mkdir(exist_ok=True)
        jobs.append((found[0], work))
    # one corner a worker, one ngspice run each
    with multiprocessing.Pool(args.jobs) as pool:
        rows = [row for part in pool.starmap(corner_records, jobs) for row in part]
    keys = ["record", "corner", "range_db", "amp_mv", "errors", "margin_one_mv", "margin_zero_mv", "recovery_us"]
    with open(args.out / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys, restval="")
        writer.writeheader()
        writer.writerows(rows)
    if args.plots:
        plot(rows, args.plots)
    amplitude = [row for row in rows if row["record"] == "amplitude"]
    return {"records": len(rows), "amplitude_runs": len(amplitude),
            "amplitude_runs_with_errors": sum(1 for row in amplitude if row["errors"] > 0)}


def plot(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.5), dpi=100, sharey=True)
    for axis, range_db in zip(axes, (34, 14)):
        for corner in CORNERS:
            pick = [row for row in rows if row["record"] == "amplitude" and row["range_db"] == range_db
                    and row["corner"] == corner]
            amp = [row["amp_mv"] for row in pick]
            worst = [min(row["margin_one_mv"], row["margin_zero_mv"]) for row in pick]
            axis.plot(amp, worst, marker=".", label=corner)
        axis.axhline(13.7, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{range_db} dB range")
        axis.set_xlabel("carrier at the gate (mV peak)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("smaller margin from vth (mV)")
    axes[0].set_ylim(-50, 100)
    axes[1].legend(fontsize=8)
    figure.suptitle("Decode margin against amplitude, model fitted at each corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(folder / "amplitude_sweep.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for range_db in (34, 14):
        for corner in CORNERS:
            pick = [row for row in rows if row["record"] == "overload" and row["range_db"] == range_db
                    and row["corner"] == corner and row["recovery_us"] != ""]
            axis.plot([row["amp_mv"] for row in pick], [row["recovery_us"] / 1e3 for row in pick], marker=".",
                      linestyle="-" if range_db == 34 else ":", label=f"{range_db} dB {corner}")
    axis.set_xlabel("burst at the gate, 300 us (mV peak)")
    axis.set_ylabel(f"out within {RECOVERED_V * 1e3:g} mV of vcm (ms)")
    axis.set_title("Recovery after overload, model fitted at each corner", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / "overload_recovery.png")
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(records.main_wrapper(run, sys.argv[1:]))
