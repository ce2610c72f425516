"""Table of every specification row at every corner, from one signoff run."""

import argparse
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
LOGS = ("run.log", "post.log", "command.log")

# Views by bench: what each bench simulates
VIEWS = {
    "lane": "schematics, extracted pi_blend",
    "pi_inl": "schematics, extracted pi_blend",
    "pi_shift": "schematics, extracted pi_blend",
    "model": "model from block runs",
    "blend": "extracted pi_blend",
    "logic": "RTL on the model",
    "flow": "routed netlist",
}


class RowsError(Exception):
    pass


def report(message):
    print(f"spec_rows: {message}", file=sys.stderr, flush=True)


def read_config(path):
    """Rows of a configuration and of the files it includes, each with its configuration's name."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"{path}: cannot read ({error})") from None
    name = config.get("name", Path(path).stem)
    rows = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_config(Path(path).parent.parent / include)[1]
    rows += config.get("spec", [])
    return name, rows


def read_pending(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.append(line.split()[0])
    return keys


def figures_in(folder):
    """Every 'name = number' line of a run folder's logs, a list of values per name."""
    figures = {}
    found = False
    for name in LOGS:
        path = folder / name
        if not path.exists():
            continue
        found = True
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise RowsError(f"{folder}: no run log")
    return figures


def number(value):
    size = abs(value)
    if size >= 100:
        return f"{value:,.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 1:
        return f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{value:.3g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def row_values(run, config, row):
    """Values of one row at each corner: one run, every sample, or a crossing's folder."""
    bench, key = row["figure"].split(".", 1)
    bench_folder = run / config / "spec" / bench
    values = {}
    # Mismatch samples run at the typical corner alone
    corners = row.get("corners", ("tt",) if row.get("samples") else CORNERS)
    for corner in corners:
        if row.get("samples"):
            folders = sorted(bench_folder.glob(f"{corner}_sample_*"))
            if len(folders) != row["samples"]:
                raise RowsError(f"{bench_folder}: {len(folders)} samples at {corner}, "
                                f"row {row['name']} has {row['samples']}")
        else:
            suffix = "".join(f"_{name}_{value}" for name, value in row.get("at", {}).items())
            folders = [bench_folder / f"{corner}{suffix}"]
        found = []
        for folder in folders:
            figures = figures_in(folder)
            if key not in figures:
                raise RowsError(f"{folder}: no '{key} = number' line for row {row['name']}")
            found += figures[key]
        values[corner] = found
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return ", ".join(parts) + unit


def status_text(config, row, pending):
    if row.get("stretch"):
        return "stretch"
    key = f"{config}:spec:{row['name']}"
    if any(fnmatch.fnmatchcase(key, pattern) for pattern in pending):
        return "open, pending"
    return "passed"


def table(run, configs, pending, label):
    lines = [
        f"Written by ``scripts/spec_rows.py`` from the {label}. A value range gives the lowest",
        "and highest value of the corner's runs (two input duties, or the mismatch samples).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ] + [f"     - {corner}" for corner in CORNERS] + ["     - View", "     - Status"]
    for path in configs:
        config, rows = read_config(path)
        for row in rows:
            values = row_values(run, config, row)
            notes = []
            if row.get("samples"):
                notes.append(f"{row['samples']} samples")
            if row.get("statistic"):
                notes.append(f"judged on their {row['statistic']}")
            if row.get("at"):
                notes.append(" and ".join(f"{name} {value}" for name, value in row["at"].items()))
            lines.append(f"   * - {', '.join([row['name']] + notes)}")
            lines.append(f"     - {limit_text(row)}")
            for corner in CORNERS:
                lines.append(f"     - {span(values[corner])}" if corner in values else "     -")
            bench = row["figure"].split(".", 1)[0]
            lines.append(f"     - {VIEWS.get(bench, 'schematics')}")
            lines.append(f"     - {status_text(config, row, pending)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder holding each configuration's run folder")
    parser.add_argument("--config", nargs="+", required=True, help="signoff configurations")
    parser.add_argument("--pending", required=True, help="the pending list of that run")
    parser.add_argument("--label", required=True, help="the run, as the table names it")
    parser.add_argument("--out", required=True, help="RST file to write")
    args = parser.parse_args(argv)
    try:
        text = table(Path(args.run), args.config, read_pending(args.pending), args.label)
    except (RowsError, OSError) as error:
        report(f"error: {error}")
        return 1
    Path(args.out).write_text(text)
    report(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
