# ---------------------------------------------------------------
# make_plots.py   datasheet curves from the last runs
# ---------------------------------------------------------------
import argparse
import datetime
import itertools
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import settle, step, wake  # noqa: E402
from measure.drift import (COLD, HOT, MODEL_TABLE, MODEL_TEMPERATURES, ROOM, TABLE_TEMPERATURES, at,  # noqa: E402
                           compare_model, read_model_table, read_sweep, summary)
from measure.table import MeasureError, read_table  # noqa: E402
from measure.trim_choice import choose  # noqa: E402

RUN = ROOT / "build" / "signoff" / "dapple_bias" / "spec"
SWEEP_RUN = ROOT / "build" / "psrr_sweep" / "spec" / "psrr_sweep"
OUT = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_rlow", "ff_hot_rhigh"]
DRIFT_RUN = ROOT / "build" / "drift" / "spec"
DRIFT_CORNERS = ["tt", "ss_cold", "ff_hot"]
DRIFT_COMMAND = "signoff sim benches/drift.toml drift drift_model --corner tt,ss_cold,ff_hot -j 2 --out build/drift"
RECORDS = ROOT / "doc" / "records.rst"
LIMITS = ROOT / "signoff" / "dapple_bias.limits.toml"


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
    source = f"signoff sim benches/datasheet.toml psrr_sweep -j 2 of {made}, four drawn blocks"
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


# ---------------------------------------------------------------
# Drift record
# ---------------------------------------------------------------

def run_failure(error, folder):
    log = folder / "command.log"
    reported = [line for line in log.read_text().splitlines() if "error:" in line] if log.is_file() else []
    return "; ".join([str(error)] + reported).replace(f"{ROOT}/", "")


class Sweep:
    """One corner's drift run and its model runs, or the reason either gave no figures."""

    def __init__(self, corner):
        self.corner = corner
        self.failure = None
        self.model_failure = None
        folder = DRIFT_RUN / "drift" / corner
        try:
            self.code, _ = choose(folder / "trim.dat", 10.0)
            self.temperatures, self.currents = read_sweep(folder / "drift.dat")
            self.figures = summary(self.temperatures, self.currents)
        except MeasureError as error:
            self.failure = run_failure(error, folder)
            self.model_failure = "the transistors' run failed"
            return

        # the model at the transistors' code, one run a temperature
        temperatures, means = [], []
        for temperature in MODEL_TEMPERATURES:
            folder = DRIFT_RUN / "drift_model" / f"{corner}_temp_{temperature:g}"
            try:
                found, mean = read_model_table(folder / MODEL_TABLE, self.code)
                if found != temperature:
                    raise MeasureError(f"{folder / MODEL_TABLE}: run at {found:g} C, not {temperature:g} C")
            except MeasureError as error:
                self.model_failure = run_failure(error, folder)
                return
            temperatures.append(found)
            means.append(mean)
        try:
            self.model = compare_model(self.temperatures, self.mean(), temperatures, means)
        except MeasureError as error:
            self.model_failure = str(error)

    def mean(self):
        return self.currents.mean(axis=1)

    def spread_na(self):
        return 1e3 * (self.currents.max(axis=1) - self.currents.min(axis=1))


def corner_words(corner):
    limits = tomllib.loads(LIMITS.read_text())
    found = next(entry for entry in limits["corner"] if entry["name"] == corner)
    return found["process"], f"{found['vdd']:.2f}", found.get("res", "typical")


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


# Columns that each corner adds to the temperature table: heading, width, and
# cell text from the sweep and a row index. A column from another source, such
# as a model, is one more entry.
CORNER_COLUMNS = [
    ("{corner}: IOUT (uA)", 12, lambda sweep, row: f"{sweep.mean()[row]:.3f}"),
    ("{corner}: spread (nA)", 10, lambda sweep, row: f"{sweep.spread_na()[row]:.3f}"),
]


