#!/usr/bin/env python3
"""Simulation cost of every bench run"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# CPU seconds of one run on an idle machine
BUDGETS = {"lane": 900, "model": 120, "pi_inl": 300, "pi_shift": 600}
OTHER_BUDGET = 30

COUNTS = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "newton": "Total iterations",
}
CIRCUIT = re.compile(r"^Circuit: ", re.M)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)
COST_LINE = re.compile(r"^\s*bench_cpu_s\s*=(.*)$", re.M)


class CostError(Exception):
    pass


def report(message):
    print(f"bench_cost: {message}", file=sys.stderr, flush=True)


def log_counts(text, name):
    """Time points and Newton iterations of one ngspice log, None for a log of another tool.

    ngspice counts from the loading of a circuit, and reset loads it again, so the last
    report before each "Circuit:" line holds that circuit's whole cost.
    """
    starts = [match.start() for match in CIRCUIT.finditer(text)]
    if not starts:
        return None
    totals = dict.fromkeys(COUNTS, 0)
    bounds = starts + [len(text)]
    for begin, end in zip(bounds, bounds[1:]):
        segment = text[begin:end]
        analyses = [match.start() for match in ANALYSIS.finditer(segment)]
        for key, label in COUNTS.items():
            lines = list(re.finditer(rf"^{label}\s*=(.*)$", segment, re.M))
            for line in lines:
                if not re.fullmatch(r"\s*[0-9]+\s*", line.group(1)):
                    raise CostError(f"{name}: garbled line '{line.group(0).strip()}'")
            if not analyses:
                continue
            if not lines or lines[-1].start() < analyses[-1]:
                raise CostError(f"{name}: no '{label}' line after the last analysis of a circuit")
            totals[key] += int(lines[-1].group(1))
    return totals


def folder_counts(folder):
    """Counts summed over every ngspice log below a run folder, None when it holds none."""
    totals = None
    for path in sorted(folder.rglob("*.log")):
        if not path.is_file():
            continue
        counts = log_counts(path.read_text(errors="replace"), str(path))
        if counts is None:
            continue
        totals = totals or dict.fromkeys(COUNTS, 0)
        for key in COUNTS:
            totals[key] += counts[key]
    return totals


def cost_seconds(folder):
    """The one bench_cpu_s line of a run folder's own log."""
    log = folder / "command.log"
    if not log.is_file():
        log = folder / "run.log"
    if not log.is_file():
        raise CostError(f"{folder}: no run.log or command.log")
    lines = COST_LINE.findall(log.read_text(errors="replace"))
    if not lines:
        raise CostError(f"{log}: no bench_cpu_s line")
    if len(lines) > 1:
        raise CostError(f"{log}: {len(lines)} bench_cpu_s lines, expected one")
    try:
        seconds = float(lines[0])
    except ValueError:
        raise CostError(f"{log}: garbled line 'bench_cpu_s ={lines[0]}'") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise CostError(f"{log}: bench_cpu_s = {lines[0].strip()} is no CPU time")
    return seconds


def sort_key(name):
    # Order tt_sample_2 before tt_sample_10
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def run_folders(root):
    """(bench, run label, folder) of every bench run of a signoff run folder."""
    spec = root / "spec"
    if not spec.is_dir():
        raise CostError(f"{root}: no spec folder")
    groups = [("", spec)]
    faults = root / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            fault_spec = fault / "run" / "spec"
            if not fault_spec.is_dir():
                raise CostError(f"{fault}: no run/spec folder")
            groups.append((f"fault {fault.name}, ", fault_spec))
    runs = []
    for prefix, folder in groups:
        found = 0
        for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
            corners = sorted((path for path in bench.iterdir() if path.is_dir()), key=lambda p: sort_key(p.name))
            if not corners:
                raise CostError(f"{bench}: no run folder")
            for corner in corners:
                runs.append((bench.name, prefix + corner.name, corner))
                found += 1
        if not found:
            raise CostError(f"{folder}: no bench folder")
    return runs


def measure_runs(root, runs):
    """A row for each run: its figures, or the reason it could not be measured."""
    rows = []
    for bench, label, folder in runs:
        budget = BUDGETS.get(bench, OTHER_BUDGET)
        try:
            row = {"cpu": cost_seconds(folder), "counts": folder_counts(folder)}
        except CostError as error:
            row = {"error": str(error).replace(f"{root}/", "")}
        rows.append(dict(row, bench=bench, run=label, budget=budget))
    return rows


