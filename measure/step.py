# ---------------------------------------------------------------
# step.py   output disturbance and settling after a pin step
# ---------------------------------------------------------------
import argparse

import numpy as np

from measure.settle import FLOOR, OUTPUTS, final_value, is_running, read_run, settle_time, window_mean
from measure.table import MeasureError, print_figure, run


def beyond(values, low, high):
    """Signed distance of each value outside [low, high], zero inside."""
    return np.where(values > high, values - high, np.where(values < low, values - low, 0.0))


def largest(distances):
    """The distance of largest magnitude, with its sign; the first of equal ones."""
    if distances.size == 0:
        return 0.0
    return float(distances[np.argmax(np.abs(distances))])


def step_figures(time, values, t0, output_range, period, periods, band_frac, surge):
    start_from = t0 - periods * period
    if start_from < time[0]:
        raise MeasureError(f"fewer than {periods} ripple periods before the step")
    start = window_mean(time, values, start_from, t0)
    final = final_value(time, values, period, periods)
    if final <= 0:
        raise MeasureError("final current not positive (sunk current is positive)")
    if not is_running(final, output_range):
        raise MeasureError(f"final current {1e6 * final:.4g} uA, below {1e6 * FLOOR[output_range]:.4g} uA "
                           f"with range {output_range}, so it is not running")

    after = time >= t0
    distances = beyond(values[after], min(start, final), max(start, final))
    late = time[after] >= t0 + surge
    settled = settle_time(time[after], values[after], final, band_frac)
    return {
        "start": start,
        "final": final,
        "disturbance_pct": 100 * largest(distances) / final,
        "excursion_pct": 100 * largest(distances[late]) / final,
        "settle_us": 1e6 * max(0.0, settled - t0),
    }


def measure(path, period, periods, band_pct, surge):
    table, time, t0, output_range = read_run(path)
    if not time[0] < t0 < time[-1]:
        raise MeasureError("step time lies outside the run")

    figures = []
    for name in OUTPUTS:
        try:
            figures.append(step_figures(time, table[name], t0, output_range, period, periods,
                                        band_pct / 100, surge))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.step")
    parser.add_argument("table", help="wrdata file with time, t0, range, iout0..iout3")
    parser.add_argument("--period", type=float, default=1e-6, help="ripple period in s (default 1e-6)")
    parser.add_argument("--periods", type=int, default=5, help="whole periods averaged for each mean")
    parser.add_argument("--band-pct", type=float, default=1.0, help="settle band in percent of the final value")
    parser.add_argument("--surge", type=float, default=20e-9,
                        help="time after the step left out of the excursion, in s (default 20e-9)")
    args = parser.parse_args()
    if args.period <= 0 or args.periods < 1 or args.band_pct <= 0 or args.surge < 0:
        parser.error("period, periods and band must be positive, surge not negative")

    for figures in measure(args.table, args.period, args.periods, args.band_pct, args.surge):
        print_figure("start_ua", 1e6 * figures["start"])
        print_figure("final_ua", 1e6 * figures["final"])
        print_figure("disturbance_pct", figures["disturbance_pct"])
        print_figure("excursion_pct", figures["excursion_pct"])
        print_figure("settle_us", figures["settle_us"])


if __name__ == "__main__":
    run(main, "step")