def summary_section(sweeps):
    header = ["Corner", "Process", "VDD (V)", "Passives", "Code", f"IOUT at {COLD} C (uA)",
              f"IOUT at {ROOM} C (uA)", f"IOUT at {HOT} C (uA)", "Drift (%)", "Drift (ppm/C)",
              "Model drift (%)", "Model drift (ppm/C)"]
    rows = []
    for sweep in sweeps:
        words = list(corner_words(sweep.corner))
        if sweep.failure:
            rows.append([sweep.corner] + words + ["failed"] * 8)
            continue
        mean = sweep.mean()
        model = ["failed"] * 2 if sweep.model_failure else [
            f"{sweep.model['drift_pct']:.2f}", f"{sweep.model['drift_ppm_c']:.0f}"]
        rows.append([sweep.corner] + words + [
            str(sweep.code),
            f"{at(sweep.temperatures, mean, COLD):.3f}",
            f"{sweep.figures['iout_ua']:.3f}",
            f"{at(sweep.temperatures, mean, HOT):.3f}",
            f"{sweep.figures['drift_pct']:.2f}",
            f"{sweep.figures['drift_ppm_c']:.0f}",
        ] + model)
    return list_table([9, 7, 7, 8, 6, 9, 9, 9, 8, 8, 8, 8], header, rows)


def temperature_section(sweeps):
    header, widths = ["Temperature (C)"], [10]
    for sweep in sweeps:
        for heading, width, _ in CORNER_COLUMNS:
            header.append(heading.format(corner=sweep.corner))
            widths.append(width)

    rows = []
    for temperature in TABLE_TEMPERATURES:
        row = [f"{temperature:g}"]
        for sweep in sweeps:
            if sweep.failure:
                row += ["failed"] * len(CORNER_COLUMNS)
                continue
            index = int(np.flatnonzero(np.isclose(sweep.temperatures, temperature))[0])
            row += [cell(sweep, index) for _, _, cell in CORNER_COLUMNS]
        rows.append(row)
    return list_table(widths, header, rows)


def signed(value):
    text = f"{value:+.4f}"
    return "0.0000" if float(text) == 0 else text


def model_section(sweeps):
    header, widths = ["Temperature (C)"], [10]
    for sweep in sweeps:
        header += [f"{sweep.corner}: transistors (uA)", f"{sweep.corner}: model (uA)",
                   f"{sweep.corner}: difference (%)"]
        widths += [11, 10, 11]

    rows = []
    for index, temperature in enumerate(MODEL_TEMPERATURES):
        row = [f"{temperature:g}"]
        for sweep in sweeps:
            if sweep.model_failure:
                row += ["failed"] * 3
                continue
            row += [f"{sweep.model['transistors_ua'][index]:.3f}", f"{sweep.model['model_ua'][index]:.3f}",
                    signed(sweep.model['difference_pct'][index])]
        rows.append(row)
    return list_table(widths, header, rows)


def commit_words(plot="drift.png"):
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    written = {RECORDS.relative_to(ROOT).as_posix(), (OUT / plot).relative_to(ROOT).as_posix()}
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line[3:] not in written]
    return f"commit {commit}" + (" with local changes" if changed else "")


