#!/usr/bin/env python3
"""AMI check: the library as a simulator runs it through pyibis-ami"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

SCRIPTS = Path(__file__).resolve().parent
sys.path.insert(0, str(SCRIPTS))

import lane_measure  # noqa: E402
import model_channel  # noqa: E402
import model_lib  # noqa: E402
import model_wave  # noqa: E402

UI = 500e-12
DT = 1e-12
BITS = 6000
SKIP_BITS = 3000
COMPARE_BITS = 2000
T0 = 1e-9
# Agreement of model and transistor eyes in the specification
AGREEMENT_PCT = 20
# Shorter than a PRBS7 period, so the lane's delay is unique
LANE_MAX_DELAY = 40e-9


class CheckError(Exception):
    pass


def report(message):
    print(f"ami_check: {message}", file=sys.stderr, flush=True)


def prbs31(count):
    state, bits = 0x7FFFFFFF, np.empty(count, dtype=int)
    for index in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        bits[index] = bit
    return bits


def run_model(ami_params, impulse, pad_wave, library=None, info_params=None):
    """AMI_Init and one AMI_GetWave call through pyibis-ami."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    model = AMIModel(str(library or model_lib.LIBRARY))
    init = AMIModelInitializer(dict(ami_params), info_params=info_params)
    init.sample_interval = DT
    init.bit_time = UI
    init.channel_response = list(impulse)
    model.initialize(init)
    message = model.msg.decode() if model.msg else ""
    if not model._ami_mem_handle:
        raise CheckError(f"AMI_Init failed: {message}")
    # One call for the whole wave; the model ends its clock times with -1
    wave, clocks, _ = model.getWave(pad_wave, bits_per_call=int(np.ceil(len(pad_wave) * DT / UI)) + 1)
    ends = np.flatnonzero(clocks < 0)
    return message, wave, clocks[:ends[0]] if ends.size else clocks


def board14_impulse(params, run_dir):
    """h(t) dt at DT from the transmitter through board14 to the pads of the parameter file."""
    pad_r, pad_c = model_channel.read_params(params)
    freq, s, z0 = model_channel.read_touchstone(model_channel.touchstone_from_ladder(run_dir))
    h = model_channel.pad_transfer(freq, model_channel.differential_s(s), 2 * z0, pad_r, pad_c)
    impulse, _ = model_channel.impulse_from_transfer(freq, h)
    return impulse


def pad_wave(sent, impulse, t0, stop):
    """Differential pad voltage for the sent bits, on a DT grid from time zero."""
    _, source = model_wave.transmitter(sent, t0, UI, DT, stop)
    pad = fftconvolve(source, impulse)[:source.size]
    pad += source[0] * (np.sum(impulse) - np.cumsum(impulse)[np.minimum(np.arange(pad.size), impulse.size - 1)])
    return pad


def decide(wave, clocks, sample_after):
    """Decisions of a simulator that samples each bit sample_after its clock time."""
    times = clocks + sample_after
    inside = times < (wave.size - 1) * DT
    return np.interp(times[inside], np.arange(wave.size) * DT, wave) > 0


def count_errors(decisions, sent, skip, compare=COMPARE_BITS):
    """Errors in compare decisions after skip, at the alignment with the fewest, and that
    alignment: decision k samples sent bit k + lag."""
    if decisions.size < skip + compare:
        raise CheckError(f"only {decisions.size} decisions, {skip + compare} needed")
    best = None
    for lag in range(-skip, sent.size - skip - compare + 1):
        errors = int(np.count_nonzero(decisions[skip:skip + compare] != sent[skip + lag:skip + lag + compare]))
        if best is None or errors < best[0]:
            best = (errors, lag)
    if best is None:
        raise CheckError("too few sent bits for the decisions")
    return best


