# ---------------------------------------------------------------
# make_plots.py   datasheet curves from the last runs
# ---------------------------------------------------------------
import argparse
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "dapple_bias" / "spec"
SWEEP_RUN = ROOT / "build" / "psrr_sweep" / "spec" / "psrr_sweep"
OUT = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_rlow", "ff_hot_rhigh"]


def table(path, make="signoff"):
    if not path.is_file():
        sys.exit(f"make_plots: {path} is missing; run 'make {make}' first")
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def finish(figure, axes, xlabel, title, source, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel("IOUT0 (uA)")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / name)


def trim_transfer(source):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        rows = table(RUN / "trim" / f"{corner}_temp_27" / "trim.dat")
        axes.plot(rows["code"], 1e6 * rows["iout0"], marker="o", markersize=3, label=corner)
    axes.axhspan(9.5, 10.5, color="0.85", label="trimmed window")
    finish(figure, axes, "trim code", "Output current against trim code, 27 C", source, "trim_transfer.png")


def startup(source):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in ["tt", "ss_cold", "ff_hot_rhigh"]:
        rows = table(RUN / "startup" / f"{corner}_ramp_1e-06_temp_85" / "startup.dat")
        axes.plot(1e6 * rows["time"], 1e6 * rows["iout0"], label=f"{corner}, 85 C")
    axes.set_xlim(0, 15)
    axes.set_ylim(0, 14)
    finish(figure, axes, "time (us), supply ramp 0 to 1 us", "Start-up from a 1 us supply ramp, code 8", source, "startup.png")


def drift():
    for temperature in (-20, 85):
        rows = table(RUN / "startup" / f"tt_ramp_1e-06_temp_{temperature}" / "startup.dat")
        final = rows["time"] > rows["time"][-1] - 5e-6
        print(f"tt, code 8, {temperature} C: IOUT0 {1e6 * rows['iout0'][final].mean():.3f} uA")


def psrr_sweep(note):
    curves = {}
    for corner in CORNERS:
        for code in (8, 15):
            rows = table(SWEEP_RUN / f"{corner}_code_{code}" / "psrr_sweep.dat", "psrr_sweep")
            worst = np.max([rows[f"sensitivity{k}"] for k in range(4)], axis=0)
            curves[corner, code] = (rows["frequency"], worst)
    made = datetime.date.fromtimestamp((SWEEP_RUN / "tt_code_8" / "psrr_sweep.dat").stat().st_mtime)
    source = f"signoff sim benches/datasheet.toml psrr_sweep -j 2 of {made}, drawn core and start-up"
    if note:
        source += ", " + note
    worst_corner = max(CORNERS, key=lambda corner: max(curves[corner, code][1].max() for code in (8, 15)))

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, colour in (("tt", "C0"), (worst_corner, "C3")):
        for code, style in ((15, "-"), (8, "--")):
            frequency, sensitivity = curves[corner, code]
            peak = np.argmax(sensitivity)
            axes.semilogx(frequency, sensitivity, style, color=colour, label=f"{corner}, code {code}")
            axes.plot(frequency[peak], sensitivity[peak], "o", color=colour, markersize=4)
            print(f"{corner}, code {code}: peak {sensitivity[peak]:.2f} %/V at {1e-6 * frequency[peak]:.2f} MHz")
    axes.set_xlim(1e3, 3e8)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("ripple frequency (Hz), taken at the VDD pin")
    axes.set_ylabel("sensitivity (%/V), worst output")
    axes.set_title("Output current sensitivity to supply ripple", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(OUT / "psrr_sweep.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="make_plots.py")
    parser.add_argument("plots", nargs="?", choices=["signoff", "psrr_sweep"], default="signoff",
                        help="curves of the sign-off run (default), or of the ripple sweep")
    parser.add_argument("--note", help="added to the run named on each plot")
    args = parser.parse_args()

    if args.plots == "psrr_sweep":
        psrr_sweep(args.note)
        sys.exit(0)

    label = "signoff run signoff/dapple_bias.toml, drawn core and start-up"
    if args.note:
        label += ", " + args.note
    trim_transfer(label)
    startup(label)
    drift()
