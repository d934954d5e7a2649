# ---------------------------------------------------------------
# test_measure_wake.py   wake times and power-down currents
# ---------------------------------------------------------------
import numpy as np
import pytest

from measure.table import MeasureError
from measure.wake import edges, measure

STEP = 10e-9
STOP = 80e-6
TAUS = [0.5e-6, 1e-6, 1.5e-6, 2e-6]
OFF = [0.5e-9, 1e-9, 1.5e-9, 2e-9]


def logic(time, changes, start=0):
    """0 or 1 from start, toggling with a 1 ns edge at each of changes."""
    level = np.full_like(time, float(start))
    for at in changes:
        ramp = np.clip((time - at) / 1e-9, 0, 1)
        level = level + ramp * (1 - 2 * level[np.searchsorted(time, at) - 1])
    return level


def write(path, columns):
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(f"{name:<16}" for name in columns).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def table(tmp_path, changes=(10e-6, 40e-6, 50e-6), start=1, scales=(1, 1), stuck=None):
    """PD from start with its changes; each output wakes after a release with its own tau."""
    time = np.arange(round(STOP / STEP) + 1) * STEP
    pd = logic(time, changes, start)
    falls = list(changes[1 - start::2])
    rises = list(changes[start::2])
    columns = {"time": time, "pd": pd, "idd": 2e-9 + 1e-6 * np.sin(2 * np.pi * 1e6 * time)}
    for k in range(4):
        values = np.full_like(time, OFF[k])
        for number, fall in enumerate(falls):
            if k == stuck and number == 1:
                continue
            release = fall + 0.5e-9
            enter = min([rise for rise in rises if rise > fall], default=np.inf)
            inside = (time >= release) & (time < enter)
            tau = scales[number] * TAUS[k]
            values[inside] = 10e-6 - (10e-6 - OFF[k]) * np.exp(-(time[inside] - release) / tau)
        columns[f"iout{k}"] = values
    return write(tmp_path / "wake.txt", columns), [fall + 0.5e-9 for fall in falls]


def test_edges_interpolated():
    time = np.arange(0, 10e-6, 0.25e-9)
    rises, falls = edges(time, logic(time, [2e-6, 5e-6]))
    assert rises == pytest.approx([2e-6 + 0.5e-9], abs=1e-15)
    assert falls == pytest.approx([5e-6 + 0.5e-9], abs=1e-15)


def test_known_wakes_and_currents(tmp_path, measure_tool):
    path, _ = table(tmp_path)
    result = measure_tool("wake", path)
    assert result.returncode == 0, result.stderr
    assert result.values("idd_pd_na") == [pytest.approx(2.0, abs=1e-3)]
    assert result.values("off_na") == pytest.approx([0.5, 1.0, 1.5, 2.0], abs=1e-6)

    # 1% of the final current is reached tau ln(100) after each release
    expected = [1e6 * tau * np.log(100 * (1 - off / 10e-6)) for tau, off in zip(TAUS, OFF)]
    assert result.values("wake_us") == pytest.approx(expected * 2, abs=0.01)


@pytest.mark.parametrize("scales", [(1, 1.5), (1.5, 1)])
def test_each_release_keeps_its_order(tmp_path, scales):
    path, releases = table(tmp_path, scales=scales)
    _, wakes = measure(path, 1e-6, 5, 1.0, 1.0)
    assert [release for release, _ in wakes] == pytest.approx(releases, abs=STEP)
    first, second = (np.array(row) for _, row in wakes)
    assert second / first == pytest.approx(np.full(4, scales[1] / scales[0]), rel=0.01)


def test_released_from_power_up(tmp_path):
    # PD high from the start, released once, as in the held ramp
    path, _ = table(tmp_path, changes=(20e-6,))
    currents, wakes = measure(path, 1e-6, 5, 1.0, 1.0)
    assert len(wakes) == 1
    assert 1e9 * currents[0] == pytest.approx(2.0, abs=1e-3)


def test_output_left_off_fails(tmp_path, measure_tool):
    # iout2 stays in power-down after the second release, as a latched core would
    path, _ = table(tmp_path, stuck=2)
    result = measure_tool("wake", path)
    assert result.returncode != 0
    assert "iout2, release at 5.0005e-05 s" in result.stderr and "never woke" in result.stderr


def test_unsettled_wake_fails(tmp_path):
    # the output still rising when the run ends
    path, _ = table(tmp_path, scales=(1, 20))
    with pytest.raises(MeasureError, match="iout0, release at 5.0005e-05 s: waveform is outside the band"):
        measure(path, 1e-6, 5, 1.0, 1.0)


def test_short_power_down_fails(tmp_path):
    path, _ = table(tmp_path, changes=(5e-6, 8e-6, 40e-6), start=0)
    with pytest.raises(MeasureError, match="shorter than 6 ripple periods"):
        measure(path, 1e-6, 5, 1.0, 1.0)


def test_no_release_fails(tmp_path, measure_tool):
    time = np.arange(0, 20e-6, 10e-9)
    columns = {"time": time, "pd": np.ones_like(time), "idd": np.zeros_like(time)}
    columns.update({f"iout{k}": np.zeros_like(time) for k in range(4)})
    result = measure_tool("wake", write(tmp_path / "held.txt", columns))
    assert result.returncode != 0
    assert "PD never falls" in result.stderr and result.figures == []


@pytest.mark.parametrize("old, new, message", [
    ("pd ", "pdx", "missing column pd"),
    ("idd", "vdd", "missing column idd"),
    (" 1.0000000000e+00", " 1.8000000000e+00", "not a logic level"),
    (" 1.0000000000e+00", " 1.00000000O0e+00", "non-numeric"),
    (" 1.0000000000e+00", " nan", "NaN"),
])
def test_garbled_input_fails(tmp_path, measure_tool, corrupt, old, new, message):
    path, _ = table(tmp_path)
    result = measure_tool("wake", corrupt(path, old, new))
    assert result.returncode != 0
    assert message in result.stderr and result.figures == []


def test_missing_file_fails(tmp_path, measure_tool):
    result = measure_tool("wake", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr
