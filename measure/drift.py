# ---------------------------------------------------------------
# drift.py   output current drift over temperature
# ---------------------------------------------------------------
import numpy as np

from measure.table import MeasureError, read_table

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
COLD, ROOM, HOT = -20, 27, 85
TABLE_TEMPERATURES = [-20, -5, 10, 25, 27, 40, 55, 70, 85]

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
