# ---------------------------------------------------------------
# linearity.py   trim DAC steps, DNL, INL and monotonicity
# ---------------------------------------------------------------
import numpy as np

from measure.table import MeasureError
from model import trim


def lsb(unit_current):
    """Nominal step: 3 % of the current that the output carries at ratio 1."""
    return trim.STEP * unit_current


def check(currents):
    currents = np.asarray(currents, float)
    if currents.shape != (trim.CODES,):
        raise MeasureError(f"linearity needs one current at each of the {trim.CODES} codes")
    return currents


def steps(currents):
    return np.diff(check(currents))


def dnl(currents, unit_current):
    """Step from code c to c + 1 over the nominal step, less one; 15 entries."""
    return steps(currents) / lsb(unit_current) - 1


def inl(currents, unit_current):
    """Distance from unit (0.76 + 0.03 code), in nominal steps."""
    ideal = unit_current * trim.nominal_ratio(np.arange(trim.CODES))
    return (check(currents) - ideal) / lsb(unit_current)


def inl_endpoint(currents, unit_current):
    """Distance from the straight line through codes 0 and 15, in nominal steps."""
    currents = check(currents)
    line = currents[0] + (currents[-1] - currents[0]) * np.arange(trim.CODES) / (trim.CODES - 1)
    return (currents - line) / lsb(unit_current)


def monotonic(currents):
    return bool(np.all(steps(currents) > 0))
