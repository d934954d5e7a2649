# ---------------------------------------------------------------
# test_measure_step.py   disturbance and settling after a pin step
# ---------------------------------------------------------------
import numpy as np
import pytest

from measure.step import beyond, largest, measure

T0 = 6e-6
STOP = 30e-6


def grid():
    # 0.25 ns steps over the surge, 10 ns elsewhere
    fine = T0 + np.arange(0, 200) * 0.25e-9
    coarse = np.arange(round(STOP / 10e-9) + 1) * 10e-9
    return np.union1d(coarse, fine)


def write(path, columns):
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(f"{name:<16}" for name in columns).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def bump(time, height, at, width=0.1e-6):
    return height * np.exp(-0.5 * ((time - at) / width) ** 2)


def stepped(time, start, final, after):
    return np.where(time <= T0, start, final + after)


def table(tmp_path, outputs, name="step.txt", output_range=0):
    time = grid()
    columns = {"time": time, "t0": np.full_like(time, T0), "range": np.full_like(time, output_range)}
    for k, make in enumerate(outputs):
        columns[f"iout{k}"] = make(time)
    return write(tmp_path / name, columns)


def known(time):
    # 20% overshoot decaying over 1 us, and a 30 uA surge 2 ns after the edge
    since = np.clip(time - T0, 0, None)
    surge = np.clip(1 - np.abs(since - 2e-9) / 2e-9, 0, None) * 30e-6
    return stepped(time, 10e-6, 20e-6, 4e-6 * np.exp(-since / 1e-6) + surge)


def falling(time):
    # 20 to 10 uA, with a dip 20% below the final current
    since = np.clip(time - T0, 0, None)
    return stepped(time, 20e-6, 10e-6, -2e-6 * np.exp(-since / 0.5e-6))


def plain(time):
    # first order from start to final, no excursion
    since = np.clip(time - T0, 0, None)
    return stepped(time, 10e-6, 20e-6, -10e-6 * np.exp(-since / 0.5e-6))


def test_known_answers(tmp_path, measure_tool):
    result = measure_tool("step", table(tmp_path, [known, falling, plain, known]))
    assert result.returncode == 0, result.stderr
    assert result.values("start_ua") == pytest.approx([10, 20, 10, 10], abs=1e-6)
    assert result.values("final_ua") == pytest.approx([20, 10, 20, 20], abs=1e-6)
    # largest at the surge's peak and at the first point after the edge
    surge = 100 * (30e-6 + 4e-6 * np.exp(-2e-9 / 1e-6)) / 20e-6
    dip = -20 * np.exp(-0.25e-9 / 0.5e-6)
    assert result.values("disturbance_pct") == pytest.approx([surge, dip, 0, surge], abs=1e-3)
    assert result.values("excursion_pct") == pytest.approx(
        [20 * np.exp(-0.02), -20 * np.exp(-0.04), 0, 20 * np.exp(-0.02)], abs=1e-3)

    # 1% band: 4 uA e^(-t/1 us) = 0.2 uA, 2 uA e^(-t/0.5 us) = 0.1 uA, 10 uA e^(-t/0.5 us) = 0.2 uA
    assert result.values("settle_us") == pytest.approx(
        [np.log(20), 0.5 * np.log(20), 0.5 * np.log(50), np.log(20)], abs=0.005)


def test_no_surge_window(tmp_path, measure_tool):
    result = measure_tool("step", table(tmp_path, [known] * 4), "--surge", "0")
    assert result.returncode == 0, result.stderr
    surge = 100 * (30e-6 + 4e-6 * np.exp(-2e-9 / 1e-6)) / 20e-6
    assert result.values("excursion_pct") == pytest.approx([surge] * 4, abs=1e-3)


