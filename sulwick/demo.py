import subprocess
import sys
from pathlib import Path

import numpy as np

from sulwick import decode, records

BENCHES = (("decode34", "20 mV peak, 34 dB"), ("decode14", "100 mV peak, 14 dB"))


def run_folder(bench):
    return Path("build/signoff") / f"sulwick.sim.{bench}" / "spec" / bench / "tt"


def main():
    out_dir = Path("build/demo")
    out_dir.mkdir(parents=True, exist_ok=True)
    results = {}
    for bench, label in BENCHES:
        print(f"== {bench}: {label}, typical (tt, 1.8 V, 27 C), extracted pga_core")
        done = subprocess.run(["signoff", "sim", "signoff/sulwick.toml", bench, "--corner", "tt", "--samples", "0"])
        if done.returncode:
            print(f"signoff sim {bench} failed", file=sys.stderr)
            return 1
        folder = run_folder(bench)
        rec = records.read(folder / "decode.txt", ["v(dout)", "v(out)", "v(vth)", "v(env)", "v(xdut.vdet)"])
        params = records.read_params_text(" ".join(w for w in (folder / "decode.par").read_text().split()
                                                    if not w.startswith("pattern=")), folder / "decode.par")
        bits = decode.pattern_bits("11110000")
        errors, latency, sampled = decode.count_errors(rec["scale"], rec["v(dout)"], params["vdd"], params["t0"],
                                                       params["tbit"], bits, params["twatch"])
        print(f"   sent    {''.join(map(str, bits))}")
        print(f"   decoded {''.join(map(str, sampled)) if sampled else '(no edge)'}   errors = {errors}"
              + (f", latency = {latency * 1e6:.2f} us" if latency is not None else ""))
        results[bench] = (label, rec)
    plot(results, out_dir / "decode_tt.png")
    print(f"wrote {out_dir / 'decode_tt.png'}")
    return 0


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(4, len(results), figsize=(11, 7.5), sharex=True, squeeze=False)
    for col, (bench, (label, rec)) in enumerate(results.items()):
        t = np.asarray(rec["scale"]) * 1e6
        rows = [("envelope (0..1)", rec["v(env)"], None), ("vdet [V]", rec["v(xdut.vdet)"], None),
                ("out [V]", rec["v(out)"], rec["v(vth)"]), ("dout [V]", rec["v(dout)"], None)]
        for row, (name, values, ref) in enumerate(rows):
            ax = axes[row][col]
            ax.plot(t, values, lw=0.6)
            if ref is not None:
                ax.plot(t, ref, lw=0.8, ls="--", label="vth")
                ax.legend(loc="lower right", fontsize=7)
            ax.set_ylabel(name, fontsize=8)
            ax.grid(alpha=0.3)
        axes[0][col].set_title(f"{bench}: {label} (tt, extracted pga_core)", fontsize=9)
        axes[-1][col].set_xlabel("time [us]")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
