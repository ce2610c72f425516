#!/usr/bin/env python3
# Flow report reader

import argparse
import re
import sys

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def drc_markers(text):
    """Count the markers of a detailed-route DRC report, three lines each."""
    count = 0
    expect = "type"
    bbox = re.compile(rf"bbox = \( *{NUMBER}, *{NUMBER} *\) - \( *{NUMBER}, *{NUMBER} *\) on Layer \S+")
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped and expect == "type":
            continue
        if expect == "type" and stripped.startswith("violation type: "):
            expect = "srcs"
        elif expect == "srcs" and stripped.startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and bbox.fullmatch(stripped):
            count += 1
            expect = "type"
        else:
            raise ReportError(f"DRC report line {number} not understood: {stripped!r}")
    if expect != "type":
        raise ReportError("DRC report ends inside a marker")
    return count


def worst_slacks(text):
    """Worst setup and hold slack over the path groups of 'report_checks -format end'."""
    worst = {"setup": None, "hold": None}
    kind = None
    in_table = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        header = re.fullmatch(r"(max_delay/setup|min_delay/hold) group \S+", stripped)
        if header:
            kind = "setup" if header.group(1).endswith("setup") else "hold"
            in_table = False
            continue
        if not stripped or stripped.startswith("Required") or stripped.startswith("Endpoint"):
            continue
        if re.fullmatch(r"-+", stripped):
            if kind is None:
                raise ReportError(f"slack report line {number}: table outside a group")
            in_table = True
            continue
        if not in_table:
            raise ReportError(f"slack report line {number} not understood: {stripped!r}")
        row = re.fullmatch(rf".*\s({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)", stripped)
        if not row:
            raise ReportError(f"slack report line {number} not understood: {stripped!r}")
        slack = float(row.group(3))
        if (slack < 0) != (row.group(4) == "VIOLATED"):
            raise ReportError(f"slack report line {number}: slack {slack} marked {row.group(4)}")
        if worst[kind] is None or slack < worst[kind]:
            worst[kind] = slack
    for kind, value in worst.items():
        if value is None:
            raise ReportError(f"slack report has no {kind} group")
    return worst["setup"], worst["hold"]


def total_power_mw(text):
    """Total power of an OpenSTA power report, in mW."""
    totals = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise ReportError(f"power report has {len(totals)} Total lines, not one")
    row = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                       totals[0].strip())
    if not row:
        raise ReportError(f"power report Total line not understood: {totals[0].strip()!r}")
    parts = [float(row.group(i)) for i in (1, 2, 3)]
    total = float(row.group(4))
    if total <= 0 or abs(sum(parts) - total) > 0.01 * total:
        raise ReportError(f"power report Total {total} W does not add up")
    return total * 1e3


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def figures(drc, slow, fast, power):
    values = {"violations": drc_markers(read(drc))}
    for corner, path in (("slow", slow), ("fast", fast)):
        setup, hold = worst_slacks(read(path))
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    values["power_mw"] = total_power_mw(read(power))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the routed logic's figures")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report")
    parser.add_argument("--slow", required=True, help="slack report at the slow corner")
    parser.add_argument("--fast", required=True, help="slack report at the fast corner")
    parser.add_argument("--power", required=True, help="power report at the typical corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.drc, args.slow, args.fast, args.power)
    except ReportError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
