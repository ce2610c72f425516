#!/usr/bin/env python3
"""Channel impulse response for the model"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SCRIPTS = Path(__file__).resolve().parent
TX_SOURCE_OHM = 50.0
TX_PAD_F = 200e-15
DT_S = 1e-12
SPAN_S = 45e-9
TAPER_HZ = (20e9, 25e9)
TAIL_LIMIT = 1e-3


class ChannelError(Exception):
    pass


def report(message):
    print(f"model_channel: {message}", file=sys.stderr, flush=True)


def read_params(path):
    """Name = value lines of a model parameter file; only the pad entries are used here."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ChannelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ChannelError(f"{path}: cannot read ({error})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ChannelError(f"{path}:{number}: not 'name = value'")
        name, value = (part.strip() for part in line.split("=", 1))
        values[name] = value
    pad = {}
    for name in ("pad_r_diff_ohm", "pad_c_side_ff"):
        if name not in values:
            raise ChannelError(f"{path}: no {name}")
        try:
            pad[name] = float(values[name])
        except ValueError:
            raise ChannelError(f"{path}: {name} is not a number") from None
    if not pad["pad_r_diff_ohm"] > 0 or not pad["pad_c_side_ff"] >= 0:
        raise ChannelError(f"{path}: the pad needs a positive resistance and a capacitance of at least zero")
    return pad["pad_r_diff_ohm"], pad["pad_c_side_ff"] * 1e-15


def differential_s(s):
    """Sdd of a 4-port whose ports are inp, inn, outp, outn."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ChannelError(f"expected a 4-port, got S of shape {s.shape}")
    sdd = np.empty((s.shape[0], 2, 2), dtype=complex)
    for row, (p, n) in enumerate(((0, 1), (2, 3))):
        for column, (q, m) in enumerate(((0, 1), (2, 3))):
            sdd[:, row, column] = 0.5 * (s[:, p, q] - s[:, p, m] - s[:, n, q] + s[:, n, m])
    return sdd


def s_to_abcd(s, z0):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    if np.any(np.abs(s21) == 0):
        raise ChannelError("the channel passes nothing at some frequency")
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return a, b, c, d


def pad_transfer(freq, sdd, z0_diff, pad_r, pad_c_side):
    """Differential pad voltage over the open-circuit transmitter voltage."""
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    a, b, c, d = s_to_abcd(sdd, z0_diff)

    # Transmitter: 50 ohm per side, then its pad; two caps in series across the pair
    source = 2 * TX_SOURCE_OHM
    y_tx = 1j * omega * TX_PAD_F / 2
    a1, b1, c1, d1 = a, b, y_tx * a + c, y_tx * b + d
    a2, b2 = a1 + source * c1, b1 + source * d1

    # Receiver: termination and pads as fitted from the transistors
    y_rx = 1 / pad_r + 1j * omega * pad_c_side / 2
    return 1 / (a2 + b2 * y_rx)


def impulse_from_transfer(freq, h, dt=DT_S, span=SPAN_S):
    """h(t) dt on a dt grid from a transfer function on a uniform grid from 0 Hz."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 8 or freq[0] != 0:
        raise ChannelError("the sweep must start at 0 Hz")
    step = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ChannelError("the sweep must be on a uniform grid")
    if span * step > 1 + 1e-9:
        raise ChannelError(f"a span of {span:g} s needs a frequency step of at most {1 / span:g} Hz")
    points = int(round(1 / (step * dt)))
    if points < 16:
        raise ChannelError("the time grid is too short")

    # Taper the top of the sweep so that its end makes no ringing
    taper = np.ones_like(freq)
    top = TAPER_HZ[1] if freq[-1] >= TAPER_HZ[1] else freq[-1]
    bottom = TAPER_HZ[0] if freq[-1] >= TAPER_HZ[1] else 0.8 * freq[-1]
    band = (freq > bottom) & (freq <= top)
    taper[band] = 0.5 * (1 + np.cos(math.pi * (freq[band] - bottom) / (top - bottom)))
    taper[freq > top] = 0
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    count = min(freq.size, spectrum.size)
    spectrum[:count] = (h * taper)[:count]
    spectrum[0] = spectrum[0].real
    full = np.fft.irfft(spectrum, n=points)
    keep = int(round(span / dt))
    impulse = full[:keep]
    tail = float(np.sum(np.abs(full[keep:])) / max(np.sum(np.abs(full)), 1e-30))
    return impulse, tail


