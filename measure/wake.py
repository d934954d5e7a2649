# ---------------------------------------------------------------
# wake.py   wake times after each power-down release
# ---------------------------------------------------------------
import argparse

import numpy as np

from measure.settle import OUTPUTS, final_value, settle_time, window_mean
from measure.table import MeasureError, print_figure, read_table, run


def edges(time, pd):
    """Times at which the PD logic column crosses 0.5, as (rises, falls)."""
    if np.any((pd < -0.01) | (pd > 1.01)):
        raise MeasureError("pd column is not a logic level from 0 to 1")
    high = pd > 0.5
    rises, falls = [], []
    for k in np.flatnonzero(high[1:] != high[:-1]):
        fraction = (0.5 - pd[k]) / (pd[k + 1] - pd[k])
        crossing = time[k] + fraction * (time[k + 1] - time[k])
        (rises if high[k + 1] else falls).append(crossing)
    return rises, falls


def wake_time(time, values, release, stop, period, periods, band_frac, least):
    """Wake of one output from a release, settled by stop."""
    inside = (time >= release) & (time <= stop)
    window_time, window_values = time[inside], values[inside]
    final = final_value(window_time, window_values, period, periods)

    # an output left off would otherwise count as settled at once
    if final < least:
        raise MeasureError(f"final current {1e6 * final:.4g} uA, below {1e6 * least:.4g} uA, so it never woke")
    return max(0.0, settle_time(window_time, window_values, final, band_frac) - release)


def power_down_currents(time, table, rises, release, period, periods):
    """Supply and output currents over whole periods in the first power-down."""
    # The window stops a period short of the release, so that the charge
    # drawn by the PD edge itself (about 6 fC, 1 nA over five periods) stays out.
    stop = release - period
    start = stop - periods * period
    if start < time[0] or any(start < rise < release for rise in rises):
        raise MeasureError(f"power-down before {release:.6g} s is shorter than {periods + 1} ripple periods")
    return [window_mean(time, table[name], start, stop) for name in ["idd"] + OUTPUTS]


def measure(path, period, periods, band_pct, least_ua):
    table = read_table(path, ["time", "pd", "idd"] + OUTPUTS, min_rows=2)
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    rises, falls = edges(time, table["pd"])
    if not falls:
        raise MeasureError("PD never falls, so there is no wake")

    # each window stops a period short of the next PD rise, as for the currents
    currents = power_down_currents(time, table, rises, falls[0], period, periods)
    wakes = []
    for release in falls:
        stop = min([rise - period for rise in rises if rise > release], default=time[-1])
        row = []
        for name in OUTPUTS:
            try:
                row.append(wake_time(time, table[name], release, stop, period, periods, band_pct / 100,
                                     least_ua * 1e-6))
            except MeasureError as error:
                raise MeasureError(f"{name}, release at {release:.6g} s: {error}") from None
        wakes.append((release, row))
    return currents, wakes


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake")
    parser.add_argument("table", help="wrdata file with time, pd, idd, iout0..iout3")
    parser.add_argument("--period", type=float, default=1e-6, help="ripple period in s (default 1e-6)")
    parser.add_argument("--periods", type=int, default=5, help="whole periods averaged for each mean")
    parser.add_argument("--band-pct", type=float, default=1.0, help="settle band in percent of the final value")
    parser.add_argument("--least-ua", type=float, default=1.0, help="least final current of a woken output")
    args = parser.parse_args()
    if args.period <= 0 or args.periods < 1 or args.band_pct <= 0 or args.least_ua <= 0:
        parser.error("period, periods, band and least current must be positive")

    currents, wakes = measure(args.table, args.period, args.periods, args.band_pct, args.least_ua)
    print_figure("idd_pd_na", 1e9 * currents[0])
    for value in currents[1:]:
        print_figure("off_na", 1e9 * value)
    for _, row in wakes:
        for value in row:
            print_figure("wake_us", 1e6 * value)


if __name__ == "__main__":
    run(main, "wake")
