#!/usr/bin/env python3
"""Model waveform at the slicer input for a sent bit file"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

SCRIPTS = Path(__file__).resolve().parent
sys.path.insert(0, str(SCRIPTS))

import model_channel  # noqa: E402
import model_lib  # noqa: E402

TX_LEVEL_V = 0.8
TX_EDGE_S = 40e-12
MARGIN_S = 1e-9


class WaveError(Exception):
    pass


def report(message):
    print(f"model_wave: {message}", file=sys.stderr, flush=True)


def read_bits(path):
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from None
    bits = []
    for number, line in enumerate(lines, start=1):
        field = line.strip()
        if not field:
            continue
        if field not in ("0", "1"):
            raise WaveError(f"{path}: line {number} is {field!r}, expected 0 or 1")
        bits.append(int(field))
    if not bits:
        raise WaveError(f"{path}: no bits")
    return np.array(bits)


def read_impulse(path):
    """dt and samples of a model_channel.py impulse file."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from None
    dt, values = None, []
    for number, line in enumerate(lines, start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            if dt is None:
                name, value = (part.strip() for part in line.split("=", 1))
                if name != "dt_s":
                    raise ValueError("no dt_s")
                dt = float(value)
            else:
                values.append(float(line))
        except ValueError:
            raise WaveError(f"{path}:{number}: expected 'dt_s = <seconds>' first, then one number a line") from None
    if dt is None or not dt > 0 or len(values) < 16:
        raise WaveError(f"{path}: no dt_s or fewer than 16 samples")
    return dt, np.array(values)


def transmitter(bits, t0, ui, dt, stop):
    """Open-circuit differential transmitter voltage with linear edges, first level before t0."""
    levels = np.where(bits == 1, TX_LEVEL_V, -TX_LEVEL_V)
    times = np.arange(int(np.ceil(stop / dt)) + 1) * dt
    points_t, points_v = [0.0], [levels[0]]
    for index in range(1, bits.size):
        if levels[index] != levels[index - 1]:
            start = t0 + index * ui
            points_t += [start, start + TX_EDGE_S]
            points_v += [levels[index - 1], levels[index]]
    points_t.append(max(stop, points_t[-1]) + dt)
    points_v.append(points_v[-1])
    return times, np.interp(times, points_t, points_v)


def slicer_wave(lib, params, dt, impulse, bits, t0, ui, stop):
    """Pad voltage by convolution, then the library's CTLE through AMI_GetWave."""
    times, source = transmitter(bits, t0, ui, dt, stop)
    pad = fftconvolve(source, impulse)[:source.size]

    # Before the first sample the pad holds the first level, so settle the convolution's start
    pad += source[0] * (np.sum(impulse) - np.cumsum(impulse)[np.minimum(np.arange(source.size), impulse.size - 1)])
    model = model_lib.AmiModel(lib, params, impulse, dt, ui, noise=False)
    try:
        wave, _ = model.get_wave(pad)
    finally:
        model.close()
    return times, wave


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's slicer-input waveform as wrdata columns.")
    parser.add_argument("--params", required=True, help="model parameter file")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--impulse", help="impulse response file of scripts/model_channel.py")
    source.add_argument("--touchstone", help="four-port Touchstone of the channel")
    parser.add_argument("--sent", required=True, help="sent bits, one 0 or 1 a line")
    parser.add_argument("--t0", type=float, required=True, help="start of sent bit 0 (s)")
    parser.add_argument("--ui", type=float, required=True, help="unit interval (s)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--stop", type=float, required=True, help="window stop (s)")
    parser.add_argument("-o", "--output", required=True, help="waveform file: time and v(sp)-v(sn) a line")
    args = parser.parse_args(argv)
    if not args.ui > 0 or not args.stop > args.start or args.start < 0:
        parser.error("--ui must be positive and --stop later than --start, both at or after zero")

    try:
        lib = model_lib.load()
        bits = read_bits(args.sent)
        if args.touchstone:
            pad_r, pad_c = model_channel.read_params(args.params)
            freq, s, z0 = model_channel.read_touchstone(args.touchstone)
            h = model_channel.pad_transfer(freq, model_channel.differential_s(s), 2 * z0, pad_r, pad_c)
            impulse, _ = model_channel.impulse_from_transfer(freq, h)
            dt = model_channel.DT_S
        else:
            dt, impulse = read_impulse(args.impulse)
        if args.t0 + bits.size * args.ui < args.stop:
            raise WaveError(f"the {bits.size} sent bits end before the window stops")
        report(f"{bits.size} bits through the channel and the model's CTLE")
        times, wave = slicer_wave(lib, Path(args.params).resolve(), dt, impulse, bits, args.t0, args.ui,
                                  args.stop + MARGIN_S)
    except (WaveError, model_lib.ModelError, model_channel.ChannelError) as error:
        print(f"model_wave: error: {error}", file=sys.stderr, flush=True)
        return 1

    keep = (times >= args.start - MARGIN_S) & (times <= args.stop + MARGIN_S)
    np.savetxt(args.output, np.column_stack([times[keep], wave[keep]]), fmt=" %.12e")
    report(f"wrote {np.count_nonzero(keep)} points to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