def write_impulse(path, impulse, dt, lines):
    text = "".join(f"# {line}\n" for line in lines)
    text += f"dt_s = {dt:.6e}\n"
    text += "".join(f"{value:.9e}\n" for value in impulse)
    Path(path).write_text(text)


def touchstone_from_ladder(run_dir):
    """Run the ladder's four-port AC in run_dir and write its Touchstone there."""
    sys.path.insert(0, str(SCRIPTS))
    import channel

    channel.RUN_DIR = Path(run_dir)
    report(f"running the board14 ladder's AC in {run_dir}")
    freq, s = channel.run_ac()
    channel.write_touchstone(freq, s)
    return Path(run_dir) / "board14.s4p"


def read_touchstone(path):
    import skrf

    if not Path(path).is_file():
        raise ChannelError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a bad file
        raise ChannelError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 4:
        raise ChannelError(f"{path}: {network.nports} ports, expected 4")

    # scikit-rf pads a short data block, so count the numbers against the points it read
    numbers = 0
    for line in Path(path).read_text().splitlines():
        line = line.split("!", 1)[0].strip()
        if line and not line.startswith(("#", "[")):
            numbers += len(line.split())
    if network.f.size < 2 or numbers != 33 * network.f.size or not np.all(np.isfinite(network.s)):
        raise ChannelError(f"{path}: {numbers} numbers for {network.f.size} points of a 4-port")
    z0 = np.asarray(network.z0)
    if not np.allclose(z0, z0.flat[0]):
        raise ChannelError(f"{path}: the ports have different reference impedances")
    return network.f, network.s, float(np.real(z0.flat[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Impulse response from the transmitter to the receiver pads.")
    parser.add_argument("--params", required=True, help="model parameter file (pad resistance and capacitance)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--touchstone", help="four-port Touchstone of the channel (inp, inn, outp, outn)")
    source.add_argument("--run-dir", help="run the board14 ladder's AC in this folder and use its Touchstone")
    parser.add_argument("-o", "--output", required=True, help="impulse response file to write")
    parser.add_argument("--dt", type=float, default=DT_S, help="sample interval (s)")
    parser.add_argument("--span", type=float, default=SPAN_S, help="length of the response (s)")
    args = parser.parse_args(argv)

    try:
        pad_r, pad_c = read_params(args.params)
        path = args.touchstone or touchstone_from_ladder(args.run_dir)
        freq, s, z0 = read_touchstone(path)
        report(f"{freq.size} points to {freq[-1] / 1e9:.3g} GHz from {path}")
        h = pad_transfer(freq, differential_s(s), 2 * z0, pad_r, pad_c)
        impulse, tail = impulse_from_transfer(freq, h, args.dt, args.span)
    except ChannelError as error:
        print(f"model_channel: error: {error}", file=sys.stderr, flush=True)
        return 1
    if tail > TAIL_LIMIT:
        print(f"model_channel: error: {tail:.2%} of the response lies past the span", file=sys.stderr)
        return 1

    write_impulse(args.output, impulse, args.dt, [
        "Channel impulse response, open-circuit transmitter to differential pad voltage, h(t) dt",
        f"Written by python3 scripts/model_channel.py from {path}, do not edit",
        f"Transmitter {TX_SOURCE_OHM:g} ohm and {TX_PAD_F * 1e15:g} fF per side;"
        f" receiver {pad_r:.2f} ohm differential and {pad_c * 1e15:.1f} fF per side",
    ])
    report(f"wrote {args.output}")
    pulse = np.convolve(impulse, np.ones(int(round(500e-12 / args.dt))))
    print(f"channel_dc_gain = {float(np.real(h[0])):.5f}")
    print(f"channel_loss_1ghz_db = {-20 * math.log10(abs(np.interp(1e9, freq, np.abs(h))) / abs(h[0])):.3f}")
    print(f"channel_pulse_peak_v = {float(np.max(pulse)):.5f}")
    print(f"channel_pulse_peak_ns = {float(np.argmax(pulse)) * args.dt * 1e9:.4f}")
    print(f"channel_tail_fraction = {tail:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
