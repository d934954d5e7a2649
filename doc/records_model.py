# ---------------------------------------------------------------
# records_model.py   model records tables for doc/records_model.rst
# ---------------------------------------------------------------
import argparse
import datetime
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(__file__).resolve().parent / "records_model.rst"
LIMITS = ROOT / "signoff" / "dapple_bias.limits.toml"
TRIM_TEMP = 27


def corners():
    return [corner for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def paragraph(text):
    return textwrap.fill(text, width=78) + "\n\n"


def title(text, rule):
    return f"{text}\n{rule * len(text)}\n"


def worst(values):
    return max(values, key=abs)


def day(stamp):
    return stamp[:10]


def read_records(run):
    """records.json of each corner, or the reason it is missing."""
    found, failed = {}, {}
    for corner in corners():
        folder = run / "spec" / "records" / corner["name"]
        path = folder / "records.json"
        if path.is_file():
            found[corner["name"]] = json.loads(path.read_text())
            continue
        log = folder / "command.log"
        lines = [line for line in log.read_text().splitlines() if "error" in line.lower()] if log.is_file() else []
        failed[corner["name"]] = lines[-1] if lines else "no records.json and no error in the run's log"
    return found, failed


def read_transistors(run):
    values = run / "spec" / "values.csv"
    if not values.is_file():
        return None
    for line in values.read_text().splitlines()[1:]:
        fields = line.split(",")
        if fields[0] == "mismatch":
            stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
            return {"value": float(fields[-3]), "where": ",".join(fields[1:-3]).strip('"'),
                    "date": stamp.date().isoformat()}
    return None


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def runs_section(records, failed, transistors, model_command, mismatch_command, commit):
    dates = sorted({day(r["started"]) for r in records.values()} | {day(r["finished"]) for r in records.values()})
    text = title("1 Runs", "=") + "\n"
    text += paragraph("The records come from the error model of the design notes, whose parameters are taken "
                      "from block simulations at each corner and temperature, and from one transistor-level "
                      "mismatch run for comparison. All four leaf blocks are simulated as extracted from their "
                      "layout. The runs are listed below.")
    rows = [[f"``{model_command}``", ", ".join(dates) or "none", commit,
             f"{len(records)} of {len(records) + len(failed)} corners"]]
    if transistors:
        rows.append([f"``{mismatch_command}``", transistors["date"], commit,
                     transistors["where"]])
    else:
        rows.append([f"``{mismatch_command}``", "none", commit, "no values.csv with the mismatch row"])
    text += list_table([46, 14, 12, 28], ["Command", "Date", "Commit", "Result"], rows) + "\n"
    if failed:
        text += paragraph("The model bench failed at the following corners, whose records are missing below.")
        text += list_table([25, 75], ["Corner", "Error"], [[name, reason] for name, reason in failed.items()]) + "\n"
    return text


def linearity_section(records):
    text = title("2 Trim linearity", "=") + "\n"
    text += paragraph("The code line is the mean of the four outputs at 0.9 V and the corner's supply, from the "
                      "model at each code. One LSB is the nominal step, 3 % of the output's current at ratio 1 "
                      "(the core current times the mean mirror gain). DNL is each step over the LSB less one. "
                      "INL is the distance from 0.76 + 0.03 code in LSB, and the endpoint INL its distance from "
                      "the straight line through codes 0 and 15. The block runs are repeated at each temperature"
                      " with the corner's process, passives and supply.")

    # summary
    text += title("2.1 Summary", "-") + "\n"
    text += paragraph("The worst figures of each corner over -20 to 85 C are given below.")
    rows = []
    for name, record in records.items():
        lines = record["linearity"]
        dnl = max(lines, key=lambda line: max(map(abs, line["dnl_lsb"])))
        inl = max(lines, key=lambda line: max(map(abs, line["inl_lsb"])))
        endpoint = max(abs(v) for line in lines for v in line["inl_endpoint_lsb"])
        falling = [f"{line['temp']:g} C" for line in lines if not line["monotonic"]]
        rows.append([name, f"{worst(dnl['dnl_lsb']):+.3f} at {dnl['temp']:g} C",
                     f"{worst(inl['inl_lsb']):+.3f} at {inl['temp']:g} C", f"{endpoint:.3f}",
                     "yes" if not falling else "no, at " + ", ".join(falling)])
    text += list_table([18, 24, 24, 14, 20], ["Corner", "Worst DNL (LSB)", "Worst INL (LSB)",
                                              "Endpoint INL (LSB)", "Monotonic"], rows) + "\n"

    # each corner over temperature
    for number, (name, record) in enumerate(records.items(), start=2):
        text += title(f"2.{number} {name} ({record['vdd']:g} V)", "-") + "\n"
        text += paragraph(f"The code line at {name} is given below at each temperature, with the least and "
                          "greatest of its 15 steps.")
        rows = []
        for line in record["linearity"]:
            rows.append([f"{line['temp']:g}", f"{line['core_ua']:.3f}", f"{line['currents_ua'][0]:.3f}",
                         f"{line['currents_ua'][8]:.3f}", f"{line['currents_ua'][-1]:.3f}",
                         f"{min(line['steps_na']):.1f} to {max(line['steps_na']):.1f}",
                         f"{worst(line['dnl_lsb']):+.3f}", f"{worst(line['inl_lsb']):+.3f}",
                         "yes" if line["monotonic"] else "no"])
        text += list_table([8, 11, 11, 11, 11, 16, 10, 10, 12],
                           ["Temp (C)", "Core (uA)", "Code 0 (uA)", "Code 8 (uA)", "Code 15 (uA)",
                            "Steps (nA)", "DNL (LSB)", "INL (LSB)", "Monotonic"], rows) + "\n"

    # every code at the corner's own temperature
    number = len(records) + 2
    text += title(f"2.{number} Every code", "-") + "\n"
    text += paragraph("The mean output current of each code at each corner's own temperature is given below, "
                      "with the DNL of the step from that code to the next.")
    header = ["Code"] + [f"{name} (uA)" for name in records] + [f"{name} DNL" for name in records]
    rows = []
    for code in range(16):
        row = [str(code)]
        for record in records.values():
            line = own_temperature(record)
            row.append(f"{line['currents_ua'][code]:.3f}")
        for record in records.values():
            line = own_temperature(record)
            row.append(f"{line['dnl_lsb'][code]:+.3f}" if code < 15 else "")
        rows.append(row)
    text += list_table([6] + [9] * (2 * len(records)), header, rows) + "\n"
    return text


def own_temperature(record):
    return next(line for line in record["linearity"] if line["temp"] == record["temp"])


def mismatch_section(records, transistors):
    text = title("3 Mismatch sample", "=") + "\n"
    samples = {(name, sample["temp"]): sample for name, record in records.items() for sample in record["mismatch"]}
    if not samples:
        return text + paragraph("No corner gave a mismatch sample.")
    first = next(iter(samples.values()))
    text += paragraph(
        f"Each corner draws {first['samples']} samples with seed {first['seed']}, at {TRIM_TEMP} C, where the "
        "trim code is chosen, and at its own temperature where that differs. Each matched device gets a threshold "
        "shift of Pelgrom sigma, the kit's constant over the root of its gate area, and a series stack counts "
        "its whole area. Every block is taken at its drawn sizes, which equal the schematic's, "
        "read from the cell netlists. The shifts reach the outputs through the model: M1's through "
        "the loop factor, the core's pfet pair through M1, the unit leg into D through the gate line, each trim "
        "leg by its share of ITRIM, and each output device against the reference device. The gm/I of each "
        "mirror device comes from block runs at the corner and temperature with the gate line moved by 2 mV or "
        "the reference current by 1 %. Cascodes, switches and the follower are left out, as is any mismatch "
        "other than the threshold's.")

    # sigmas
    text += title("3.1 Device sigmas", "-") + "\n"
    text += paragraph("The threshold sigmas of the matched groups are given below.")
    groups = [("m1", "core M1"), ("py", "core pfet into Y"), ("pd", "core pfet into D, the unit leg"),
              ("fixed", "trim fixed 76 % leg"), ("bit3", "trim 24 % leg"), ("bit2", "trim 12 % leg, stack of two"),
              ("bit1", "trim 6 % leg, stack of four"), ("bit0", "trim 3 % leg, stack of eight"),
              ("ref", "distribution reference"), ("out0", "each distribution output")]
    text += list_table([60, 20], ["Device", "Sigma (mV)"],
                       [[label, f"{first['sigmas_mv'][key]:.3f}"] for key, label in groups]) + "\n"

    # sensitivities
    text += title("3.2 Sensitivities", "-") + "\n"
    text += paragraph("The gm/I of the mirror devices from the block runs of each corner are given below.")
    rows = []
    for (name, temp), sample in samples.items():
        sens = sample["sensitivities"]
        switched = [sens["gate"][f"bit{j}"] for j in range(4)]
        rows.append([name, f"{temp:g}", f"{sens['unit']:.2f}", f"{sens['gate']['fixed']:.2f}",
                     f"{min(switched):.2f} to {max(switched):.2f}", f"{sens['distribution']:.2f}"])
    text += list_table([18, 10, 16, 16, 22, 18], ["Corner", "Temp (C)", "Unit leg (1/V)", "Fixed leg (1/V)",
                                                  "Switched legs (1/V)", "Output device (1/V)"], rows) + "\n"

    # before trim
    text += title("3.3 Before trim", "-") + "\n"
    text += paragraph(
        "The spread at code 8 is given below. The pair figure is the statistic of the specification's mismatch "
        "row, the sigma of (I0 - I3) over their mean. The single-output figure is the sigma of one output over "
        "its mean, split further into the share of each block's devices alone. The core and trim DAC shares "
        "are common to the four outputs, so the pair figure holds only the distribution's.")
    rows = []
    for (name, temp), sample in samples.items():
        group = sample["code8_sigma_by_group_pct"]
        rows.append([name, f"{temp:g}", f"{sample['pair_sigma_pct']:.3f}", f"{sample['code8_sigma_pct']:.2f}",
                     f"{group['core']:.2f}", f"{group['trim']:.2f}", f"{group['distribution']:.2f}"])
    text += list_table([18, 10, 14, 14, 14, 14, 16],
                       ["Corner", "Temp (C)", "Pair sigma (%)", "One output (%)", "Core (%)", "Trim DAC (%)",
                        "Distribution (%)"], rows) + "\n"

    # after trim
    text += title("3.4 After trim", "-") + "\n"
    text += paragraph(
        f"Each sample makes its own code search at {TRIM_TEMP} C on the mean of its four outputs, and the spread "
        "of the trimmed outputs is given below. The search takes out the common core and trim DAC errors apart "
        "from the quantization, which is up to half a step, so the trimmed sigma is mostly that quantization. "
        "The last column counts the samples with any output outside 9.5 to 10.5 uA, the specification's "
        "trimmed range.")
    rows = []
    for (name, temp), sample in samples.items():
        if temp != TRIM_TEMP:
            continue
        rows.append([name, f"{sample['codes'][0]} to {sample['codes'][1]}", f"{sample['trimmed_mean_ua']:.3f}",
                     f"{sample['trimmed_sigma_pct']:.2f}",
                     f"{sample['trimmed_least_ua']:.3f} to {sample['trimmed_greatest_ua']:.3f}",
                     f"{sample['trimmed_outside']} of {sample['samples']}"])
    text += list_table([18, 12, 14, 14, 24, 18], ["Corner", "Codes", "Mean (uA)", "Sigma (%)", "Range (uA)",
                                                  "Outside the range"], rows) + "\n"
    ends = [row[0] for row in rows if row[1].startswith("0 ") or row[1].endswith(" 15")]
    if ends:
        text += paragraph(f"Some samples choose an end code of the trim range at {', '.join(ends)}, so a larger "
                          "error there could not be trimmed out.")

    # transistors
    text += title("3.5 Against the transistors", "-") + "\n"
    model = samples.get(("tt", TRIM_TEMP))
    if transistors is None or model is None:
        return text + paragraph("The comparison could not be made: the transistors' mismatch run or the model's "
                                "tt sample is missing.")
    difference = model["pair_sigma_pct"] / transistors["value"] - 1
    text += paragraph("The pair sigma of the model at tt is compared below with the mismatch row of the "
                      "transistors, whose samples draw every device from the kit's mismatch models with fixed "
                      "seeds.")
    text += list_table([40, 20, 40], ["Source", "Pair sigma (%)", "Samples"], [
        ["model, tt", f"{model['pair_sigma_pct']:.3f}", f"{model['samples']}, seed {model['seed']}"],
        ["model, root two times gm/I times sigma", f"{model['pair_sigma_sqrt2_pct']:.3f}", "none, closed form"],
        ["transistors, tt", f"{transistors['value']:.3f}", transistors["where"]],
    ]) + "\n"

    # A sigma taken from n samples has a relative spread of about 1 / sqrt(2 (n - 1)).
    count = int(re.search(r"(\d+) samples", transistors["where"]).group(1))
    spread = 1 / (2 * (count - 1)) ** 0.5
    verdict = "within" if abs(difference) <= spread else "outside"
    text += paragraph(f"The model differs from the transistors by {100 * difference:+.1f} %, {verdict} the "
                      f"{100 * spread:.0f} % statistical spread of a sigma taken from {count} samples.")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--transistors", type=Path, default=ROOT / "build" / "records_mismatch")
    parser.add_argument("--model-command", required=True)
    parser.add_argument("--mismatch-command", required=True)
    args = parser.parse_args()

    records, failed = read_records(args.records)
    transistors = read_transistors(args.transistors)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    text = ("..\n   Generated by doc/records_model.py from the runs of section 1 (make records).\n"
            "   Edit the generator, not this file.\n\n")
    text += "=" * 26 + "\n" + "dapple-bias model records\n" + "=" * 26 + "\n\n"
    text += paragraph("These are the records of the error model too long for CI: the trim DAC's code line at "
                      "every code and temperature of each corner, and a large mismatch sample of the outputs. "
                      "They only record, and no row of the specification is judged here.")
    text += runs_section(records, failed, transistors, args.model_command, args.mismatch_command, commit) + "\n"
    text += linearity_section(records) + "\n"
    text += mismatch_section(records, transistors)
    OUT.write_text(text)
    print(f"records_model: wrote {OUT.relative_to(ROOT)}")
    if failed or transistors is None:
        sys.exit("records_model: runs missing, see section 1 of the output")


if __name__ == "__main__":
    main()
