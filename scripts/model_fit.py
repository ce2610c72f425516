#!/usr/bin/env python3
"""CTLE and pad fits for the model parameters"""

import argparse
import math
import sys
import warnings

import numpy as np

ZEROS = 2
POLES = 5
FIT_BAND_HZ = (1e6, 10e9)
REPORT_STOP_HZ = 5e9
SOURCE_OHM = 50.0
SOURCE_VOLTS = 0.5
CTLE_LIMIT_DB = 0.5
PAD_LIMIT_PCT = 10.0


class FitError(Exception):
    pass


def report(message):
    print(f"model_fit: {message}", file=sys.stderr, flush=True)


def read_ac(path):
    """Frequency, pad voltage and slicer-input voltage from the deck's wrdata file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise FitError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: garbled table ({error})") from None
    if table.size == 0:
        raise FitError(f"{path}: empty file")
    if table.shape[1] != 5:
        raise FitError(f"{path}: {table.shape[1]} columns, expected frequency and two complex vectors")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: non-finite value")
    freq = table[:, 0]
    if freq.size < 20 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: the frequency column must rise over at least 20 points")
    pad = table[:, 1] + 1j * table[:, 2]
    slicer = table[:, 3] + 1j * table[:, 4]
    if np.any(np.abs(pad) == 0):
        raise FitError(f"{path}: the pad voltage is zero")
    return freq, pad, slicer


def cascade_response(freq, gain, zeros_hz, poles_hz):
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    h = np.full(s.shape, gain, dtype=complex)
    for zero in zeros_hz:
        h = h * (1 + s / (2 * math.pi * zero))
    for pole in poles_hz:
        h = h / (1 + s / (2 * math.pi * pole))
    return h


def fit_errors(freq, measured, fitted, stop):
    band = freq <= stop
    ratio = fitted[band] / measured[band]
    return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            float(np.max(np.abs(np.degrees(np.angle(ratio))))))


def fit_ctle(freq, response, zeros=ZEROS, poles=POLES):
    """Real zeros and poles of gain * prod(1 + s/wz) / prod(1 + s/wp), fitted to the complex response."""
    from scipy.optimize import least_squares

    band = (freq >= FIT_BAND_HZ[0]) & (freq <= FIT_BAND_HZ[1])
    if np.count_nonzero(band) < 2 * (1 + zeros + poles):
        raise FitError("too few points in the fit band")
    f, h = freq[band], response[band]

    def unpack(x):
        return x[0], np.exp(x[1:1 + zeros]), np.exp(x[1 + zeros:])

    def residual(x):
        gain, z, p = unpack(x)
        error = (cascade_response(f, gain, z, p) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    # Start from several spreads and keep the best
    best = None
    for zero_span, pole_span in (((1e8, 1e9), (5e8, 1e10)), ((2e8, 4e8), (8e8, 2e10)),
                                 ((5e7, 5e8), (3e8, 5e9))):
        start = np.concatenate([[abs(h[0])], np.log(np.geomspace(*zero_span, zeros)),
                                np.log(np.geomspace(*pole_span, poles))])
        solution = least_squares(residual, start, method="lm", max_nfev=20000)
        if best is None or solution.cost < best.cost:
            best = solution
    gain, z, p = unpack(best.x)
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(p)) and gain > 0):
        raise FitError("the CTLE fit diverged")
    return float(gain), np.sort(z), np.sort(p)


def pad_admittance(pad):
    """Differential admittance at the pad, driven by 0.5 V per side behind 50 ohm."""
    return (SOURCE_VOLTS - pad / 2) / SOURCE_OHM / pad


def fit_pad(freq, pad):
    """Differential resistance and capacitance per side that match the pad admittance."""
    band = (freq >= 10e6) & (freq <= REPORT_STOP_HZ)
    if np.count_nonzero(band) < 4:
        raise FitError("too few points below 5 GHz for the pad fit")
    omega = 2 * math.pi * freq[band]
    y = pad_admittance(pad[band])
    conductance = float(np.mean(y.real))
    capacitance = float(np.sum(y.imag * omega) / np.sum(omega * omega))
    if conductance <= 0 or capacitance <= 0:
        raise FitError("the pad admittance is not a resistor and a capacitor")
    fitted = conductance + 1j * omega * capacitance
    error = float(np.max(np.abs(fitted - y) / np.abs(y)))
    return 1 / conductance, 2 * capacitance, error


def format_list(values):
    return " ".join(f"{value:.6e}" for value in values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the CTLE and pad of a model_ctle.sp AC run.")
    parser.add_argument("ac", help="wrdata file of v(rxp,rxn) and v(sp,sn)")
    args = parser.parse_args(argv)

    try:
        freq, pad, slicer = read_ac(args.ac)
        report(f"{freq.size} points from {freq[0]:.3g} to {freq[-1]:.3g} Hz")
        response = slicer / pad
        gain, zeros, poles = fit_ctle(freq, response)
        fitted = cascade_response(freq, gain, zeros, poles)
        error_db, error_deg = fit_errors(freq, response, fitted, REPORT_STOP_HZ)
        pad_r, pad_c, pad_error = fit_pad(freq, pad)
    except FitError as error:
        print(f"model_fit: error: {error}", file=sys.stderr, flush=True)
        return 1

    peaking = 20 * math.log10(abs(np.interp(1e9, freq, np.abs(response))) / abs(response[0]))
    print(f"ctle_dc_gain = {gain:.6g}")
    print(f"ctle_zero_hz = {format_list(zeros)}")
    print(f"ctle_pole_hz = {format_list(poles)}")
    print(f"ctle_fit_error_db = {error_db:.4f}")
    print(f"ctle_fit_error_deg = {error_deg:.3f}")
    print(f"ctle_peaking_db = {peaking:.3f}")
    print(f"pad_r_diff_ohm = {pad_r:.4f}")
    print(f"pad_c_side_ff = {pad_c * 1e15:.3f}")
    print(f"pad_fit_error_pct = {pad_error * 100:.3f}")
    if error_db > CTLE_LIMIT_DB:
        print(f"model_fit: error: the CTLE fit is {error_db:.2f} dB off below 5 GHz", file=sys.stderr)
        return 1
    if pad_error * 100 > PAD_LIMIT_PCT:
        print(f"model_fit: error: the pad fit is {pad_error * 100:.1f}% off below 5 GHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
