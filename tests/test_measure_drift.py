# ---------------------------------------------------------------
# test_measure_drift.py   drift over temperature figures
# ---------------------------------------------------------------
import pytest

from measure.drift import SCALE, read_sweep, summary
from measure.table import MeasureError

TEMPERATURES = [-20, -5, 10, 25, 27, 40, 55, 70, 85]


def write(tmp_path, rows):
    path = tmp_path / "drift.dat"
    lines = [f"{SCALE} iout0 iout1 iout2 iout3"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def linear(temperature, slope=-0.002, spread=0.0):
    current = 10e-6 * (1 + slope * (temperature - 27))
    return [temperature, current, current, current + spread, current - spread]


def test_linear_fall(tmp_path):
    # -0.2% per degree over 105 C is -21% and -2000 ppm/C of the 27 C current
    temperatures, currents = read_sweep(write(tmp_path, [linear(t, spread=1e-9) for t in TEMPERATURES]))
    figures = summary(temperatures, currents)
    assert figures["iout_ua"] == pytest.approx(10.0)
    assert figures["drift_pct"] == pytest.approx(-21.0)
    assert figures["drift_ppm_c"] == pytest.approx(-2000.0)
    assert figures["monotonic"]


def test_bowed_curve_is_not_monotonic(tmp_path):
    rows = [linear(t, slope=-0.002 if t < 40 else 0.002) for t in TEMPERATURES]
    temperatures, currents = read_sweep(write(tmp_path, rows))
    assert not summary(temperatures, currents)["monotonic"]


@pytest.mark.parametrize("rows, message", [
    ([linear(t) for t in TEMPERATURES if t != 27], "rows"),
    ([linear(t) for t in [-20, -5, 10, 25, 26, 40, 55, 70, 85]], "no point at 27 C"),
    ([linear(t) for t in [-20, -5, 10, 25, 27, 40, 55, 70, 80]], "no point at 85 C"),
    ([linear(t) for t in reversed(TEMPERATURES)], "not rising"),
    ([linear(t, slope=-0.02) for t in TEMPERATURES], "not positive"),
])
def test_unusable_sweep_fails(tmp_path, rows, message):
    with pytest.raises(MeasureError, match=message):
        read_sweep(write(tmp_path, rows))
