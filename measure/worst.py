# ---------------------------------------------------------------
# worst.py   worst picks of the model's figures
# ---------------------------------------------------------------
import numpy as np

from measure.table import MeasureError


def positive_currents(values, name):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a table of numbers") from None
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: NaN or infinite value")
    if np.any(array <= 0):
        raise MeasureError(f"{name}: current not positive")
    return array


def agreement(model, transistors):
    """Largest |model / transistors - 1| over every point (rows) and every output (columns)."""
    model = positive_currents(model, "model currents")
    transistors = positive_currents(transistors, "transistor currents")
    if model.ndim != 2 or model.shape != transistors.shape:
        raise MeasureError(f"model {model.shape} and transistors {transistors.shape} "
                           "must be the same table of points by outputs")
    return float(np.max(np.abs(model / transistors - 1)))


def trimmed(currents_ua, target_ua=10.0):
    """The output farthest from the target after the code search, as it is (not its distance)."""
    currents = positive_currents(currents_ua, "trimmed currents")
    if currents.ndim != 1:
        raise MeasureError(f"trimmed currents must be one value an output, not {currents.shape}")
    return float(currents[np.argmax(np.abs(currents - target_ua))])