def read_window(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read ({error})") from None
    for line in lines:
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    for name in ("t0", "ui", "start", "stop"):
        if name not in values:
            raise CheckError(f"{path}: no '{name} = number' line")
    if values["ui"] != UI or not values["stop"] > values["start"] > values["t0"] >= 0:
        raise CheckError(f"{path}: expected a {UI * 1e12:.0f} ps UI and t0 < start < stop")
    return values


def corner_of(params):
    try:
        text = Path(params).read_text()
    except FileNotFoundError:
        raise CheckError(f"{params}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{params}: cannot read ({error})") from None
    corners = [line.split("=", 1)[1].strip() for line in text.splitlines()
               if line.split("=", 1)[0].strip() == "corner"]
    if len(corners) != 1:
        raise CheckError(f"{params}: {len(corners)} corner lines, expected one")
    return corners[0]


def lane_agreement(lane_dir, ami_params, impulse, library=None):
    """Eye of the transistor lane run against the library's slicer input for the same bits and window."""
    lane_dir = Path(lane_dir)
    lane_corner, model_corner = corner_of(lane_dir / "model_params.txt"), corner_of(ami_params["params_file"])
    if lane_corner != model_corner:
        raise CheckError(f"the lane run in {lane_dir} is at {lane_corner}, the parameter file at {model_corner}")
    window = read_window(lane_dir / "window.txt")
    sent = lane_measure.read_bits(lane_dir / "sent.txt")
    time, values = lane_measure.read_wrdata(lane_dir / "lane_slicer.txt", 1)
    lane_measure.check_cover(lane_dir / "lane_slicer.txt", time, window["start"], window["stop"])
    if window["t0"] + sent.size * UI < window["stop"]:
        raise CheckError(f"the {sent.size} sent bits end before the window stops")
    report(f"transistor eye of {lane_dir}, {sent.size} bits sent, "
           f"window {window['start'] * 1e9:.1f} to {window['stop'] * 1e9:.1f} ns")
    lane = lane_measure.measure_eye(time, values[:, 0], sent, window["t0"], UI, window["start"], window["stop"],
                                    LANE_MAX_DELAY)

    # The library's slicer input for the same bits, without noise
    wave_in = pad_wave(sent, impulse, window["t0"], window["stop"] + 1e-9)
    _, wave, _ = run_model({**ami_params, "noise": 0}, impulse, wave_in, library)
    times = np.arange(wave.size) * DT
    model = lane_measure.measure_eye(times, wave, sent, window["t0"], UI, window["start"], window["stop"],
                                     LANE_MAX_DELAY)
    return {
        "lane_eye_height_mv": lane["eye_height_mv"],
        "lane_eye_width_ui": lane["eye_width_ui"],
        **lane_measure.agreement(lane, model),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the AMI library through pyibis-ami on board14 "
                                                 "and sample half a UI after each clock time.")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--dir", required=True, help="folder for the channel run")
    parser.add_argument("--bits", type=int, default=BITS, help="bits sent")
    parser.add_argument("--lane", help="lane run folder, whose transistor eye the model's is compared with")
    args = parser.parse_args(argv)
    if args.bits < SKIP_BITS + COMPARE_BITS + 100:
        parser.error(f"--bits must be at least {SKIP_BITS + COMPARE_BITS + 100}")

    try:
        if not model_lib.LIBRARY.is_file():
            raise CheckError(f"{model_lib.LIBRARY}: no such library, run make build")
        params = Path(args.params).resolve()
        ami_params = {"root_name": "jerphi", "params_file": str(params), "noise": 1, "seed": 5}
        Path(args.dir).mkdir(parents=True, exist_ok=True)
        impulse = board14_impulse(params, args.dir)

        # The pad's wave for the bits, from the impulse response
        sent = prbs31(args.bits + 400)
        wave_in = pad_wave(sent, impulse, T0, T0 + (args.bits + 60) * UI)
        report(f"{args.bits} PRBS31 bits through board14 into the library")
        message, wave, clocks = run_model(ami_params, impulse, wave_in)
        report(message)
        if clocks.size < args.bits - 100 or np.any(np.diff(clocks) <= 0):
            raise CheckError(f"{clocks.size} clock times, not rising one a bit")

        # A simulator samples half a UI after each clock time; half a period would sit on the crossings
        errors, lag = count_errors(decide(wave, clocks, UI / 2), sent, SKIP_BITS)
        wrong, _ = count_errors(decide(wave, clocks, UI), sent, SKIP_BITS)

        # Compare with the transistors' eye
        eyes = lane_agreement(args.lane, ami_params, impulse) if args.lane else None
    except (CheckError, model_lib.ModelError, model_channel.ChannelError, model_wave.WaveError,
            lane_measure.MeasureError) as error:
        print(f"ami_check: error: {error}", file=sys.stderr, flush=True)
        return 1

    spacing = np.diff(clocks[SKIP_BITS:])
    print(f"ami_check_bits = {COMPARE_BITS}")
    print(f"ami_check_errors = {errors}")
    print(f"ami_check_latency_bits = {lag}")
    print(f"ami_check_clock_spacing_ps = {np.mean(spacing) * 1e12:.4f}")
    print(f"ami_check_errors_at_half_period = {wrong}")
    failed = False
    if errors:
        print(f"ami_check: error: {errors} bits differ when sampled half a UI after the clock times",
              file=sys.stderr)
        failed = True
    if eyes:
        for name, value in eyes.items():
            print(f"ami_check_{name} = {value:.4g}")
        for name in ("height_error_pct", "width_error_pct"):
            if not eyes[name] <= AGREEMENT_PCT:
                print(f"ami_check: error: {name} = {eyes[name]:.3g}, more than the specification's "
                      f"{AGREEMENT_PCT}%", file=sys.stderr)
                failed = True
    if failed:
        return 1
    report("pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
