# ---------------------------------------------------------------
# trim.py   trim DAC code transfer and the code search
# ---------------------------------------------------------------
import numpy as np

from measure.table import MeasureError

CODES = 16
FIXED = 0.76
STEP = 0.03


def nominal_ratio(code):
    return FIXED + STEP * np.asarray(code)


def step_errors(codes, itrim, iunit):
    """e_code = ITRIM / I_unit - (0.76 + 0.03 code), one entry a code."""
    codes = np.asarray(codes)
    if sorted(codes.tolist()) != list(range(CODES)):
        raise MeasureError(f"trim codes must be 0..{CODES - 1}, each exactly once")
    itrim, iunit = np.asarray(itrim, float), np.asarray(iunit, float)
    if np.any(itrim <= 0) or np.any(iunit <= 0):
        raise MeasureError("trim block: leg current not positive")
    errors = np.empty(CODES)
    errors[codes] = itrim / iunit - nominal_ratio(codes)
    return errors


def code_ratio(code, e_code):
    return nominal_ratio(code) + e_code[code]


def search(mean_ua, target_ua=10.0):
    """Code whose mean output is nearest the target; a tie goes to the lower code."""
    mean_ua = np.asarray(mean_ua, float)
    if mean_ua.shape != (CODES,) or np.any(mean_ua <= 0):
        raise MeasureError("code search needs a positive mean current at every code")
    return int(np.argmin(np.abs(mean_ua - target_ua)))
