# ---------------------------------------------------------------
# measure_settle_generate.py   writes the settle test waveforms
# ---------------------------------------------------------------
from pathlib import Path

import numpy as np

T0 = 1e-6
STOP = 15.25e-6
LONG_STOP = 25.3e-6    # long enough to bound a dead output
STEP = 20e-9
LATE = 6e-6
LEAKAGE = 0.16e-9


def from_above(t):
    return 10e-6 * (1 + 0.5 * np.exp(-(t - T0) / 1e-6))


def from_below(t):
    return 9.5e-6 * (1 - 0.3 * np.exp(-(t - T0) / 0.5e-6))


def before_t0(t):
    return 10.5e-6 * (1 + 0.4 * np.exp(-t / 0.1e-6))


def with_ripple(t):
    return 11e-6 * (1 + 0.2 * np.exp(-(t - T0) / 1e-6)) + 0.05e-6 * np.sin(2 * np.pi * 1e6 * t)


def half_from_above(t):
    return from_above(t) / 2


def dead(t):
    return np.full_like(t, LEAKAGE)


def starts_late(t):
    # power-down leakage until LATE, then a first-order rise to 10 uA
    return np.where(t < LATE, LEAKAGE, 10e-6 * (1 - np.exp(-(t - LATE) / 0.5e-6)))


def ramped(shape, t):
    # the outputs that start after the ramp rise from zero while VDD ramps
    return np.where(t < T0, shape(T0) * t / T0, shape(t))


def write(path, outputs, output_range=0, stop=STOP):
    time = np.arange(round(stop / STEP) + 1) * STEP
    columns = {
        "time": time,
        "t0": np.full_like(time, T0),
        "range": np.full_like(time, output_range),
    }
    for k, output in enumerate(outputs):
        columns[f"iout{k}"] = output(time)
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(f"{name:<16}" for name in columns).rstrip()]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    folder = Path(__file__).parent
    four = [lambda t: ramped(from_above, t), lambda t: ramped(from_below, t), before_t0,
            lambda t: ramped(with_ripple, t)]
    write(folder / "measure_settle_four.txt", four)
    write(folder / "measure_settle_dead.txt", four[:2] + [dead] + four[3:], stop=LONG_STOP)

    # a 5 uA output holds the floor of range 0 and fails that of range 1
    late = [lambda t: ramped(from_above, t), starts_late, lambda t: ramped(half_from_above, t),
            lambda t: ramped(from_below, t)]
    write(folder / "measure_settle_late.txt", late)
    write(folder / "measure_settle_late_high.txt", late, output_range=1, stop=LONG_STOP)