def test_worst_of_rise_and_dip_in_both_orders(tmp_path):
    # a small step, 9.5 to 10 uA, with a rise above 10 uA and a dip below 9.5 uA
    def output(rise, dip, rise_first):
        first, second = (T0 + 1e-6, T0 + 3e-6) if rise_first else (T0 + 3e-6, T0 + 1e-6)
        return lambda time: stepped(time, 9.5e-6, 10e-6,
                                    bump(time, rise, first) - bump(time, 0.5e-6 + dip, second))

    outputs = [output(0.3e-6, 0.5e-6, True), output(0.5e-6, 0.3e-6, True),
               output(0.3e-6, 0.5e-6, False), output(0.5e-6, 0.3e-6, False)]
    figures = measure(table(tmp_path, outputs), 1e-6, 5, 1.0, 20e-9)
    assert [figure["excursion_pct"] for figure in figures] == pytest.approx([-5, 5, -5, 5], abs=1e-3)
    assert [figure["disturbance_pct"] for figure in figures] == pytest.approx([-5, 5, -5, 5], abs=1e-3)


def test_beyond_and_largest():
    values = np.array([9.0, 10.5, 12.0, 13.0, 8.0])
    assert beyond(values, 10.0, 12.0).tolist() == [-1.0, 0.0, 0.0, 1.0, -2.0]
    assert largest(np.array([1.0, -2.0, 1.5])) == -2.0
    assert largest(np.array([2.0, -1.0])) == 2.0
    assert largest(np.array([])) == 0.0


def test_varying_t0_fails(tmp_path, measure_tool, corrupt):
    path = table(tmp_path, [plain] * 4)
    result = measure_tool("step", corrupt(path, "6.0000000000e-06", "7.0000000000e-06"))
    assert result.returncode != 0
    assert "t0 column is not constant" in result.stderr and result.figures == []


def test_too_few_periods_before_the_step_fails(tmp_path, measure_tool):
    result = measure_tool("step", table(tmp_path, [plain] * 4), "--periods", "7")
    assert result.returncode != 0
    assert "iout0: fewer than 7 ripple periods before the step" in result.stderr


def test_unsettled_output_fails(tmp_path, measure_tool):
    def slow(time):
        return stepped(time, 10e-6, 20e-6, -10e-6 * np.exp(-np.clip(time - T0, 0, None) / 10e-6))

    result = measure_tool("step", table(tmp_path, [plain, plain, slow, plain]))
    assert result.returncode != 0
    assert "iout2" in result.stderr and result.figures == []


@pytest.mark.parametrize("old, new, message", [
    ("t0", "tx", "missing column t0"),
    ("range", "rank", "missing column range"),
    ("iout3", "iout4", "missing column iout3"),
    (" 1.0000000000e-05", " 1.000000000O0e-05", "non-numeric"),
    (" 1.0000000000e-05", " inf", "NaN or infinite"),
])
def test_garbled_input_fails(tmp_path, measure_tool, corrupt, old, new, message):
    result = measure_tool("step", corrupt(table(tmp_path, [plain] * 4), old, new))
    assert result.returncode != 0
    assert message in result.stderr and result.figures == []


def test_final_under_the_floor_fails(tmp_path, measure_tool):
    # 10 to 5 uA holds the floor of range 0 and fails that of range 1
    def halved(time):
        return stepped(time, 10e-6, 5e-6, 5e-6 * np.exp(-np.clip(time - T0, 0, None) / 0.5e-6))

    outputs = [plain, plain, plain, halved]
    low = measure_tool("step", table(tmp_path, outputs, "low.txt"))
    assert low.returncode == 0, low.stderr
    assert low.values("final_ua")[3] == pytest.approx(5, abs=1e-6)

    high = measure_tool("step", table(tmp_path, outputs, "high.txt", output_range=1))
    assert high.returncode != 0
    assert "iout3: final current 5 uA, below 6 uA with range 1" in high.stderr and high.figures == []


def test_sign_flipped_current_fails(tmp_path, measure_tool):
    result = measure_tool("step", table(tmp_path, [plain, lambda time: -plain(time), plain, plain]))
    assert result.returncode != 0
    assert "iout1: final current not positive" in result.stderr


def test_missing_file_fails(tmp_path, measure_tool):
    result = measure_tool("step", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr
