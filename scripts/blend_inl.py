#!/usr/bin/env python3
"""Blending stage INL"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from wavetable import MeasureError, column, crossings, read_table

OUTPUTS = 16
SLOTS = 4
STEP_PS = 31.25
FILE = "blend.dat"

# Outputs c13 to c15 blend slot 3 with slot 0, so they are valid only once slot 0 carries P4.
FIRST = range(0, 13)
SECOND = range(13, 16)
BOTH = range(4, 13)


def report(message):
    print(f"blend_inl: {message}", flush=True)


def wrap(value, period):
    # Into (-period/2, period/2]
    return value - period * np.ceil(value / period - 0.5)


def steady_rise(time, value, level, window, period, tolerance, name):
    """Last rising edge in the window, checked against the one a period before it."""
    rises = crossings(time, value, level, True)
    rises = rises[(rises >= window[0]) & (rises < window[1])]
    if len(rises) < 2:
        raise MeasureError(f"{name} has no steady rising edge between {window[0] * 1e-3:.1f} and "
                           f"{window[1] * 1e-3:.1f} ns")
    drift = rises[-1] - rises[-2] - period
    if abs(drift) > tolerance:
        raise MeasureError(f"{name} is not steady at {rises[-1] * 1e-3:.3f} ns: period off by {drift:.2f} ps")
    return rises[-1]


def edge_time(time, value, low, high, rising, window, name):
    """Time from the low to the high threshold (or back) on the last whole edge in the window."""
    chosen = (time >= window[0]) & (time < window[1])
    time, value = time[chosen], value[chosen]
    start = crossings(time, value, low if rising else high, rising)
    stop = crossings(time, value, high if rising else low, rising)
    for first in start[::-1]:
        after = stop[stop > first]
        if len(after):
            return after[0] - first
    raise MeasureError(f"{name} has no whole edge in the first window")


def line_fit(delay):
    """Slope, offset and residuals of the least-squares line through the delays."""
    index = np.arange(len(delay), dtype=float)
    slope, offset = np.polyfit(index, delay, 1)
    return slope, offset, delay - offset - slope * index


def measure(directory, first, second, tolerance):
    path = Path(directory) / FILE
    table = read_table(path)
    time = table["time"] * 1e12
    vdd = float(np.mean(column(table, "v(vdd)", path)))
    level = 0.5 * vdd

    # Period and reference edges from P0
    ref = crossings(time, column(table, "v(ref)", path), level, True)
    if len(ref) < 3:
        raise MeasureError(f"{path}: too few reference edges")
    period = float(np.median(np.diff(ref)))

    def raw_delay(name, window):
        edge = steady_rise(time, column(table, name, path), level, window, period, tolerance, name)
        before = ref[ref <= edge]
        if len(before) == 0:
            raise MeasureError(f"no reference edge before {name}")
        return edge - before[-1]

    # Slot 0 must carry P0 in the first window and P4 in the second
    slot_first = raw_delay("v(slot0)", first)
    slot_second = raw_delay("v(slot0)", second)
    moved = wrap(slot_second - slot_first, period)
    if abs(abs(moved) - period / 2) > period / 8:
        raise MeasureError(f"slot 0 moved by {moved:.1f} ps between the windows, not half a period")

    # Slot edges, the slowest of the four
    edges = {}
    for rising, sense in ((True, "rise"), (False, "fall")):
        for low, high in ((0.1, 0.9), (0.2, 0.8)):
            name = f"slot_{sense}_{round(low * 100)}_{round(high * 100)}_ps"
            edges[name] = max(
                edge_time(time, column(table, f"v(slot{slot})", path), low * vdd, high * vdd, rising, first,
                          f"v(slot{slot})")
                for slot in range(SLOTS))

    # Each output from its own window, unwrapped against c0
    raw = np.array([raw_delay(f"v(c{j})", first if j in FIRST else second) for j in range(OUTPUTS)])
    ideal = STEP_PS * np.arange(OUTPUTS)
    delay = raw[0] + ideal + wrap(raw - raw[0] - ideal, period)

    # The outputs valid in both windows, for the match between them
    again = np.array([raw_delay(f"v(c{j})", second) for j in BOTH])
    offset = wrap(again - delay[list(BOTH)], period)

    # INL against the least-squares line, steps from c0 to c15 without the wrap
    slope, _, inl = line_fit(delay)
    steps = np.diff(delay)
    figures = {
        "inl_ps": float(np.max(np.abs(inl))),
        "max_step_ps": float(np.max(steps)),
        "min_step_ps": float(np.min(steps)),
        "slope_ps": float(slope),
        "slot_delay_ps": float(slot_first),
        "blend_delay_ps": float(delay[0] - slot_first),
        "window_offset_ps": float(offset[np.argmax(np.abs(offset))]),
        **edges,
    }
    return figures, delay, inl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--first-ns", type=float, nargs=2, default=(3.0, 5.0))
    parser.add_argument("--second-ns", type=float, nargs=2, default=(9.0, 11.0))
    parser.add_argument("--tolerance-ps", type=float, default=0.5)
    args = parser.parse_args(argv)

    # Measure both windows
    report(f"reading {Path(args.directory) / FILE}")
    try:
        figures, delay, inl = measure(
            args.directory, [t * 1e3 for t in args.first_ns], [t * 1e3 for t in args.second_ns],
            args.tolerance_ps)
    except MeasureError as error:
        report(f"error: {error}")
        return 1
    report(f"c0 to c{FIRST[-1]} from {args.first_ns[0]:g} to {args.first_ns[1]:g} ns, "
           f"c{SECOND[0]} to c{SECOND[-1]} from {args.second_ns[0]:g} to {args.second_ns[1]:g} ns, "
           "INL against the least-squares line")

    # Print the figures, then each output
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    for j in range(OUTPUTS):
        print(f"delay_c{j:02d}_ps = {delay[j]:.2f}")
    for j in range(OUTPUTS):
        print(f"inl_c{j:02d}_ps = {inl[j]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
