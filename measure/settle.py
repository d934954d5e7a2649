# ---------------------------------------------------------------
# settle.py   start-up settle time of each output
# ---------------------------------------------------------------
import argparse
import sys

import numpy as np

from measure.table import MeasureError, print_figure, read_table, run

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]

# least final current of a working output, by range
FLOOR = {0: 3e-6, 1: 6e-6}

# A dead output is steady, so it would read as settled at once. It is given
# the whole span of the run after t0 instead, a lower bound of its settle
# time, and that span must be at least twice the 10 us start-up limit.
LEAST_SPAN = 20e-6


def window_mean(time, values, start, stop):
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return area / (stop - start)


def final_value(time, values, period, periods):
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise MeasureError(f"run of {stop - time[0]:.4g} s is shorter than {periods} ripple periods")
    if np.count_nonzero(time >= start) < 2 * periods:
        raise MeasureError("fewer than two samples per ripple period in the averaging window")
    return window_mean(time, values, start, stop)


def settle_time(time, values, final, band_frac):
    if final == 0:
        raise MeasureError("final value is zero, so the band is empty")
    band = band_frac * abs(final)
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError("waveform is outside the band at the end of the run")
    if not outside.any():
        return time[0]

    # interpolate the last exit from the band
    k = np.flatnonzero(outside)[-1]
    level = final + band if values[k] > final else final - band
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def is_running(final, output_range):
    return final >= FLOOR[output_range]


def read_run(path):
    """The table of one run, its time, its constant t0 and its output range."""
    table = read_table(path, ["time", "t0", "range"] + OUTPUTS, min_rows=2)
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    t0 = table["t0"][0]
    if np.any(table["t0"] != t0):
        raise MeasureError("t0 column is not constant")
    level = table["range"][0]
    if np.any(table["range"] != level):
        raise MeasureError("range column is not constant")
    if level not in FLOOR:
        raise MeasureError(f"range is {level:g}, not 0 or 1")
    return table, time, t0, int(level)


def measure(path, period, periods, band_pct):
    table, time, t0, output_range = read_run(path)
    span = time[-1] - t0

    figures = []
    for name in OUTPUTS:
        values = table[name]
        try:
            final = final_value(time, values, period, periods)
            if is_running(final, output_range):
                figures.append(max(0.0, settle_time(time, values, final, band_pct / 100) - t0) * 1e6)
                continue
            floor = FLOOR[output_range]
            if span < LEAST_SPAN:
                raise MeasureError(f"final current {1e6 * final:.4g} uA, under {1e6 * floor:.4g} uA, "
                                   f"and the run covers only {1e6 * span:.4g} us after t0, too short to "
                                   f"bound a dead output")
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        print(f"settle: {name}: final current {1e6 * final:.4g} uA, under {1e6 * floor:.4g} uA with range "
              f"{output_range}, so it is not running; given the {1e6 * span:.4g} us that the run covers "
              f"after t0", file=sys.stderr)
        figures.append(span * 1e6)
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle")
    parser.add_argument("table", help="wrdata file with time, t0, range, iout0..iout3")
    parser.add_argument("--period", type=float, default=1e-6, help="ripple period in s (default 1e-6)")
    parser.add_argument("--periods", type=int, default=5, help="whole periods averaged for the final value")
    parser.add_argument("--band-pct", type=float, default=1.0, help="settle band in percent of the final value")
    args = parser.parse_args()
    if args.period <= 0 or args.periods < 1 or args.band_pct <= 0:
        parser.error("period, periods and band must be positive")

    for value in measure(args.table, args.period, args.periods, args.band_pct):
        print_figure("settle_us", value)


if __name__ == "__main__":
    run(main, "settle")
