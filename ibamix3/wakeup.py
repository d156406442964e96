"""Wake-up time of the macro: every tail current settled and READY high."""

import argparse
import os
import pathlib
import sys

import numpy as np

from ibamix3.spectrum import MeasurementError, measure, read_wrdata

GRID_POINTS_PER_PERIOD = 25


def period_average(time, values, period):
    """Trailing mean over one period, on a uniform grid from time[0] + period."""
    step = period / GRID_POINTS_PER_PERIOD
    grid = np.arange(time[0], time[-1] + step / 2, step)
    samples = np.interp(grid, time, values)
    running = np.concatenate(([0.0], np.cumsum((samples[1:] + samples[:-1]) / 2)))
    average = (running[GRID_POINTS_PER_PERIOD:] - running[:-GRID_POINTS_PER_PERIOD]) / GRID_POINTS_PER_PERIOD
    return grid[GRID_POINTS_PER_PERIOD:], average


def settle_time(time, values, period, final_start, final_stop, tolerance):
    """Time after which the period-averaged value stays within tolerance of its final mean."""
    grid, average = period_average(time, values, period)
    inside = (grid >= final_start + period) & (grid <= final_stop)
    if not np.any(inside):
        raise MeasurementError("the final window holds no complete period")
    final = np.mean(average[inside])
    if final <= 0:
        raise MeasurementError(f"a tail current ends at {final * 1e3:.4f} mA, not on")
    outside = np.nonzero((np.abs(average - final) > tolerance * final) & (grid <= final_stop))[0]
    if outside.size == 0:
        return grid[0]
    return grid[min(outside[-1] + 1, grid.size - 1)]


def crossing(time, values, threshold, rising):
    """Time of the last crossing of threshold in the given direction, or None."""
    above = values > threshold
    edges = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if edges.size == 0:
        return None
    index = edges[-1]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake(time, signals, period, final_start, final_stop, tolerance=0.02):
    pd = signals["pd"]
    threshold = (pd.max() + pd.min()) / 2
    release = crossing(time, pd, threshold, rising=False)
    if release is None:
        raise MeasurementError("PD is never released")
    ready = crossing(time, signals["ready"], threshold, rising=True)
    if ready is None or signals["ready"][-1] < threshold:
        raise MeasurementError("READY does not rise and stay high")
    currents = [name for name in signals if name not in ("ready", "pd")]
    if not currents:
        raise MeasurementError("no tail currents in the waveform")
    settled = max(settle_time(time, signals[name], period, final_start, final_stop, tolerance) for name in currents)
    return {
        "t_wake_ns": (max(settled, ready) - release) * 1e9,
        "t_settle_ns": (settled - release) * 1e9,
        "t_ready_ns": (ready - release) * 1e9,
        "ready_early": 1 if ready < settled else 0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--currents", default="wake.txt", help="wrdata file: ready, pd, then tail currents")
    parser.add_argument("--window", default="window.txt", help="wrdata file for the spectrum")
    parser.add_argument("--start", type=float, required=True, help="final and spectrum window start, s")
    parser.add_argument("--stop", type=float, required=True, help="final and spectrum window stop, s")
    parser.add_argument("--fbb", type=float, default=125e6, help="baseband frequency, Hz")
    args = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, columns = read_wrdata(folder / args.currents, columns=None)
        if len(columns) < 3:
            raise MeasurementError(f"{args.currents}: needs ready, pd and at least one current")
        names = ["ready", "pd"] + [f"current{index}" for index in range(len(columns) - 2)]
        signals = dict(zip(names, columns.values()))
        window_time, window = read_wrdata(folder / args.window)
        period = 1 / float(window["flo"][0])
        figures = wake(time, signals, period, args.start, args.stop)
        figures["cg_db"] = measure(window_time, window, args.start, args.stop, args.fbb)["cg_db"]
    except MeasurementError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for name in ("t_wake_ns", "ready_early", "cg_db"):
        print(f"{name} = {figures[name]:.4f}" if name != "ready_early" else f"{name} = {figures[name]}")
    print(f"settled {figures['t_settle_ns']:.2f} ns, READY {figures['t_ready_ns']:.2f} ns after PD release",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
