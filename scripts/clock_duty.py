#!/usr/bin/env python3
"""Clock driver duty figures"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from wavetable import MeasureError, column, crossings, read_table

CASES = ("low", "high")
DRIVERS = {"data": "d", "edge": "e"}
CLOCKS = ("ck", "ckb")
PRESETS = ("trim", "avg_t1", "avg_c1", "avg_t", "avg_c")


def report(message):
    print(f"clock_duty: {message}", flush=True)


def cycles(time, value, level):
    """Start time and duty in percent of every whole cycle, rise to rise."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    result = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"cycle at {start * 1e9:.3f} ns has {len(inside)} falling edges")
        result.append((start, 100.0 * (inside[0] - start) / (stop - start)))
    if not result:
        raise MeasureError("no whole cycle")
    return np.array(result)


def window(series, start, stop, what):
    picked = series[(series[:, 0] >= start) & (series[:, 0] < stop), 1]
    if len(picked) == 0:
        raise MeasureError(f"no cycle of {what} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return picked


def settle_time(series, reference, stop, tolerance):
    """End of the last cycle before stop whose duty is off the settled duty."""
    before = series[series[:, 0] < stop]
    if len(before) < 8:
        raise MeasureError("too few cycles before the settled window")
    off = np.nonzero(np.abs(before[:, 1] - reference) > tolerance)[0]
    if len(off) == 0:
        return before[0, 0]
    last = off[-1]
    if last + 1 >= len(before):
        return stop
    return before[last + 1, 0]


def step_change(series, step, span):
    """Largest duty change after a one-code period step, against the cycles before it."""
    reference = np.mean(window(series, step - 10e-9, step - 1.2e-9, "the cycles before the step"))
    after = window(series, step + 2e-9, step + span, "the cycles after the step")
    return np.max(np.abs(after - reference))


def measure(directory, settle_from, settle_to, step, span, tolerance):
    figures = {}
    worst = {clock: [] for clock in CLOCKS}
    settle = []
    steps = []
    for case in CASES:
        path = Path(directory) / f"clock_driver_{case}.dat"
        table = read_table(path)
        time = table["time"]
        level = 0.5 * float(np.mean(column(table, "v(vdd)", path)))
        for driver, suffix in DRIVERS.items():
            drive = cycles(time, column(table, f"v(in_{suffix})", path), level)
            figures[f"duty_in_{driver}_{case}_pct"] = np.mean(window(drive, settle_from, settle_to, "in"))
            for clock in CLOCKS:
                series = cycles(time, column(table, f"v({clock}_{suffix})", path), level)
                duty = np.mean(window(series, settle_from, settle_to, clock))
                figures[f"duty_{clock}_{driver}_{case}_pct"] = duty
                worst[clock].append(duty)
                settle.append(settle_time(series, duty, settle_from, tolerance))
                steps.append(step_change(series, step, span))
            for node in PRESETS:
                vector = column(table, f"v(x{suffix}.{node})", path)
                chosen = (time >= settle_from) & (time < settle_to)
                figures[f"preset_{node}_{driver}_{case}_v"] = np.mean(vector[chosen])
    return figures, worst, max(settle), max(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--settle-from-ns", type=float, default=140.0)
    parser.add_argument("--settle-to-ns", type=float, default=158.0)
    parser.add_argument("--step-ns", type=float, default=160.0)
    parser.add_argument("--span-ns", type=float, default=30.0)
    parser.add_argument("--tolerance-pct", type=float, default=0.5)
    args = parser.parse_args(argv)

    # Measure both input cases and both drivers
    report(f"reading {args.directory}")
    try:
        figures, worst, settle, step = measure(
            args.directory, args.settle_from_ns * 1e-9,
            args.settle_to_ns * 1e-9, args.step_ns * 1e-9, args.span_ns * 1e-9,
            args.tolerance_pct)
    except MeasureError as error:
        report(f"error: {error}")
        return 1

    # Print the lowest and the highest duty of each clock under one name
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for clock in CLOCKS:
        print(f"duty_{clock}_pct = {min(worst[clock]):.3f}")
        print(f"duty_{clock}_pct = {max(worst[clock]):.3f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"step_pct = {step:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
