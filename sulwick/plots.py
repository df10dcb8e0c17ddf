import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sulwick import decode, noise, records, thd

SIZE = (6, 3.5)
DPI = 100
# the overload bench's burst
BURST = (50e-6, 350e-6)
# phase reference, above f_hp and below the dominant pole
F_PHASE_REF = 300.0


def run_folder(runs, bench, corner):
    """The folder of one signoff sim run made with --out RUNS/BENCH."""
    folder = Path(runs) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise records.RecordError(f"{folder}: run folder is missing (signoff sim ... {bench} --corner {corner} "
                                  f"--samples 0 --out {Path(runs) / bench})")
    return folder


def provenance(folder):
    """'extracted core' when the run simulated the extracted pga_core, else 'schematic'."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise records.RecordError(f"{cells}: the run's cell netlist is missing, so its provenance is unknown")
    for line in cells.read_text(errors="replace").splitlines():
        if line.startswith("*") and "pga_core" in line and "extracted" in line:
            return "extracted core"
    return "schematic"


def figure(rows=1, heights=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": heights} if heights else None)
    fig.patch.set_facecolor("white")
    return fig, [row[0] for row in axes]


def save(fig, path):
    import matplotlib.pyplot as plt
    for ax in fig.axes:
        ax.grid(alpha=0.3)
        ax.tick_params(which="both", labelsize=8)
    fig.tight_layout(pad=0.4)
    fig.savefig(path, dpi=DPI, facecolor="white")
    plt.close(fig)
    return path


# LOOP GAIN

def hertz(f):
    return f"{f / 1e6:.2f} MHz" if f >= 1e6 else f"{f / 1e3:.0f} kHz" if f >= 1e3 else f"{f:.0f} Hz"


def crossover(f, t_db, t_deg, f_ref=F_PHASE_REF):
    """(last 0 dB crossing in Hz, phase margin in deg, whole turns of phase at f_ref taken off)."""
    f, t_db, t_deg = (np.asarray(x, float) for x in (f, t_db, t_deg))
    if not f[0] <= f_ref <= f[-1]:
        raise records.RecordError(f"loop gain covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_ref:g} Hz: truncated")
    above = t_db > 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise records.RecordError("loop gain never falls through 0 dB")
    k = falls[-1]
    x = np.log10(f)
    frac = t_db[k] / (t_db[k] - t_db[k + 1])
    fc = 10 ** (x[k] + frac * (x[k + 1] - x[k]))
    phase = t_deg[k] + frac * (t_deg[k + 1] - t_deg[k])
    turns = math.floor(np.interp(math.log10(f_ref), x, t_deg) / 360 + 0.5)
    return fc, 180 + phase - 360 * turns, turns


def loop_gain(runs, corner, path):
    folder = run_folder(runs, "plot_loop", corner)
    fig, (mag, pha) = figure(2)
    for tag, colour in (("34", "C0"), ("14", "C1")):
        rec = records.read(folder / f"loop{tag}.txt", ["t_db", "t_deg"])
        f = np.asarray(rec["scale"])
        try:
            fc, pm, turns = crossover(f, rec["t_db"], rec["t_deg"])
        except records.RecordError as error:
            raise records.RecordError(f"{folder / f'loop{tag}.txt'}: {error}") from None
        phase = np.asarray(rec["t_deg"]) - 360 * turns
        label = f"{tag} dB range: crossover {hertz(fc)}, phase margin {pm:.1f} deg"
        mag.semilogx(f, rec["t_db"], colour, lw=1, label=label)
        pha.semilogx(f, phase, colour, lw=1)
        mag.plot(fc, 0, "o", color=colour, ms=3)
        pha.plot(fc, pm - 180, "o", color=colour, ms=3)
    pha.axhline(-180, color="0.4", lw=0.6, ls="--")
    mag.set_ylabel("|T| [dB]", fontsize=8)
    pha.set_ylabel("phase of T [deg]", fontsize=8)
    pha.set_xlabel("frequency [Hz]", fontsize=8)
    mag.legend(fontsize=7, loc="lower left")
    mag.set_title(f"Loop gain T, comparator + 1 pF load ({corner}, {provenance(folder)}, bench plot_loop)", fontsize=9)
    return save(fig, path)


# THD SPECTRUM

def thd_spectrum(runs, corner, path):
    folder = run_folder(runs, "thd", corner)
    par = folder / "thd.par"
    f0, periods, settle = records.need(records.read_params(par), par, "f0", "periods", "settle_periods")
    rec = records.read(folder / "thd_full.txt", ["v(out)"])
    try:
        found = thd.figures(rec["scale"], rec["v(out)"], f0, periods, settle)
        amplitudes, floor, _ = thd.harmonics(rec["scale"], rec["v(out)"], f0, periods, settle)
    except records.RecordError as error:
        raise records.RecordError(f"{folder / 'thd_full.txt'}: {error}") from None
    order = np.arange(1, len(amplitudes) + 1)
    dbc = 20 * np.log10(np.maximum(amplitudes, 1e-30) / amplitudes[0])
    bin_floor = 10 * math.log10(floor / amplitudes[0] ** 2)
    fig, (ax,) = figure()
    ax.vlines(order * f0 / 1e3, bin_floor - 20, dbc, color="C0", lw=2)
    ax.plot(order * f0 / 1e3, dbc, "o", color="C0", ms=3)
    for n, value in zip(order[1:], dbc[1:]):
        ax.annotate(f"{value:.0f}", (n * f0 / 1e3, value), textcoords="offset points", xytext=(0, 4),
                    ha="center", fontsize=7)
    ax.axhline(bin_floor, color="0.4", lw=0.6, ls="--", label=f"numerical floor, {bin_floor:.0f} dBc a bin")
    ax.set_ylim(bin_floor - 20, 10)
    ax.set_xlim(0, (len(order) + 1) * f0 / 1e3)
    ax.set_xticks(order * f0 / 1e3)
    ax.set_xlabel("frequency [kHz]", fontsize=8)
    ax.set_ylabel("harmonic [dBc]", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Output spectrum, {found['fund_pp_v']:.2f} Vpp at 5 kHz, 14 dB range: THD {found['thd_dbc']:.1f} dBc "
                 f"({corner}, {provenance(folder)}, bench thd)", fontsize=8)
    return save(fig, path)


# NOISE DENSITY

def leading(value):
    return round(value / 10 ** math.floor(math.log10(value) + 1e-9)) if value > 0 else 0


def noise_density(runs, corner, path):
    from matplotlib.ticker import FuncFormatter
    folder = run_folder(runs, "noise", corner)
    spectrum = records.read(folder / "noise_spectrum.txt", ["onoise_spectrum"])
    gain = records.read(folder / "noise_gain.txt", ["gain"])
    f = np.asarray(spectrum["scale"])
    try:
        vn = noise.integrate(f, spectrum["onoise_spectrum"], gain["scale"], gain["gain"])
        density = np.asarray(spectrum["onoise_spectrum"]) / noise.loglog(f, gain["scale"], gain["gain"])
    except records.RecordError as error:
        raise records.RecordError(f"{folder}: {error}") from None
    fig, (ax,) = figure()
    ax.loglog(f, density * 1e9, "C0", lw=1)
    ax.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    ax.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}" if leading(value) in (2, 3, 6) else ""))
    ax.axvspan(noise.F_LOW, noise.F_HIGH, color="C0", alpha=0.08,
               label=f"{noise.F_LOW:.0f} Hz to {noise.F_HIGH / 1e3:.0f} kHz: {vn * 1e6:.1f} uVrms")
    ax.set_xlabel("frequency [Hz]", fontsize=8)
    ax.set_ylabel("input noise [nV/sqrt(Hz)]", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Input-referred PGA noise, 34 dB range, .noise ({corner}, {provenance(folder)}, bench noise)",
                 fontsize=9)
    return save(fig, path)


# OVERLOAD RECOVERY

def overload(runs, corner, path):
    folder = run_folder(runs, "overload", corner)
    par = folder / "decode.par"
    if not par.is_file():
        raise records.RecordError(f"{par}: parameter file is missing")
    words = par.read_text(errors="replace").split()
    bits = decode.pattern_bits(next((w.partition("=")[2] for w in words if w.lower().startswith("pattern=")), ""))
    params = records.read_params_text(" ".join(w for w in words if not w.lower().startswith("pattern=")), par)
    vdd, t0, tbit, t_watch = records.need(params, par, "vdd", "t0", "tbit", "twatch")
    rec = records.read(folder / "decode.txt", ["v(dout)", "v(out)", "v(vth)"])
    t = np.asarray(rec["scale"])
    try:
        errors, _, sampled = decode.count_errors(t, rec["v(dout)"], vdd, t0, tbit, bits, t_watch)
    except records.RecordError as error:
        raise records.RecordError(f"{folder / 'decode.txt'}: {error}") from None
    fig, (top, zoom, bottom) = figure(3, heights=[2, 2, 1])
    ms = t * 1e3
    vth = np.asarray(rec["v(vth)"])
    for ax in (top, zoom):
        ax.plot(ms, rec["v(out)"], "C0", lw=0.6, label="out")
        ax.plot(ms, vth, "C1", lw=0.8, ls="--", label="vth")
    bottom.plot(ms, rec["v(dout)"], "C2", lw=0.6)
    for ax in (top, zoom, bottom):
        ax.axvspan(BURST[0] * 1e3, BURST[1] * 1e3, color="C3", alpha=0.1)
        ax.axvspan(t0 * 1e3, (t0 + len(bits) * tbit) * 1e3, color="C2", alpha=0.1)
    # around vth, where the recovery shows
    level = float(np.median(vth))
    zoom.set_ylim(level - 0.07, level + 0.05)
    decoded = "".join(map(str, sampled)) if sampled else "no edge"
    top.text(BURST[1] * 1e3 + 0.03, 0.7, "100 mV burst, out clipped", transform=top.get_xaxis_transform(),
             fontsize=7, va="center")
    top.text(t0 * 1e3 - 0.03, 0.3, f"20 mV pattern: decoded {decoded}, {errors} errors",
             transform=top.get_xaxis_transform(), fontsize=7, va="center", ha="right")
    top.set_ylabel("out, vth [V]", fontsize=8)
    zoom.set_ylabel("near vth [V]", fontsize=8)
    bottom.set_ylabel("dout [V]", fontsize=8)
    bottom.set_xlabel("time [ms]", fontsize=8)
    zoom.legend(fontsize=7, loc="lower left", ncol=2)
    top.set_title(f"Overload recovery, 34 dB range, whole chain ({corner}, {provenance(folder)}, bench overload)",
                  fontsize=9)
    return save(fig, path)


PLOTS = (
    ("loop_gain", loop_gain),
    ("thd_spectrum", thd_spectrum),
    ("noise_density", noise_density),
    ("overload", overload),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sulwick.plots")
    parser.add_argument("--runs", default="build/plots", help="folder of the --out run folders")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, make in PLOTS:
        path = out / f"{name}_{args.corner}.png"
        try:
            make(args.runs, args.corner, path)
        except records.RecordError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
