#!/usr/bin/env python3
"""Training of the logic on the model, in the lane's timing"""

import argparse
import math
import re
import shlex
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
sys.path.insert(0, str(SCRIPTS))

import model_lib  # noqa: E402

CODES = 32
CODE_STEP_PS = 31.25
PERIOD_PS = 1000.0
UI_PS = 500.0
STARTS = (0, 8, 16, 24)
LOGIC_BENCH = ROOT / "build" / "logic" / "bench" / "logic_bench"
# The lane's transmitter starts its bits at 1000 ps and P0 crosses mid-supply at 1025 ps
LANE_BIT_START_PS = -25.0
LOCK_OPTIONS = "ppm=300;rj_ps=1.5"
SEED = 5


class TrainError(Exception):
    pass


def report(message):
    print(f"model_train: {message}", file=sys.stderr, flush=True)


def read_values(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TrainError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrainError(f"{path}: cannot read ({error})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise TrainError(f"{path}:{number}: not 'name = value'")
        name, value = (part.strip() for part in line.split("=", 1))
        values[name] = value
    return values


def delay_table(values, path="parameters"):
    table = []
    for code in range(CODES):
        name = f"delay_c{code:02d}_ps"
        try:
            table.append(float(values[name]))
        except KeyError:
            raise TrainError(f"{path}: no {name}") from None
        except ValueError:
            raise TrainError(f"{path}: {name} is not a number") from None
    return np.array(table)


def table_delay(table, code):
    """Delay at a fractional code, wrapping to code 0 a period on, as the model does."""
    wrapped = code % CODES
    low = min(int(math.floor(wrapped)), CODES - 1)
    fraction = wrapped - low
    second = table[low + 1] if low + 1 < CODES else table[0] + PERIOD_PS
    return table[low] + fraction * (second - table[low])


def centre_code(table, aperture_ps, eye_centre_ps, bit_start_ps=LANE_BIT_START_PS, step=1e-3):
    """Fractional code whose first data sample puts the model's bits where the lane's start,
    modulo a UI. The front end starts its bits at delay + aperture - eye centre."""
    codes = np.arange(0.0, CODES / 2, step)
    sample = np.array([table_delay(table, code) for code in codes]) + aperture_ps
    error = (sample - eye_centre_ps - bit_start_ps) % UI_PS
    error = np.minimum(error, UI_PS - error)
    best = int(np.argmin(error))
    if error[best] > 2 * CODE_STEP_PS:
        raise TrainError(f"no code puts the bits within {error[best]:.1f} ps of the lane's timing")
    return float(codes[best])


def nearer_code(settled, start=0):
    """Of a code and the code sixteen on, the one with the shorter walk from start."""
    def walk(code):
        up = (code - start) % CODES
        return min(up, CODES - up)
    other = (settled + CODES // 2) % CODES
    return settled if walk(settled) <= walk(other) else other


def parse_training(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(-?\d+(?:\.\d*)?)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ["lock_ui_worst", "settled_code"] + [f"lock_ui_from_{start}" for start in STARTS]:
        if name not in figures:
            raise TrainError(f"the logic bench printed no {name}")
    return figures


def read_trace(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TrainError(f"{path}:{number}: expected six numbers, got {line!r}") from None
    if not rows:
        raise TrainError(f"{path}: no trace lines")
    return np.array(rows)


def train(bench, params, options, trace, updates):
    command = [str(bench), "train", str(params), options, str(trace), str(updates)]
    report(" ".join(shlex.quote(part) for part in command))
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise TrainError(f"{bench}: no logic bench, run make build") from None
    except subprocess.TimeoutExpired:
        raise TrainError("the logic bench timed out") from None
    if result.returncode not in (0, 1):
        raise TrainError(f"the logic bench failed ({result.returncode}): {result.stderr.strip()}")
    return parse_training(result.stdout)


def write_plot(path, trace, corner, lane_code, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for start in STARTS:
        rows = trace[trace[:, 0] == start]
        if not rows.size:
            continue

        # Break the line where the code wraps between 31 and 0
        ui, code = rows[:, 2].copy(), rows[:, 3].copy()
        wraps = np.flatnonzero(np.abs(np.diff(code)) > CODES // 2) + 1
        ui = np.insert(ui, wraps, ui[wraps])
        code = np.insert(code, wraps, np.nan)
        ax.step(ui, code, where="post", linewidth=1.2, label=f"from code {start}")
    ax.axhline(lane_code, color="0.4", linestyle="--", linewidth=0.8, label=f"lane code {lane_code}")
    ax.set_xlim(0, min(1500, float(trace[:, 2].max())))
    ax.set_ylim(-0.5, CODES - 0.5)
    ax.set_yticks(range(0, CODES, 4))
    ax.set_xlabel("Time after release (UI)")
    ax.set_ylabel("Data interpolator code")
    ax.set_title(f"Training of the logic on the model at {corner}, board14")
    ax.grid(True, alpha=0.4)
    ax.legend(loc="center right", bbox_to_anchor=(1.0, 0.4), fontsize=8)
    lines = ["Lane timing, PRBS7, no frequency offset or jitter, slicer and CTLE noise on"]
    lines += textwrap.wrap(f"Made by {command}", 110)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.25")
    fig.tight_layout(rect=(0, 0.02 + 0.022 * len(lines), 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the RTL on the model in the lane's timing.")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--impulse", required=True, help="channel impulse file of scripts/model_channel.py")
    parser.add_argument("--dir", required=True, help="folder for the traces")
    parser.add_argument("--updates", type=int, default=4000, help="clk250 updates from each start")
    parser.add_argument("--bench", default=str(LOGIC_BENCH), help="logic bench binary")
    parser.add_argument("--plot", help="training trace PNG to write")
    parser.add_argument("--label", help="command to name on the plot, where a make target ran this")
    args = parser.parse_args(argv)
    command = args.label or "python3 scripts/model_train.py " + " ".join(
        shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))

    out = Path(args.dir)
    out.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    impulse = Path(args.impulse).resolve()
    try:
        values = read_values(params)
        table = delay_table(values, params)
        try:
            aperture = float(values["slicer_aperture_ps"])
        except (KeyError, ValueError):
            raise TrainError(f"{params}: no usable slicer_aperture_ps") from None
        if not impulse.is_file():
            raise TrainError(f"{impulse}: no such file")

        # Put the model's bits where the lane's transmitter puts them
        lib = model_lib.load()
        link = model_lib.Link(lib, params, f"pattern=prbs7;noise=0;channel={impulse}")
        eye_centre = link.eye_centre_ps()
        link.close()
        centre = centre_code(table, aperture, eye_centre)
        report(f"eye centre {eye_centre:.1f} ps after a bit's start, centre code {centre:.3f}")

        # Lane conditions for the code, then 300 ppm and jitter for the lock time
        base = f"pattern=prbs7;seed={SEED};noise=1;centre_code={centre:.4f};channel={impulse}"
        lane_trace = out / "training_trace.txt"
        lane = train(args.bench, params, base, lane_trace, args.updates)
        lock = train(args.bench, params, f"{base};{LOCK_OPTIONS}", out / "lock_trace.txt", args.updates)
        trace = read_trace(lane_trace)
    except (TrainError, model_lib.ModelError, OSError) as error:
        print(f"model_train: error: {error}", file=sys.stderr, flush=True)
        return 1

    settled = int(lane["settled_code"])
    if settled < 0:
        print("model_train: error: the logic did not settle from code 0", file=sys.stderr, flush=True)
        return 1
    lane_code = nearer_code(settled)
    if args.plot:
        write_plot(args.plot, trace, values.get("corner", "unnamed"), lane_code, command)
        report(f"wrote {args.plot}")

    print(f"centre_code = {centre:.4f}")
    print(f"settled_code = {settled}")
    print(f"lane_code = {lane_code}")
    for start in STARTS:
        print(f"lock_ui_from_{start} = {int(lock[f'lock_ui_from_{start}'])}")
    print(f"lock_ui = {int(lock['lock_ui_worst'])}")
    print(f"lane_lock_ui = {int(lane['lock_ui_worst'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
