# ---------------------------------------------------------------
# test_measure_drift.py   drift over temperature figures
# ---------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from measure import drift
from measure.drift import (MODEL_TABLE, SCALE, compare_model, read_model_table, read_sweep, summary,
                           write_model_table)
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



# ---------------------------------------------------------------
# Error model against the transistors
# ---------------------------------------------------------------

MODEL_TEMPERATURES = [-20, -5, 27, 55, 85]
CONFIGURATION = Path(__file__).resolve().parent.parent / "benches" / "drift.toml"


def test_model_runs_are_those_the_record_reads():
    rows = tomllib.loads(CONFIGURATION.read_text())["spec"]
    row = next(row for row in rows if row["figure"].startswith("drift_model."))
    assert row["at"]["temp"] == drift.MODEL_TEMPERATURES


def model_rows(temperature, slope=-0.002, offset=0.0):
    # code 8 gives 10 uA at 27 C before the offset
    scale = (1 + offset) * (1 + slope * (temperature - 27))
    return [[10e-6 * (0.76 + 0.03 * code) * scale] * 4 for code in range(16)]


def test_model_table_round_trip(tmp_path):
    path = tmp_path / MODEL_TABLE
    write_model_table(path, -5, model_rows(-5))
    temperature, mean = read_model_table(path, 8)
    assert temperature == -5
    assert mean == pytest.approx(10.0 * (1 + 0.002 * 32))
    assert read_model_table(path, 0)[1] == pytest.approx(7.6 * (1 + 0.002 * 32))


def edit_line(number, old, new):
    def edit(lines):
        assert old in lines[number]
        return lines[:number] + [lines[number].replace(old, new, 1)] + lines[number + 1:]
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "rows"),
    (edit_line(5, "-5 4 ", "-5 3 "), "each once"),
    (edit_line(3, "-5 2 ", "0 2 "), "more than one temperature"),
    (edit_line(9, " 1.064", " -1.064"), "not positive"),
])
def test_unusable_model_table_fails(tmp_path, edit, message):
    path = tmp_path / MODEL_TABLE
    write_model_table(path, -5, model_rows(-5))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_model_table(path, 8)


def test_model_table_needs_every_code(tmp_path):
    with pytest.raises(MeasureError, match="16 codes"):
        write_model_table(tmp_path / MODEL_TABLE, 27, model_rows(27)[:15])


def sweep_mean(tmp_path, slope=-0.002):
    temperatures, currents = read_sweep(write(tmp_path, [linear(t, slope) for t in TEMPERATURES]))
    return temperatures, currents.mean(axis=1)


def test_model_offset_and_drift(tmp_path):
    # 0.5% high at every temperature: the same drift, a flat difference
    temperatures, mean = sweep_mean(tmp_path)
    model = [10.0 * 1.005 * (1 - 0.002 * (t - 27)) for t in MODEL_TEMPERATURES]
    result = compare_model(temperatures, mean, MODEL_TEMPERATURES, model)
    assert result["difference_pct"] == pytest.approx([0.5] * 5)
    assert result["transistors_ua"] == pytest.approx([10.0 * (1 - 0.002 * (t - 27)) for t in MODEL_TEMPERATURES])
    assert result["drift_pct"] == pytest.approx(-21.0)
    assert result["drift_ppm_c"] == pytest.approx(-2000.0)


def test_model_drift_refers_to_its_own_27_c_current(tmp_path):
    # model 1% low at 27 C, falling 0.19% per degree of that current; runs given out of order
    temperatures, mean = sweep_mean(tmp_path)
    order = [85, -20, 27, 55, -5]
    model = [9.9 * (1 - 0.0019 * (t - 27)) for t in order]
    result = compare_model(temperatures, mean, order, model)
    assert list(result["temperatures"]) == MODEL_TEMPERATURES
    assert result["drift_pct"] == pytest.approx(-19.95)
    assert result["drift_ppm_c"] == pytest.approx(-1900.0)
    assert result["difference_pct"][2] == pytest.approx(-1.0)
    at_85 = 9.9 * (1 - 0.0019 * 58) / (10.0 * (1 - 0.002 * 58)) - 1
    assert result["difference_pct"][4] == pytest.approx(100 * at_85)


@pytest.mark.parametrize("model_temperatures, message", [
    ([-20, -5, 55, 85], "no model run at 27 C"),
    ([-20, -5, 27, 55], "no model run at 85 C"),
    ([-20, -5, 27, 27, 85], "two model runs"),
    ([-20, -5, 27, 56, 85], "no single point at 56"),
])
def test_unusable_model_runs_fail(tmp_path, model_temperatures, message):
    temperatures, mean = sweep_mean(tmp_path)
    with pytest.raises(MeasureError, match=message):
        compare_model(temperatures, mean, model_temperatures, [10.0] * len(model_temperatures))