def format_table(rows):
    """The table's lines and the number of rows that could not be measured."""
    header = ("bench", "run", "CPU s", "accepted", "rejected", "Newton", "budget s", "within")
    lines = []
    failed = 0
    measured = [row for row in rows if "error" not in row]
    for row in rows:
        if "error" in row:
            failed += 1
            lines.append((row["bench"], row["run"], f"not measured: {row['error']}"))
            continue
        counts = row["counts"]
        figures = [f"{counts[key]:d}" for key in COUNTS] if counts else ["-"] * len(COUNTS)
        lines.append((row["bench"], row["run"], f"{row['cpu']:.1f}", *figures, f"{row['budget']:d}",
                      "yes" if row["cpu"] <= row["budget"] else "over"))

    # Sum every measured row
    sums = dict.fromkeys(COUNTS, 0)
    for row in measured:
        for key in COUNTS:
            sums[key] += row["counts"][key] if row["counts"] else 0
    cpu = sum(row["cpu"] for row in measured)
    budget = sum(row["budget"] for row in measured)
    name = "total" if not failed else f"total of {len(measured)} of {len(rows)} runs"
    if measured:
        lines.append((name, "", f"{cpu:.1f}", *(f"{sums[key]:d}" for key in COUNTS), f"{budget:d}",
                      "yes" if cpu <= budget else "over"))
    else:
        lines.append((name, "", "not measured: no run has cost figures"))

    # Align the columns of the measured rows, and let a reason run on
    full = [header] + [line for line in lines if len(line) == len(header)]
    widths = [max(len(line[index]) for line in full) for index in range(len(header))]
    text = []
    for line in [header] + lines:
        cells = [cell.ljust(width) if index < 2 else cell.rjust(width)
                 for index, (cell, width) in enumerate(zip(line, widths))]
        if len(line) < len(header):
            cells[-1] = line[-1]
        text.append("  ".join(cells).rstrip())
    return text, failed


def stat_seconds(stat, ticks_per_second):
    """User and system CPU of a process and its finished children, from its /proc stat line."""
    fields = stat.rsplit(")", 1)[-1].split()
    # After the command name the state is the first field, utime to cstime the 12th to 15th
    if len(fields) < 15 or not all(field.isdigit() for field in fields[11:15]):
        raise CostError(f"garbled process status '{stat.strip()[:80]}'")
    return sum(int(field) for field in fields[11:15]) / ticks_per_second


def process_seconds(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError as error:
        raise CostError(f"process {pid}: {error.strerror}") from None
    return stat_seconds(stat, os.sysconf("SC_CLK_TCK"))


def print_bench(pid, folder):
    """Print a bench's own cost lines: its ngspice runs' counts, then its CPU time."""
    if not folder.is_dir():
        raise CostError(f"{folder}: no run folder")
    counts = folder_counts(folder)
    own = os.times()
    seconds = process_seconds(pid) + own.user + own.system
    if counts:
        print(f"bench_points_accepted = {counts['accepted']}")
        print(f"bench_points_rejected = {counts['rejected']}")
        print(f"bench_newton_iterations = {counts['newton']}")
    print(f"bench_cpu_s = {seconds:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="signoff run folder, build/signoff/jerphi by default, "
                        "or with --bench the bench's run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--bench", metavar="PID", type=int,
                        help="print the cost lines of the bench whose process is PID")
    args = parser.parse_args(argv)

    # Print one bench's own lines
    if args.bench is not None:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            report("error: no run folder and no SIGNOFF_DIR")
            return 1
        try:
            print_bench(args.bench, Path(folder))
        except CostError as error:
            report(f"error: {error}")
            return 1
        return 0

    # Print the table of a whole run
    root = Path(args.folder or "build/signoff/jerphi")
    report(f"reading {root}")
    if not root.is_dir():
        report(f"error: no run folder {root}")
        return 1
    try:
        runs = run_folders(root)
    except CostError as error:
        report(f"error: {error}")
        return 1
    text, failed = format_table(measure_runs(root, runs))
    print("\n".join(text))
    if failed:
        report(f"error: {failed} of {len(runs)} runs have no cost figures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
