# ---------------------------------------------------------------
# core.py   core current from I R = Vgs1(I)
# ---------------------------------------------------------------
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from measure.table import MeasureError


def resistance(vx, ix):
    """R(V) of the resistor chain, V / I at each forced voltage."""
    vx, ix = np.asarray(vx, float), np.asarray(ix, float)
    if np.any(ix <= 0) or np.any(vx <= 0):
        raise MeasureError("resistor chain: voltage and current must be positive")
    if np.any(np.diff(vx) <= 0):
        raise MeasureError("resistor chain: voltages must rise")
    return PchipInterpolator(vx, vx / ix, extrapolate=False)


def gate_voltage(vgs, drain_current):
    """Vgs1(I) of M1, interpolated in log I over its simulated transfer."""
    vgs, drain_current = np.asarray(vgs, float), np.asarray(drain_current, float)
    if np.any(drain_current <= 0):
        raise MeasureError("M1 transfer: drain current not positive")
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(drain_current) <= 0):
        raise MeasureError("M1 transfer: current must rise with the gate voltage")
    return PchipInterpolator(np.log(drain_current), vgs, extrapolate=False)


def core_current(vgs, drain_current, vx, ix):
    """Solve I R(Vgs1(I)) = Vgs1(I); return I, Vgs1(I), R and gm1 R."""
    vgs1 = gate_voltage(vgs, drain_current)
    chain = resistance(vx, ix)

    # bracket where both tables hold
    currents = np.geomspace(drain_current[0], drain_current[-1], 400)
    voltages = vgs1(np.log(currents))
    inside = currents[(voltages >= vx[0]) & (voltages <= vx[-1])]
    if len(inside) < 2:
        raise MeasureError("M1 transfer and resistor chain share no voltage range")
    low, high = inside[0], inside[-1]

    def balance(log_current):
        voltage = vgs1(log_current)
        return np.exp(log_current) * chain(voltage) - voltage

    if balance(np.log(low)) * balance(np.log(high)) > 0:
        raise MeasureError("I R = Vgs1(I) has no root inside the simulated range")
    log_current = brentq(balance, np.log(low), np.log(high), xtol=1e-12)
    current = float(np.exp(log_current))
    voltage = float(vgs1(log_current))
    ohms = float(chain(voltage))

    # gm1 = dI/dVgs = I / (dVgs/dlnI)
    gm1 = current / float(vgs1.derivative()(log_current))
    return current, voltage, ohms, gm1 * ohms


def loop_factor(gm1_r):
    """Gain of a threshold or resistor step on I inside the loop."""
    return 1.0 / (1.0 - 1.0 / gm1_r)