def drift_text(sweeps, made):
    measured = [sweep for sweep in sweeps if not sweep.failure]
    lines = [
        f"These figures come from ``{DRIFT_COMMAND}`` of {made} on {commit_words()},",
        "with all four leaf blocks simulated from their drawn layout. The chosen code and the drift",
        "at each corner, of the transistors and of the model, are given below.",
        "",
    ]
    lines += summary_section(sweeps)
    lines.append("")
    for sweep in sweeps:
        if sweep.failure:
            lines += [f"The run at {sweep.corner} failed: {sweep.failure}.", ""]
    if measured:
        falling = all(sweep.figures["monotonic"] and sweep.figures["drift_pct"] < 0 for sweep in measured)
        shape = "falls steadily" if falling else "does not fall steadily"
        spread = max(sweep.spread_na().max() for sweep in measured)
        agreement = "agree to the last digit given" if spread < 5e-4 else f"differ by at most {spread:.3f} nA"
        lines += [
            f"At every corner measured the current {shape} from {COLD} to {HOT} C. The four outputs",
            f"{agreement}, since the run has no mismatch.",
            "",
        ]
    lines += ["The mean of the four outputs and their spread at each corner's code are listed below.", ""]
    lines += temperature_section(sweeps)
    lines += ["", "The model's mean output at each corner's code is compared with the transistors' below. The",
              "difference is the model's current over the transistors' less one.", ""]
    lines += model_section(sweeps)
    lines.append("")
    for sweep in sweeps:
        if sweep.model_failure and not sweep.failure:
            lines += [f"The model at {sweep.corner} failed: {sweep.model_failure}.", ""]
    modelled = [sweep for sweep in sweeps if not sweep.model_failure]
    if modelled:
        worst = max(modelled, key=lambda sweep: np.max(np.abs(sweep.model["difference_pct"])))
        index = int(np.argmax(np.abs(worst.model["difference_pct"])))
        lines += [
            f"The largest difference is {signed(worst.model['difference_pct'][index])}% at {worst.corner}, "
            f"{worst.model['temperatures'][index]:g} C.",
            "",
        ]
    lines.append(".. image:: plots/drift.png")
    return lines


