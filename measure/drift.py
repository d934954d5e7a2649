# ---------------------------------------------------------------
# drift.py   output current drift over temperature
# ---------------------------------------------------------------
import numpy as np

from measure.table import MeasureError, read_table
from model.trim import CODES

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
COLD, ROOM, HOT = -20, 27, 85
TABLE_TEMPERATURES = [-20, -5, 10, 25, 27, 40, 55, 70, 85]

# the model's runs, one for each temperature, and the table each writes
MODEL_TEMPERATURES = [-20, -5, 27, 55, 85]
MODEL_TABLE = "model_drift.dat"

# scale name that wrdata gives a DC temperature sweep
SCALE = "temp-sweep"


def read_sweep(path):
    table = read_table(path, [SCALE] + OUTPUTS, min_rows=len(TABLE_TEMPERATURES))
    temperatures = table[SCALE]
    if np.any(np.diff(temperatures) <= 0):
        raise MeasureError(f"{path}: temperatures not rising")
    for wanted in (COLD, ROOM, HOT):
        if not np.any(np.isclose(temperatures, wanted)):
            raise MeasureError(f"{path}: no point at {wanted} C")

    currents = np.column_stack([table[name] for name in OUTPUTS]) * 1e6
    if np.any(currents <= 0):
        raise MeasureError(f"{path}: output current not positive (sunk current is positive)")
    return temperatures, currents


def at(temperatures, currents, temperature):
    index = np.flatnonzero(np.isclose(temperatures, temperature))
    if index.size != 1:
        raise MeasureError(f"no single point at {temperature} C")
    return currents[index[0]]


def summary(temperatures, currents):
    mean = currents.mean(axis=1)
    room = at(temperatures, mean, ROOM)
    change = (at(temperatures, mean, HOT) - at(temperatures, mean, COLD)) / room
    steps = np.sign(np.diff(mean))
    return {
        "iout_ua": room,
        "drift_pct": 100 * change,
        "drift_ppm_c": 1e6 * change / (HOT - COLD),
        "monotonic": bool(np.all(steps == steps[0])),
    }


# ---------------------------------------------------------------
# Error model against the transistors
# ---------------------------------------------------------------

def write_model_table(path, temperature, currents):
    """One row for each code: the model's four output currents in A."""
    if len(currents) != CODES:
        raise MeasureError(f"model table needs {CODES} codes, got {len(currents)}")
    lines = [" ".join(["temp", "code"] + OUTPUTS)]
    for code, row in enumerate(currents):
        lines.append(f"{temperature:g} {code} " + " ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def read_model_table(path, code):
    """Temperature of one model run and its mean output in uA at code."""
    table = read_table(path, ["temp", "code"] + OUTPUTS, min_rows=CODES)
    if sorted(table["code"].tolist()) != list(range(CODES)):
        raise MeasureError(f"{path}: codes must be 0..{CODES - 1}, each once")
    if np.ptp(table["temp"]) != 0:
        raise MeasureError(f"{path}: more than one temperature")
    row = int(np.flatnonzero(table["code"] == code)[0])
    currents = np.array([table[name][row] for name in OUTPUTS]) * 1e6
    if np.any(currents <= 0):
        raise MeasureError(f"{path}: model output current not positive at code {code}")
    return float(table["temp"][0]), float(currents.mean())


def compare_model(temperatures, mean, model_temperatures, model_mean):
    """Model against the transistors' mean at each model temperature, and the model's drift."""
    order = np.argsort(model_temperatures)
    model_temperatures = np.asarray(model_temperatures, float)[order]
    model_mean = np.asarray(model_mean, float)[order]
    if np.any(np.diff(model_temperatures) == 0):
        raise MeasureError("two model runs at one temperature")
    for wanted in (COLD, ROOM, HOT):
        if not np.any(np.isclose(model_temperatures, wanted)):
            raise MeasureError(f"no model run at {wanted} C")

    transistors = np.array([at(temperatures, mean, t) for t in model_temperatures])
    change = (at(model_temperatures, model_mean, HOT) - at(model_temperatures, model_mean, COLD)) \
        / at(model_temperatures, model_mean, ROOM)
    return {
        "temperatures": model_temperatures,
        "transistors_ua": transistors,
        "model_ua": model_mean,
        "difference_pct": 100 * (model_mean / transistors - 1),
        "drift_pct": 100 * change,
        "drift_ppm_c": 1e6 * change / (HOT - COLD),
    }
