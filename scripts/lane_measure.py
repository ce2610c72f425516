#!/usr/bin/env python3
"""Lane bench measurements"""

import argparse
import math
import re
import subprocess
import sys
import warnings

import numpy as np

BINS = 64
WORD_BITS = 8
SEARCH_WORDS = 16
# Any wrong offset of PRBS7 mismatches about half of the searched bits, so an eighth still
# finds the latency of a lane whose slicer path makes errors
SEARCH_MISMATCH_LIMIT = 16
DIGITAL_VECTORS = ["clk250"] + [
    f"{name}{index}" for name in ("den", "don", "een", "eon") for index in range(4)
]

# Columns of the lane's supply file: vdda (pads, bias, CTLE), vddc (phase buffers,
# interpolators), vddd (slicers, divider, deserialisers)
SUPPLY_NAMES = ("front_end", "clock", "sampler")


class MeasureError(Exception):
    pass


def report(message):
    print(f"lane_measure: {message}", flush=True)


def read_wrdata(path, vectors=None):
    # Load the table
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    except ValueError as error:
        raise MeasureError(f"{path}: garbled table ({error})") from None
    if table.size == 0:
        raise MeasureError(f"{path}: empty file")

    # Check the column layout
    columns = table.shape[1]
    if vectors is not None and columns != 2 * vectors:
        raise MeasureError(
            f"{path}: {columns} columns, expected {2 * vectors} "
            f"(a time column before each of {vectors} vectors)")
    if columns % 2:
        raise MeasureError(f"{path}: odd column count {columns}, expected time and value pairs")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")

    # Check the time columns
    time = table[:, 0]
    if not np.array_equal(table[:, 0::2], np.repeat(time[:, None], columns // 2, axis=1)):
        raise MeasureError(f"{path}: time columns disagree")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, table[:, 1::2]


def read_bits(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    bits = []
    for number, line in enumerate(lines, start=1):
        field = line.strip()
        if not field:
            continue
        if field not in ("0", "1"):
            raise MeasureError(f"{path}: line {number} is {field!r}, expected 0 or 1")
        bits.append(int(field))
    if not bits:
        raise MeasureError(f"{path}: empty file")
    return np.array(bits, dtype=np.int8)


def check_cover(path, time, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasureError(
            f"{path}: covers {time[0]:.4g} to {time[-1]:.4g} s, "
            f"the window is {start:.4g} to {stop:.4g} s")


def rising_crossings(time, values, level):
    above = values > level
    after = np.flatnonzero(~above[:-1] & above[1:]) + 1
    before = after - 1
    slope = (values[after] - values[before]) / (time[after] - time[before])
    return time[before] + (level - values[before]) / slope


def sample_words(time, digital, vdd, start, stop):
    # Find the clk250 rising edges in the window
    threshold = vdd / 2
    edges = rising_crossings(time, digital[:, 0], threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise MeasureError("no clk250 rising edge in the window")

    # Sample the outputs at each edge
    levels = np.column_stack(
        [np.interp(edges, time, digital[:, column]) for column in range(1, digital.shape[1])])
    return edges, (levels > threshold).astype(np.int8)


def data_stream(levels):
    stream = np.empty((levels.shape[0], WORD_BITS), dtype=np.int8)
    stream[:, 0::2] = levels[:, 0:4]
    stream[:, 1::2] = levels[:, 4:8]
    return stream.reshape(-1)


def pick_unique_best(candidates, mismatches, limit):
    best = int(np.min(mismatches))
    winners = candidates[mismatches == best]
    if best > limit:
        raise MeasureError(
            f"latency not found: the best offset {int(winners[0])} has {best} mismatches "
            f"in the first {SEARCH_WORDS} words")
    if winners.size > 1:
        listed = ", ".join(str(int(offset)) for offset in winners[:8])
        raise MeasureError(f"latency not unique: offsets {listed} all have {best} mismatches")
    return int(winners[0])


def find_latency(received, sent, first_edge, t0, ui, max_latency):
    needed = SEARCH_WORDS * WORD_BITS
    if received.size < needed:
        raise MeasureError(
            f"the window holds {received.size // WORD_BITS} words, "
            f"{SEARCH_WORDS} are needed to find the latency")
    if sent.size < needed:
        raise MeasureError(f"only {sent.size} sent bits, {needed} are needed")

    # Keep offsets whose word was wholly sent before its capture
    windows = np.lib.stride_tricks.sliding_window_view(sent, needed)
    offsets = np.arange(windows.shape[0])
    lead_time = first_edge - (t0 + offsets * ui)
    plausible = (lead_time >= WORD_BITS * ui) & (lead_time <= max_latency)
    candidates = offsets[plausible]
    if candidates.size == 0:
        raise MeasureError("latency not found: no sent bit fits the first clk250 edge")

    # Count the mismatches at every offset
    mismatches = np.count_nonzero(windows[candidates] != received[:needed], axis=1)
    return pick_unique_best(candidates, mismatches, SEARCH_MISMATCH_LIMIT)


def compare_bits(edges, levels, sent, t0, ui, max_latency):
    received = data_stream(levels)
    latency = find_latency(received, sent, edges[0], t0, ui, max_latency)

    # Compare every word at that latency
    indices = latency + np.arange(received.size)
    if indices[-1] >= sent.size:
        raise MeasureError(
            f"the sent bits end at {sent.size}, the window needs {indices[-1] + 1}")
    errors = np.flatnonzero(received != sent[indices])
    return {
        "bits_compared": int(received.size),
        "bit_errors": int(errors.size),
        "latency_bits": latency,
        "first_error_bit": int(indices[errors[0]]) if errors.size else -1,
    }


def check_edge_order(levels):
    den, don = levels[:, 0:4], levels[:, 4:8]
    een, eon = levels[:, 8:12], levels[:, 12:16]

    # Pair each edge sample with its data neighbours
    previous = np.zeros_like(don)
    previous[:, 1:] = don[:, :-1]
    previous[1:, 0] = don[:-1, 3]
    valid = np.ones_like(eon, dtype=bool)
    valid[0, 0] = False
    left = np.concatenate([den, previous[valid]], axis=None)
    right = np.concatenate([don, den[valid]], axis=None)
    sample = np.concatenate([een, eon[valid]], axis=None)

    # Count the edge samples that disagree with equal neighbours
    agree = left == right
    return {
        "edge_checked": int(np.count_nonzero(agree)),
        "edge_order_errors": int(np.count_nonzero(agree & (sample != left))),
    }


def zero_crossings(time, values):
    positive = values > 0
    after = np.flatnonzero(positive[:-1] != positive[1:]) + 1
    before = after - 1
    slope = (values[after] - values[before]) / (time[after] - time[before])
    return time[before] - values[before] / slope


def find_delay(time, slicer, sent, t0, ui, start, stop, max_delay):
    # Place the bit boundary at the mean crossing phase
    crossings = zero_crossings(time, slicer)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 2:
        raise MeasureError("the slicer input does not cross zero in the window")
    angles = 2 * np.pi * (crossings - t0) / ui
    mean_angle = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    fraction = (mean_angle / (2 * np.pi)) % 1.0 * ui

    # Take the whole bits that best match the sign at bit centres
    best_agreement, best_delay = -1.0, None
    for whole in range(int(math.floor((max_delay - fraction) / ui)) + 1):
        delay = fraction + whole * ui
        first = math.ceil((start - t0 - delay) / ui - 0.5)
        last = math.floor((stop - t0 - delay) / ui - 0.5)
        if first < 0:
            break
        if last >= sent.size:
            continue
        bits = np.arange(first, last + 1)
        centres = t0 + delay + (bits + 0.5) * ui
        signs = np.interp(centres, time, slicer) > 0
        agreement = np.mean(signs == (sent[bits] == 1))
        if agreement > best_agreement:
            best_agreement, best_delay = agreement, delay
    if best_delay is None:
        raise MeasureError("the sent bits do not cover the slicer window at any delay "
                           "within the latency")
    return best_delay


def fold_eye(time, slicer, sent, t0, ui, delay, start, stop):
    # Keep the bits that lie wholly in the window
    first = math.ceil((start - t0 - delay) / ui)
    last = math.floor((stop - t0 - delay) / ui) - 1
    if first < 0 or last >= sent.size or last < first:
        raise MeasureError("the sent bits do not cover the slicer window")
    bits = np.arange(first, last + 1)
    ones = sent[bits] == 1
    if ones.all() or not ones.any():
        raise MeasureError("the slicer window holds bits of one value only")

    # Sample every bit at the bin centres
    phases = (np.arange(BINS) + 0.5) / BINS * ui
    times = t0 + delay + bits[:, None] * ui + phases[None, :]
    samples = np.interp(times, time, slicer)
    return samples[ones].min(axis=0) - samples[~ones].max(axis=0)


def widest_open_run(heights):
    open_bins = heights > 0
    count = open_bins.size
    if open_bins.all():
        return 0, count
    if not open_bins.any():
        return None, 0

    # Start the scan on a closed bin so that runs wrap
    shift = int(np.argmin(open_bins))
    rolled = np.roll(open_bins, -shift)
    best_start, best_length, run_start = None, 0, None
    for index in range(count + 1):
        is_open = index < count and rolled[index]
        if is_open and run_start is None:
            run_start = index
        elif not is_open and run_start is not None:
            if index - run_start > best_length:
                best_start, best_length = run_start, index - run_start
            run_start = None
    return (best_start + shift) % count, best_length


def eye_figures(heights, ui):
    count = heights.size
    bin_width = ui / count
    run_start, run_length = widest_open_run(heights)

    # Report a closed eye at its least closed bin
    if run_start is None:
        best = int(np.argmax(heights))
        return {"eye_width_ui": 0.0, "eye_phase_s": (best + 0.5) * bin_width}
    if run_length == count:
        best = int(np.argmax(heights))
        return {"eye_width_ui": 1.0, "eye_phase_s": (best + 0.5) * bin_width}

    # Interpolate the zero crossings on both sides of the run
    first = run_start
    last = run_start + run_length - 1
    inside_left, outside_left = heights[first % count], heights[(first - 1) % count]
    inside_right, outside_right = heights[last % count], heights[(last + 1) % count]
    left = first + 0.5 - inside_left / (inside_left - outside_left)
    right = last + 0.5 + inside_right / (inside_right - outside_right)
    return {
        "eye_width_ui": float(right - left) / count,
        "eye_phase_s": float((left + right) / 2 * bin_width) % ui,
    }


def measure_eye(time, slicer, sent, t0, ui, start, stop, max_delay):
    delay = find_delay(time, slicer, sent, t0, ui, start, stop, max_delay)
    heights = fold_eye(time, slicer, sent, t0, ui, delay, start, stop)
    figures = eye_figures(heights, ui)
    return {
        "eye_height_mv": float(np.max(heights)) * 1e3,
        "eye_width_ui": figures["eye_width_ui"],
        "eye_phase_ps": figures["eye_phase_s"] * 1e12,
        "eye_delay_ps": delay * 1e12,
    }


def agreement(transistors, model):
    """Model eye against the transistors' in percent of the transistors' figure."""
    figures = {}
    for name, key in (("height_error_pct", "eye_height_mv"), ("width_error_pct", "eye_width_ui")):
        reference = transistors[key]
        if not reference > 0:
            raise MeasureError(f"the transistor eye has {key} = {reference:.4g}, so the model has nothing to match")
        figures[f"model_{key}"] = model[key]
        figures[name] = abs(model[key] - reference) / reference * 100
    return figures


def vote_lines(levels):
    """den don een eon of each word in hex, bit i from output i."""
    weights = 1 << np.arange(4)
    groups = [levels[:, 4 * group:4 * group + 4] @ weights for group in range(4)]
    return [" ".join(f"{int(value):x}" for value in word) for word in np.column_stack(groups)]


def parse_votes(text):
    figures = {}
    for name in ("cycles", "votes_up", "votes_dn", "net_vote"):
        match = re.search(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if match is None:
            raise MeasureError(f"the vote bench printed no '{name} = N' line")
        figures[name] = int(match.group(1))
    if figures["net_vote"] != figures["votes_up"] - figures["votes_dn"]:
        raise MeasureError("the vote bench's net vote is not its UP votes less its DN votes")
    return figures


def run_vote_bench(bench, words_path):
    try:
        result = subprocess.run([str(bench), "vote", str(words_path)], capture_output=True, text=True,
                                timeout=300)
    except FileNotFoundError:
        raise MeasureError(f"{bench}: no vote bench, run make build") from None
    except subprocess.TimeoutExpired:
        raise MeasureError("the vote bench timed out") from None
    if result.returncode != 0:
        raise MeasureError(f"the vote bench failed ({result.returncode}): {result.stderr.strip()}")
    return parse_votes(result.stdout)


def vote_direction(levels, toward, bench, words_path):
    """Net RTL vote over words sampled while the clock is away from the trained code;
    toward is +1 when the code must rise to reach it, -1 when it must fall."""
    if toward not in (-1, 1) or levels.shape[0] == 0:
        report("the vote check has no word sampled more than two codes from the trained code")
        return {"vote_words_checked": 0, "vote_net": 0, "vote_direction_errors": 1}
    with open(words_path, "w") as handle:
        handle.write("# den don een eon of the lane's words before and during the walk\n")
        handle.write("\n".join(vote_lines(levels)) + "\n")
    votes = run_vote_bench(bench, words_path)
    if votes["cycles"] != levels.shape[0]:
        raise MeasureError(f"the vote bench read {votes['cycles']} words, {levels.shape[0]} were written")
    return {
        "vote_words_checked": int(levels.shape[0]),
        "vote_net": votes["net_vote"],
        "vote_direction_errors": int(votes["net_vote"] * toward <= 0),
    }


def average_power(time, current, vdd, start, stop):
    # Integrate one current over the window
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]])
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)

    # Supplying sources report negative current
    return -vdd * charge / (stop - start)


def measure_energy(time, currents, vdd, ui, start, stop, names=None):
    power = average_power(time, currents.sum(axis=1), vdd, start, stop)
    if power <= 0:
        raise MeasureError(
            f"the supply delivers {power * 1e3:.4g} mW, check the source orientation")
    figures = {"power_mw": power * 1e3, "energy_pj_per_bit": power * ui * 1e12}

    # Split the energy by supply, one named column each
    if names is not None:
        if len(names) != currents.shape[1]:
            raise MeasureError(
                f"{currents.shape[1]} supply currents for {len(names)} supplies {', '.join(names)}")
        for name, column in zip(names, currents.T):
            part = average_power(time, column, vdd, start, stop)
            if part < 0:
                raise MeasureError(
                    f"the {name} supply sinks {-part * 1e3:.4g} mW, check the source orientation")
            figures[f"energy_{name}_pj_per_bit"] = part * ui * 1e12
    return figures


def read_cpu_seconds(path):
    # Take the transient's CPU time from the ngspice log ("rusage all")
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    lines = [line for line in text.splitlines() if line.startswith("Transient analysis time")]
    if len(lines) != 1:
        raise MeasureError(
            f"{path}: {len(lines)} 'Transient analysis time' lines, expected one")
    match = re.fullmatch(r"Transient analysis time\s*=\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*",
                         lines[0])
    if match is None:
        raise MeasureError(f"{path}: garbled line {lines[0]!r}")
    seconds = float(match.group(1))
    if not seconds > 0:
        raise MeasureError(f"{path}: the transient took {seconds} s")
    return seconds


def measure_cpu(seconds, bits_compared):
    if bits_compared <= 0:
        raise MeasureError("no bits compared, so no CPU time per bit")
    return {"lane_cpu_s": seconds, "lane_cpu_s_per_bit": seconds / bits_compared}


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Bit compare, edge order, slicer eye and energy of a lane run.")
    parser.add_argument("--slicer", required=True,
                        help="wrdata file of v(outp)-v(outn) at the slicer input")
    parser.add_argument("--eye-only", action="store_true",
                        help="fold the slicer eye alone, within --max-delay")
    parser.add_argument("--max-delay", type=float,
                        help="with --eye-only, longest delay from the transmitter to the slicer (s)")
    parser.add_argument("--digital",
                        help="wrdata file of clk250, den0-3, don0-3, een0-3, eon0-3")
    parser.add_argument("--supply",
                        help="wrdata file of the supply source currents")
    parser.add_argument("--log",
                        help="ngspice log of the lane run, with the output of 'rusage all'")
    parser.add_argument("--sent", required=True, help="sent bits, one 0 or 1 a line")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply voltage (V)")
    parser.add_argument("--t0", type=float, required=True, help="start of sent bit 0 (s)")
    parser.add_argument("--ui", type=float, required=True, help="unit interval (s)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--stop", type=float, required=True, help="window stop (s)")
    parser.add_argument("--model-slicer",
                        help="model waveform at the slicer input for the same bits, folded like the lane's")
    parser.add_argument("--vote-bench", help="logic bench binary, whose vote mode takes the words")
    parser.add_argument("--vote-from", type=float, help="first clk250 edge of the vote check (s)")
    parser.add_argument("--vote-until", type=float,
                        help="last clk250 edge whose word was sampled more than two codes from the trained code (s)")
    parser.add_argument("--vote-toward", type=int, choices=(-1, 0, 1),
                        help="+1 if the walk raises the code, -1 if it lowers it, 0 for no walk")
    parser.add_argument("--vote-words", help="word file to write for the vote bench")
    parser.add_argument("--max-latency", type=float, default=40e-9,
                        help="longest time from sending a bit to its capture on clk250 (s), "
                             "kept under one pattern period so that the latency is unique")
    args = parser.parse_args(argv)
    if not args.vdd > 0 or not args.ui > 0 or not args.max_latency > 0:
        parser.error("--vdd, --ui and --max-latency must be positive")
    if not args.stop > args.start:
        parser.error("--stop must be later than --start")
    if args.eye_only:
        if args.max_delay is None or not args.max_delay > 0:
            parser.error("--eye-only needs a positive --max-delay")
    elif args.digital is None or args.supply is None or args.log is None:
        parser.error("--digital, --supply and --log are needed unless --eye-only is given")
    vote = [args.vote_bench, args.vote_from, args.vote_until, args.vote_toward, args.vote_words]
    if any(value is not None for value in vote):
        if args.eye_only or any(value is None for value in vote):
            parser.error("the vote check needs all of --vote-bench, --vote-from, --vote-until, "
                         "--vote-toward and --vote-words, and the digital file")
    return args


def run_eye(args):
    sent = read_bits(args.sent)
    time, values = read_wrdata(args.slicer, 1)
    check_cover(args.slicer, time, args.start, args.stop)
    report(f"{time.size} points from {args.slicer}, {sent.size} sent bits")
    return measure_eye(time, values[:, 0], sent, args.t0, args.ui,
                       args.start, args.stop, args.max_delay)


def run(args):
    # Read the inputs
    sent = read_bits(args.sent)
    report(f"{sent.size} sent bits from {args.sent}")
    cpu_seconds = read_cpu_seconds(args.log)
    report(f"{cpu_seconds:.1f} CPU seconds of transient in {args.log}")
    inputs = {}
    sources = [("slicer", args.slicer, 1), ("digital", args.digital, len(DIGITAL_VECTORS)),
               ("supply", args.supply, None)]
    if args.model_slicer:
        sources.append(("model", args.model_slicer, 1))
    for name, path, vectors in sources:
        time, values = read_wrdata(path, vectors)
        check_cover(path, time, args.start, args.stop)
        inputs[name] = (time, values)
        report(f"{time.size} points of {values.shape[1]} vectors from {path}")

    # Compare the bits and check the edge order
    time, digital = inputs["digital"]
    edges, levels = sample_words(time, digital, args.vdd, args.start, args.stop)
    report(f"{edges.size} words between {args.start:.4g} and {args.stop:.4g} s")
    figures = compare_bits(edges, levels, sent, args.t0, args.ui, args.max_latency)
    report(f"latency of {figures['latency_bits']} bits, "
           f"{figures['bit_errors']} errors in {figures['bits_compared']} bits")
    figures.update(check_edge_order(levels))

    # Fold the slicer eye within the latency
    time, slicer = inputs["slicer"]
    max_delay = edges[0] - (args.t0 + (figures["latency_bits"] + WORD_BITS - 1) * args.ui)
    figures.update(measure_eye(time, slicer[:, 0], sent, args.t0, args.ui,
                               args.start, args.stop, max_delay))
    report(f"slicer eye folded at a delay of {figures['eye_delay_ps']:.1f} ps")

    # Fold the model's slicer input over the same bits and window
    if args.model_slicer:
        time, model = inputs["model"]
        model_eye = measure_eye(time, model[:, 0], sent, args.t0, args.ui, args.start, args.stop, max_delay)
        report(f"model eye folded at a delay of {model_eye['eye_delay_ps']:.1f} ps")
        figures.update(agreement(figures, model_eye))

    # Vote the words sampled away from the trained code
    if args.vote_bench:
        time, digital = inputs["digital"]
        threshold = args.vdd / 2
        edges = rising_crossings(time, digital[:, 0], threshold)
        edges = edges[(edges >= args.vote_from) & (edges <= args.vote_until)]
        words = np.column_stack(
            [np.interp(edges, time, digital[:, column]) for column in range(1, digital.shape[1])])
        words = (words > threshold).astype(np.int8).reshape(edges.size, 16)
        figures.update(vote_direction(words, args.vote_toward, args.vote_bench, args.vote_words))
        report(f"{figures['vote_words_checked']} words voted {figures['vote_net']:+d} net")

    # Average the supply power
    time, currents = inputs["supply"]
    figures.update(measure_energy(time, currents, args.vdd, args.ui, args.start, args.stop,
                                  SUPPLY_NAMES))

    # Divide the transient's CPU time by the bits compared
    figures.update(measure_cpu(cpu_seconds, figures["bits_compared"]))
    return figures


def main(argv=None):
    args = parse_arguments(argv)
    try:
        figures = run_eye(args) if args.eye_only else run(args)
    except MeasureError as error:
        print(f"lane_measure: error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