def drift_plot(sweeps, source):
    figure, (axes, below) = plt.subplots(2, 1, figsize=(5.6, 5.6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2.2, 1]})
    for number, sweep in enumerate(sweeps):
        if sweep.failure:
            continue
        colour = f"C{number}"
        axes.plot(sweep.temperatures, sweep.mean(), color=colour,
                  label=f"{sweep.corner}, code {sweep.code}, transistors, {sweep.figures['drift_pct']:.2f}%")
        if sweep.model_failure:
            continue
        model = sweep.model
        axes.plot(model["temperatures"], model["model_ua"], "o", color=colour, markersize=4, fillstyle="none",
                  label=f"{sweep.corner}, model, {model['drift_pct']:.2f}%")
        below.plot(model["temperatures"], model["difference_pct"], "o-", color=colour, markersize=4,
                   label=sweep.corner)
    axes.axhspan(9.5, 10.5, color="0.85", label="trimmed window at 27 C")
    axes.set_xlim(COLD - 5, HOT + 5)
    axes.set_ylabel("IOUT, mean of four (uA)")
    axes.set_title("Output current against temperature, code chosen at 27 C;\n"
                   f"drift from {COLD} to {HOT} C over the 27 C current", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    below.axhline(0, color="0.5", linewidth=0.8)
    below.set_xlabel("temperature (C)")
    below.set_ylabel("model less\ntransistors (%)")
    below.legend(fontsize=6)
    below.grid(alpha=0.3)
    figure.text(0.01, 0.005, source, fontsize=5.5, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(OUT / "drift.png")


def drift_record():
    values = DRIFT_RUN / "values.csv"
    if not values.is_file():
        sys.exit(f"make_plots: {values} is missing; run 'make drift' first")
    made = datetime.date.fromtimestamp(values.stat().st_mtime)
    sweeps = [Sweep(corner) for corner in DRIFT_CORNERS]

    # the record between its two markers in the records document
    text = RECORDS.read_text()
    begin = ".. drift record begins, written by doc/plots/make_plots.py drift\n"
    end = ".. drift record ends\n"
    pattern = re.escape(begin) + ".*?" + re.escape(end)
    if len(re.findall(pattern, text, re.DOTALL)) != 1:
        sys.exit(f"make_plots: {RECORDS} must hold the drift record markers once")
    body = begin + "\n" + "\n".join(drift_text(sweeps, made)) + "\n\n" + end
    RECORDS.write_text(re.sub(pattern, lambda _: body, text, flags=re.DOTALL))

    drift_plot(sweeps, f"{DRIFT_COMMAND} of {made} on {commit_words()}, four drawn blocks")
    for sweep in sweeps:
        if sweep.failure:
            print(f"{sweep.corner}: failed: {sweep.failure}")
        else:
            print(f"{sweep.corner}: code {sweep.code}, drift {sweep.figures['drift_pct']:.2f} %, "
                  f"{sweep.figures['drift_ppm_c']:.0f} ppm/C")
        if sweep.model_failure:
            print(f"{sweep.corner}: model failed: {sweep.model_failure}")
        else:
            differences = ", ".join(f"{t:g} C {signed(d)} %" for t, d in zip(sweep.model["temperatures"],
                                                                         sweep.model["difference_pct"]))
            print(f"{sweep.corner}: model drift {sweep.model['drift_pct']:.2f} %, "
                  f"{sweep.model['drift_ppm_c']:.0f} ppm/C; model less transistors {differences}")
    return 1 if any(sweep.failure or sweep.model_failure for sweep in sweeps) else 0


# ---------------------------------------------------------------
# Mode-change record
# ---------------------------------------------------------------

MODES_RUN = ROOT / "build" / "modes" / "spec"
MODES_CONFIG = ROOT / "benches" / "modes.toml"
MODES_BEGIN = ".. modes record begins, written by doc/plots/make_plots.py modes\n"
MODES_END = ".. modes record ends\n"
WAKE_LIMIT_US = 10
SURGE = 20e-9
TEMPERATURES = [-20, 85]
RAMPS = [1e-6, 1e-3]
RAMP_WORDS = {1e-6: "1 us", 1e-3: "1 ms"}
RANGE_WORDS = {0: "low", 1: "high"}


def finals(path):
    table = read_table(path, ["time"] + settle.OUTPUTS, min_rows=2)
    return [settle.final_value(table["time"], table[name], 1e-6, 5) for name in settle.OUTPUTS]


MODE_MEASURES = {
    "pd_ramp": lambda path: wake.measure(path, 1e-6, 5, 1.0, 1.0),
    "pd_midramp": lambda path: (settle.measure(path, 1e-6, 5, 1.0), finals(path)),
    "pd_toggle": lambda path: wake.measure(path, 1e-6, 5, 1.0, 1.0),
    "range_step": lambda path: step.measure(path, 1e-6, 5, 1.0, SURGE),
}


def mode_failure(error, folder):
    found = [str(error).replace(f"{ROOT}/", "")]
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            found += [line.strip() for line in path.read_text().splitlines() if "error" in line.lower()]
    return "; ".join(dict.fromkeys(found))


def mode_runs(bench):
    """Figures of each run, or its error, keyed by corner and the values of its point in key order."""
    config = tomllib.loads(MODES_CONFIG.read_text())
    at = next(row.get("at", {}) for row in config["spec"] if row["figure"].startswith(bench + "."))
    keys = sorted(at)
    runs = {}
    for corner in CORNERS:
        for values in itertools.product(*(at[key] for key in keys)):
            folder = MODES_RUN / bench / "_".join([corner] + [f"{key}_{value}" for key, value in zip(keys, values)])
            try:
                runs[(corner, *values)] = MODE_MEASURES[bench](folder / f"{bench}.dat")
            except MeasureError as error:
                runs[(corner, *values)] = MeasureError(mode_failure(error, folder))
    return runs


def failed(run):
    return isinstance(run, MeasureError)


def where(corner, **point):
    words = [corner]
    if "temp" in point:
        words.append(f"{point['temp']} C")
    if "ramp" in point:
        words.append(f"{RAMP_WORDS[point['ramp']]} ramp")
    if "range" in point:
        words.append(f"RANGE {RANGE_WORDS[point['range']]}")
    return ", ".join(words)


def cell(run, figure, form):
    return "failed" if failed(run) else format(figure(run), form)


def held_section(runs):
    # runs keyed (corner, ramp, range, temp); wake.measure gives (currents, wakes)
    header = ["Corner", "Temp (C)", "Supply, 1 us ramp (nA)", "Supply, 1 ms ramp (nA)", "Output (nA)"]
    header += [f"Wake, {RAMP_WORDS[ramp]}, RANGE {RANGE_WORDS[level]} (us)" for ramp in RAMPS for level in (0, 1)]
    rows = []
    for corner, temperature in itertools.product(CORNERS, TEMPERATURES):
        row = [corner, str(temperature)]
        for ramp in RAMPS:
            pair = [runs[corner, ramp, level, temperature] for level in (0, 1)]
            row.append("failed" if any(map(failed, pair)) else f"{max(1e9 * run[0][0] for run in pair):.3f}")
        group = [runs[corner, ramp, level, temperature] for ramp in RAMPS for level in (0, 1)]
        row.append("failed" if any(map(failed, group)) else f"{max(1e9 * max(run[0][1:]) for run in group):.4f}")
        row += [cell(run, lambda run: 1e6 * max(run[1][0][1]), ".2f") for run in group]
        rows.append(row)
    return list_table([12, 8, 11, 11, 10, 12, 12, 12, 12], header, rows)


def midramp_section(runs):
    header = ["Corner", "Temp (C)"]
    header += [f"Settle, {RAMP_WORDS[ramp]}, RANGE {RANGE_WORDS[level]} (us)" for ramp in RAMPS for level in (0, 1)]
    rows = []
    for corner, temperature in itertools.product(CORNERS, TEMPERATURES):
        row = [corner, str(temperature)]
        row += [cell(runs[corner, ramp, level, temperature], lambda run: max(run[0]), ".2f")
                for ramp in RAMPS for level in (0, 1)]
        rows.append(row)
    return list_table([16, 10, 18, 18, 18, 18], header, rows)


def toggle_section(runs):
    # runs keyed (corner, range, temp)
    header = ["Corner", "Temp (C)"]
    header += [f"RANGE {RANGE_WORDS[level]}, wake {number} (us)" for level in (0, 1) for number in (1, 2, 3)]
    rows = []
    for corner, temperature in itertools.product(CORNERS, TEMPERATURES):
        row = [corner, str(temperature)]
        for level in (0, 1):
            run = runs[corner, level, temperature]
            row += ["failed"] * 3 if failed(run) else [f"{1e6 * max(times):.2f}" for _, times in run[1]]
        rows.append(row)
    return list_table([14, 8, 13, 13, 13, 13, 13, 13], header, rows)


def step_section(runs):
    # runs keyed (corner, range), the range it starts from
    header = ["Corner", "RANGE", "Start (uA)", "Final (uA)", "Disturbance (%)",
              f"After {SURGE * 1e9:.0f} ns (%)", "Settle (us)"]
    rows = []
    for corner, level in itertools.product(CORNERS, (0, 1)):
        run = runs[corner, level]
        row = [corner, f"{RANGE_WORDS[level]} to {RANGE_WORDS[1 - level]}"]
        if failed(run):
            rows.append(row + ["failed"] * 5)
            continue
        row += [f"{1e6 * np.mean([output['start'] for output in run]):.3f}",
                f"{1e6 * np.mean([output['final'] for output in run]):.3f}",
                f"{step.largest(np.array([output['disturbance_pct'] for output in run])):+.0f}",
                f"{step.largest(np.array([output['excursion_pct'] for output in run])):+.1f}",
                f"{max(output['settle_us'] for output in run):.2f}"]
        rows.append(row)
    return list_table([15, 14, 11, 11, 13, 13, 11], header, rows)


def failures(runs, bench):
    lines = []
    for key, run in runs.items():
        if failed(run):
            lines.append(f"* {bench} at {' '.join(map(str, key))}: {run}")
    return lines


def wake_summary(held, toggle):
    wakes = []
    for (corner, ramp, level, temperature), run in held.items():
        if not failed(run):
            wakes.append((1e6 * max(run[1][0][1]), where(corner, temp=temperature, ramp=ramp, range=level)
                          + ", held through the ramp"))
    for (corner, level, temperature), run in toggle.items():
        if not failed(run):
            for number, (_, times) in enumerate(run[1], start=1):
                wakes.append((1e6 * max(times), where(corner, temp=temperature, range=level) + f", wake {number}"))
    spread = max([1e9 * (max(run[1][k][1]) - min(run[1][k][1]))
                  for run in list(held.values()) + list(toggle.values()) if not failed(run)
                  for k in range(len(run[1]))], default=0)
    return wakes, spread


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=78, break_on_hyphens=False) + [""]


def modes_text(command, made, netlist):
    held, midramp = mode_runs("pd_ramp"), mode_runs("pd_midramp")
    toggle, steps = mode_runs("pd_toggle"), mode_runs("range_step")
    commit = commit_words("range_step.png")
    if netlist == "schematic":
        lines = paragraph(f"These figures come from ``{command}`` of {made} on {commit}.",
                          "They come from the schematic netlist of every block and not from the drawn layout."
                          " A run of ``make modes`` replaces them with figures on the four drawn blocks.")
    else:
        lines = paragraph(f"These figures come from ``{command}`` of {made} on {commit}, with all four"
                          " leaf blocks simulated from their drawn layout.")

    wakes, spread = wake_summary(held, toggle)
    over = [(value, place) for value, place in wakes if value > WAKE_LIMIT_US]
    if wakes:
        longest = max(wakes)
        together = ("together (within 0.1 ns)" if spread < 0.1 else f"within {spread:.1f} ns of each other")
        verdict = "none exceeds" if not over else f"{len(over)} exceed"
        lines += paragraph(f"The four outputs of every run wake {together}, and each table gives the worst of"
                           f" them. Of the {len(wakes)} wakes measured, {verdict} the {WAKE_LIMIT_US} us of"
                           f" pd_wake. The longest is {longest[0]:.2f} us ({longest[1]}).")
    for value, place in over:
        lines.append(f"* {value:.2f} us at {place}")
    if over:
        lines.append("")

    # held through the ramp
    lines += paragraph("The supply and output currents with PD held high through the supply ramp, and the"
                       " wake after its release, are given below. The supply current is the larger of the two"
                       " ranges, and the output current the largest of both ramps, both ranges and the four"
                       " outputs.")
    lines += held_section(held) + [""]
    measured = [(1e9 * run[0][0], where(key[0], temp=key[3], ramp=key[1], range=key[2]))
                for key, run in held.items() if not failed(run)]
    if measured:
        largest_supply = max(measured)
        lines += paragraph(f"The largest supply current in power-down is {largest_supply[0]:.3f} nA"
                           f" ({largest_supply[1]}).")

    # released halfway up the ramp
    lines += paragraph("With PD released halfway up the supply ramp, the settling time counted from the source"
                       " ramp reaching 1.62 V is given below.")
    lines += midramp_section(midramp) + [""]
    running = [1e6 * value for run in midramp.values() if not failed(run) for value in run[1]]
    settled = [(max(run[0]), where(key[0], temp=key[3], ramp=key[1], range=key[2]))
               for key, run in midramp.items() if not failed(run)]
    if settled:
        longest = max(settled)
        lines += paragraph(f"The longest settling is {longest[0]:.2f} us ({longest[1]}). After the 1 ms ramp"
                           " the outputs have settled before the source reaches 1.62 V wherever the figure is"
                           f" zero. Every output ends between {min(running):.2f} and {max(running):.2f} uA,"
                           " so no core was left off.")

    # toggled while running
    lines += paragraph("The wakes after power-down entered from the running state are given below, in the"
                       " order of the three releases. The third follows a power-down of 1 us.")
    lines += toggle_section(toggle) + [""]

    # RANGE changed while running
    lines += paragraph("The response to RANGE changing while running is given below. Start and final are the"
                       " means of the four outputs. The disturbance is the largest excursion beyond both the"
                       " starting and the final current, over the final current, and is negative below them. It"
                       " is set by a surge of a few ns through the switched cascode gates into the 0.9 V"
                       f" source. Its peak lasts about 2 ns and depends on the time step, so the next column"
                       f" leaves out the first {SURGE * 1e9:.0f} ns. The settling time runs from the RANGE edge"
                       " until each output stays within 1% of its final current.")
    lines += step_section(steps) + [""]
    lines.append(".. image:: plots/range_step.png")

    failed_lines = (failures(held, "pd_ramp") + failures(midramp, "pd_midramp") + failures(toggle, "pd_toggle")
                    + failures(steps, "range_step"))
    if failed_lines:
        lines += [""] + paragraph("These runs gave no figures:") + failed_lines
    return lines, steps, bool(failed_lines or over)


def range_step_plot(steps, source):
    figure, panels = plt.subplots(2, 1, figsize=(5.6, 5.6), dpi=100, sharex=True)
    for panel, level, corner_of_legend in zip(panels, (0, 1), ("lower right", "upper right")):
        for number, corner in enumerate(CORNERS):
            if failed(steps[corner, level]):
                continue
            folder = MODES_RUN / "range_step" / f"{corner}_range_{level}"
            rows = read_table(folder / "range_step.dat", ["time", "t0", "iout0"], min_rows=2)
            panel.plot(1e6 * (rows["time"] - rows["t0"]), 1e6 * rows["iout0"], color=f"C{number}", label=corner)
        panel.set_xlim(-0.5, 5)
        panel.set_ylim(0, 33)
        panel.set_ylabel("IOUT0 (uA)")
        panel.set_title(f"RANGE {RANGE_WORDS[level]} to {RANGE_WORDS[1 - level]}, code 8", fontsize=9)
        panel.grid(alpha=0.3)
        panel.legend(fontsize=6, loc=corner_of_legend)
    panels[1].set_xlabel("time from the RANGE edge (us)")
    figure.suptitle("Output current after a RANGE change; the surge of the first few ns leaves the axes",
                    fontsize=9)
    figure.text(0.01, 0.005, source, fontsize=5, color="0.4", wrap=True)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(OUT / "range_step.png")


def run_netlist(command):
    """The netlist of the run, from its command: signoff labels a run
    'schematic' whenever any block is undrawn, so its values say too little."""
    values = MODES_RUN / "values.csv"
    if not values.is_file():
        sys.exit(f"make_plots: {values} is missing; run 'make modes' first")
    netlist = "schematic" if "--schematic" in command.split() else "drawn"
    return netlist, datetime.date.fromtimestamp(values.stat().st_mtime)


def modes_record(command):
    netlist, made = run_netlist(command)
    lines, steps, bad = modes_text(command, made, netlist)

    text = RECORDS.read_text()
    pattern = re.escape(MODES_BEGIN) + ".*?" + re.escape(MODES_END)
    if len(re.findall(pattern, text, re.DOTALL)) != 1:
        sys.exit(f"make_plots: {RECORDS} must hold the modes record markers once")
    body = MODES_BEGIN + "\n" + "\n".join(lines) + "\n\n" + MODES_END
    RECORDS.write_text(re.sub(pattern, lambda _: body, text, flags=re.DOTALL))

    range_step_plot(steps, f"{command} of {made} on {commit_words('range_step.png')}, {netlist} netlist")
    for line in lines:
        if line and not line.startswith((" ", ".. ")):
            print(line)
    return 1 if bad else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="make_plots.py")
    parser.add_argument("plots", nargs="?", choices=["signoff", "psrr_sweep", "drift", "modes"], default="signoff",
                        help="curves of the sign-off run (default), of the ripple sweep, the drift or the modes record")
    parser.add_argument("--note", help="added to the run named on each plot")
    parser.add_argument("--command", help="the command of the modes run, named in its record")
    args = parser.parse_args()

    if args.plots == "modes":
        if not args.command:
            parser.error("modes needs --command")
        sys.exit(modes_record(args.command))
    if args.plots == "psrr_sweep":
        psrr_sweep(args.note)
        sys.exit(0)
    if args.plots == "drift":
        sys.exit(drift_record())

    label = "signoff run signoff/dapple_bias.toml, four drawn blocks"
    if args.note:
        label += ", " + args.note
    trim_transfer(label)
    startup(label)
    drift()
