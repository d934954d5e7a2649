# ---------------------------------------------------------------
# test_measure_settle.py   start-up settle time figures
# ---------------------------------------------------------------
import numpy as np
import pytest

from measure.settle import final_value


def test_four_waveforms(cases, measure_tool):
    # the expected times are the last band exits of the analytic waveforms on a 1 ps grid
    result = measure_tool("settle", cases / "measure_settle_four.txt")
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in result.figures] == ["settle_us"] * 4
    above, below, early, ripple = result.values("settle_us")
    assert above == pytest.approx(np.log(50), abs=0.005)
    assert below == pytest.approx(0.5 * np.log(30), abs=0.005)
    assert early == 0
    assert ripple == pytest.approx(3.3771, abs=0.005)


def test_dead_output_gets_the_span(cases, measure_tool):
    # a steady 0.16 nA, the power-down leakage, beside three working outputs
    result = measure_tool("settle", cases / "measure_settle_dead.txt")
    assert result.returncode == 0, result.stderr
    above, below, dead, ripple = result.values("settle_us")
    assert dead == pytest.approx(24.3, abs=1e-6)
    assert above == pytest.approx(np.log(50), abs=0.005)
    assert ripple == pytest.approx(3.3771, abs=0.005)
    assert "iout2: final current 0.00016 uA, under 3 uA with range 0, so it is not running" in result.stderr


def test_dead_output_in_a_short_run_fails(cases, tmp_path, measure_tool):
    # 14 us after t0 is too short to stand for a dead output's settle time
    lines = (cases / "measure_settle_dead.txt").read_text().splitlines()
    path = tmp_path / "short_dead.txt"
    path.write_text("\n".join(lines[:752]) + "\n")
    result = measure_tool("settle", path)
    assert result.returncode != 0
    assert "iout2" in result.stderr and "too short to bound a dead output" in result.stderr
    assert result.figures == []


def test_late_output_gives_its_late_time(cases, measure_tool):
    # output 1 leaks 0.16 nA until 6 us, then rises to 10 uA in 0.5 us
    result = measure_tool("settle", cases / "measure_settle_late.txt")
    assert result.returncode == 0, result.stderr
    settled, late, low, below = result.values("settle_us")
    assert settled == pytest.approx(np.log(50), abs=0.005)
    assert late == pytest.approx(5 + 0.5 * np.log(100), abs=0.005)
    assert low == pytest.approx(np.log(50), abs=0.005)
    assert below == pytest.approx(0.5 * np.log(30), abs=0.005)


def test_floor_follows_the_range(cases, measure_tool):
    # the 5 uA output of the late table holds 3 uA and fails 6 uA
    result = measure_tool("settle", cases / "measure_settle_late_high.txt")
    assert result.returncode == 0, result.stderr
    settled, late, low, below = result.values("settle_us")
    assert low == pytest.approx(24.3, abs=1e-6)
    assert late == pytest.approx(5 + 0.5 * np.log(100), abs=0.005)
    assert "iout2: final current 5 uA, under 6 uA with range 1" in result.stderr


def test_mean_is_time_weighted():
    # a ramp sampled unevenly averages to its midpoint only when weighted by time
    time = np.concatenate((np.linspace(0, 1, 41), np.linspace(1.25, 2, 4)))
    assert final_value(time, time, period=0.4, periods=5) == pytest.approx(1.0, rel=1e-12)


def test_window_is_whole_periods():
    time = np.linspace(0, 7.3e-6, 7301)
    values = 1e-5 + 1e-7 * np.sin(2 * np.pi * 1e6 * time)
    assert final_value(time, values, period=1e-6, periods=5) == pytest.approx(1e-5, rel=1e-7)


def test_unsettled_output_fails(cases, measure_tool):
    result = measure_tool("settle", cases / "measure_settle_unsettled.txt")
    assert result.returncode != 0
    assert "iout3" in result.stderr and result.figures == []


def test_short_run_fails(cases, measure_tool):
    result = measure_tool("settle", cases / "measure_settle_short.txt")
    assert result.returncode != 0
    assert "shorter than 5 ripple periods" in result.stderr


def test_period_option(cases, measure_tool):
    result = measure_tool("settle", cases / "measure_settle_short.txt", "--period", "0.5e-6")
    assert result.returncode == 0, result.stderr
    assert result.values("settle_us") == [0, 0, 0, 0]


def test_varying_t0_fails(cases, measure_tool, corrupt):
    path = corrupt(cases / "measure_settle_unsettled.txt", "1.00000000e-06", "2.00000000e-06")
    result = measure_tool("settle", path)
    assert result.returncode != 0
    assert "t0 column is not constant" in result.stderr


def test_missing_range_fails(cases, measure_tool, corrupt):
    result = measure_tool("settle", corrupt(cases / "measure_settle_four.txt", "range", "rank"))
    assert result.returncode != 0
    assert "missing column range" in result.stderr and result.figures == []


def test_varying_range_fails(cases, measure_tool, corrupt):
    path = corrupt(cases / "measure_settle_late_high.txt", "1.00000000e+00", "0.00000000e+00")
    result = measure_tool("settle", path)
    assert result.returncode != 0
    assert "range column is not constant" in result.stderr and result.figures == []


@pytest.mark.parametrize("level", ["5.00000000e-01", "2.00000000e+00", "-1.00000000e+00"])
def test_range_other_than_0_or_1_fails(cases, tmp_path, measure_tool, level):
    lines = (cases / "measure_settle_short.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = level
    path = tmp_path / "range.txt"
    path.write_text("\n".join([lines[0]] + ["  ".join(row) for row in rows]) + "\n")
    result = measure_tool("settle", path, "--period", "0.5e-6")
    assert result.returncode != 0
    assert "not 0 or 1" in result.stderr and result.figures == []


@pytest.mark.parametrize("old, new", [
    ("iout3", "iout4"),
    (" 1.00500000e-05", " 1.0050000Oe-05"),
    (" 1.00500000e-05", " nan"),
])
def test_garbled_input_fails(cases, measure_tool, corrupt, old, new):
    result = measure_tool("settle", corrupt(cases / "measure_settle_unsettled.txt", old, new))
    assert result.returncode != 0
    assert result.figures == []


def test_missing_file_fails(tmp_path, measure_tool):
    result = measure_tool("settle", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr
