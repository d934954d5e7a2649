# ---------------------------------------------------------------
# output.py   output current equation and its parameters
# ---------------------------------------------------------------
import json
from dataclasses import asdict, dataclass, field

import numpy as np

from measure.table import MeasureError
from model import trim

OUTPUTS = 4
VOUT_NOMINAL = 0.9


@dataclass
class Parameters:
    current: float                  # core current I, A
    vdd_c: float                    # supply of the block runs, V
    e_code: list                    # trim step error of each code
    e_mirror: list                  # error of each output mirror
    e_range: list                   # error of each second-range pair against its first
    lam: float                      # output slope, 1/V about 0.9 V
    s: float                        # supply coefficient, 1/V about vdd_c
    temp: float = 27.0
    detail: dict = field(default_factory=dict)

    def write(self, path):
        path.write_text(json.dumps(asdict(self), indent=2) + "\n")

    @classmethod
    def read(cls, path):
        return cls(**json.loads(path.read_text()))


def output_current(p, code, vout, vdd, k, range_pin=0):
    """I_OUT,k = I (0.76 + 0.03 code + e_code)(1 + e_mirror,k)(1 + RANGE (1 + e_range,k))
    (1 + lambda (V_OUT - 0.9))(1 + s (VDD - VDD_c))"""
    if range_pin not in (0, 1):
        raise MeasureError(f"RANGE must be 0 or 1, not {range_pin}")
    return (p.current
            * trim.code_ratio(code, np.asarray(p.e_code))
            * (1 + p.e_mirror[k])
            * (1 + range_pin * (1 + p.e_range[k]))
            * (1 + p.lam * (vout - VOUT_NOMINAL))
            * (1 + p.s * (vdd - p.vdd_c)))


def range_errors(low, high):
    """e_range,k = I_high,k / I_low,k - 2, both at the same held references."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != (OUTPUTS,) or high.shape != (OUTPUTS,):
        raise MeasureError(f"second range needs {OUTPUTS} outputs in each range")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("second range: current not finite")
    if np.any(low <= 0) or np.any(high <= 0):
        raise MeasureError("second range: output current not positive")
    return (high / low - 2).tolist()


def trimmed(p, target_ua=10.0):
    """The model's own code search at 0.9 V and the corner's supply."""
    currents = np.array([[output_current(p, code, VOUT_NOMINAL, p.vdd_c, k) for k in range(OUTPUTS)]
                         for code in range(trim.CODES)]) * 1e6
    code = trim.search(currents.mean(axis=1), target_ua)
    return code, currents[code]


def slope_about(x, y, x0, y0):
    """Least-squares slope of y / y0 - 1 against x - x0, through (x0, y0)."""
    dx = np.asarray(x, float) - x0
    dy = np.asarray(y, float) / y0 - 1
    if np.sum(dx * dx) == 0:
        raise MeasureError("no spread in the swept variable")
    return float(np.sum(dx * dy) / np.sum(dx * dx))


def channel_length_modulation(vout, iout):
    """lambda of one output swept from 0.4 V to VDD, about its current at 0.9 V."""
    vout, iout = np.asarray(vout, float), np.asarray(iout, float)
    if np.any(iout <= 0):
        raise MeasureError("swept output current not positive")
    if vout.min() > 0.4 + 1e-9 or vout.max() < 1.5:
        raise MeasureError("output sweep must cover 0.4 V to VDD")
    i_nominal = float(np.interp(VOUT_NOMINAL, vout, iout))
    return slope_about(vout, iout, VOUT_NOMINAL, i_nominal)


def supply_coefficient(vdd, value, vdd_c):
    """s of one block from its figure at each supply, about vdd_c."""
    vdd, value = np.asarray(vdd, float), np.asarray(value, float)
    at_corner = np.isclose(vdd, vdd_c)
    if not at_corner.any():
        raise MeasureError(f"no block run at the corner's supply {vdd_c} V")
    return slope_about(vdd, value, vdd_c, float(value[at_corner][0]))
