# ---------------------------------------------------------------
# records.py   model trim linearity and mismatch sample, one corner
# ---------------------------------------------------------------
import datetime
import json
import os
from pathlib import Path

import numpy as np

from measure.table import MeasureError, print_figure, run
from model import blocks, linearity, mismatch, output, trim

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-20, -5, 10, 25, 27, 40, 55, 70, 85)
SAMPLES = 2000
SEED = 1
TRIM_TEMP = 27


def code_line(p):
    """Mean output current of each code at 0.9 V and the corner's supply, with the unit current."""
    currents = np.array([np.mean([output.output_current(p, code, output.VOUT_NOMINAL, p.vdd_c, k)
                                  for k in range(output.OUTPUTS)]) for code in range(trim.CODES)])
    return currents, p.current * (1 + np.mean(p.e_mirror))


def linearity_record(p):
    currents, unit = code_line(p)
    return {
        "temp": p.temp,
        "core_ua": 1e6 * p.current,
        "unit_ua": 1e6 * unit,
        "currents_ua": (1e6 * currents).tolist(),
        "steps_na": (1e9 * linearity.steps(currents)).tolist(),
        "dnl_lsb": linearity.dnl(currents, unit).tolist(),
        "inl_lsb": linearity.inl(currents, unit).tolist(),
        "inl_endpoint_lsb": linearity.inl_endpoint(currents, unit).tolist(),
        "monotonic": linearity.monotonic(currents),
    }


def mismatch_record(p, sens, sigmas):
    u = mismatch.draw(sigmas, SAMPLES, SEED)
    sample = mismatch.currents(p, sens, u)
    codes, trimmed = mismatch.trimmed(sample)
    at_code8 = 1e6 * sample[:, 8, :]

    # output sigma at code 8 from each group of devices alone
    groups = {"core": ["m1", "py", "pd"], "trim": list(mismatch.LEGS),
              "distribution": ["ref"] + [f"out{k}" for k in range(output.OUTPUTS)]}
    shares = {}
    for group, names in groups.items():
        alone = {name: (value if name in names else np.zeros(SAMPLES)) for name, value in u.items()}
        part = 1e6 * mismatch.currents(p, sens, alone)[:, 8, :]
        shares[group] = float(100 * np.std(part[:, 0], ddof=1) / np.mean(part[:, 0]))

    inside = np.all((trimmed >= 9.5) & (trimmed <= 10.5), axis=1)
    return {
        "temp": p.temp,
        "samples": SAMPLES,
        "seed": SEED,
        "sigmas_mv": {name: 1e3 * value for name, value in sigmas.items()},
        "sensitivities": sens,
        "pair_sigma_pct": float(np.std(mismatch.pair_pct(sample), ddof=1)),
        "pair_sigma_sqrt2_pct": float(100 * np.sqrt(2) * sens["distribution"] * sigmas["out0"]),
        "code8_mean_ua": float(at_code8.mean()),
        "code8_sigma_pct": float(100 * np.std(at_code8[:, 0], ddof=1) / np.mean(at_code8[:, 0])),
        "code8_sigma_by_group_pct": shares,
        "codes": [int(codes.min()), int(codes.max())],
        "trimmed_mean_ua": float(trimmed.mean()),
        "trimmed_sigma_pct": float(100 * np.std(trimmed, ddof=1) / np.mean(trimmed)),
        "trimmed_least_ua": float(trimmed.min()),
        "trimmed_greatest_ua": float(trimmed.max()),
        "trimmed_outside": int(np.count_nonzero(~inside)),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    if corner_temp not in TEMPERATURES:
        raise MeasureError(f"the corner's {corner_temp} C is not among the record's temperatures")
    record = {"corner": os.environ["SIGNOFF_CORNER"], "vdd": vdd, "temp": corner_temp,
              "started": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
              "linearity": []}

    # block runs and the code line at each temperature
    parameters = {}
    for temp in TEMPERATURES:
        run_folder = folder / f"temp_{temp:+d}"
        run_folder.mkdir(exist_ok=True)
        blocks.run_blocks(run_folder, header, netlist, vdd, temp)
        p = blocks.parameters(run_folder, vdd, temp)
        p.write(run_folder / "model_params.json")
        parameters[temp] = (run_folder, p)
        record["linearity"].append(linearity_record(p))

    # mismatch sample at the trim temperature and the corner's own
    sigmas = mismatch.device_sigmas(ROOT / "cells")
    record["mismatch"] = []
    for temp in sorted({TRIM_TEMP, corner_temp}):
        run_folder, p = parameters[temp]
        sens = mismatch.sensitivities(run_folder, header, netlist, vdd, temp)
        record["mismatch"].append(mismatch_record(p, sens, sigmas))
    samples = {sample["temp"]: sample for sample in record["mismatch"]}
    record["finished"] = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    (folder / "records.json").write_text(json.dumps(record, indent=2) + "\n")

    # figures
    lines = record["linearity"]
    print_figure("dnl_lsb", max(max(abs(v) for v in line["dnl_lsb"]) for line in lines))
    print_figure("inl_lsb", max(max(abs(v) for v in line["inl_lsb"]) for line in lines))
    print_figure("monotonic", float(all(line["monotonic"] for line in lines)))
    print_figure("pair_pct", samples[corner_temp]["pair_sigma_pct"])
    print_figure("trimmed_pct", samples[TRIM_TEMP]["trimmed_sigma_pct"])


if __name__ == "__main__":
    run(main, "records")
