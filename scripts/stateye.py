#!/usr/bin/env python3
"""Statistical eye and bathtub on the model"""

import argparse
import math
import shlex
import sys
import textwrap
from pathlib import Path

import numpy as np
from scipy.special import erfc

SCRIPTS = Path(__file__).resolve().parent
sys.path.insert(0, str(SCRIPTS))

import model_channel  # noqa: E402
import model_lib  # noqa: E402

UI_PS = 500.0
TX_LEVEL_V = 0.8
TX_EDGE_PS = 40.0
TARGET_BER = 1e-12
PPM = 300.0
SJ_UIPP = 0.1
SJ_HZ = 1e6
RJ_PS = 1.5
LOOP_CYCLES = 60000
SETTLE_CYCLES = 6000
LOCK_CYCLES = 1500
LOCK_BAND_UI = 0.1
LOCK_HOLD_CYCLES = 125
VOLT_STEP = 0.5e-3
PHASE_STEP_PS = 1.0
EYE_TIME_STEP_PS = 5.0
EYE_SPAN_V = 0.35
EYE_THRESHOLDS = 121
SEED = 11


class EyeError(Exception):
    pass


def report(message):
    print(f"stateye: {message}", file=sys.stderr, flush=True)


# Pulse and statistical eye

def pulse_response(impulse, dt_ps):
    """Pulse of one bit at the slicer, +-TX_LEVEL_V, with the transmitter's linear edge."""
    step = np.cumsum(impulse)
    times = np.arange(step.size) * dt_ps
    points = 40
    ramped = np.zeros_like(step)
    for j in range(points):
        ramped += np.interp(times - (j + 0.5) * TX_EDGE_PS / points, times, step, left=0.0)
    ramped /= points
    delayed = np.interp(times - UI_PS, times, ramped, left=0.0)
    return TX_LEVEL_V * (ramped - delayed)


def cursors(pulse, dt_ps, t_ps):
    """Pulse at t and at whole UIs either side, main cursor first."""
    times = t_ps + UI_PS * np.arange(-int(t_ps // UI_PS), int((pulse.size * dt_ps - t_ps) // UI_PS) + 1)
    times = times[(times >= 0) & (times <= (pulse.size - 1) * dt_ps)]
    values = np.interp(times, np.arange(pulse.size) * dt_ps, pulse)
    main = int(np.argmin(np.abs(times - t_ps)))
    return values[main], np.delete(values, main)


def shifted(density, bins):
    """Density moved by a fractional number of bins, split between the two nearest."""
    low = int(math.floor(bins))
    fraction = bins - low
    return (1 - fraction) * np.roll(density, low) + fraction * np.roll(density, low + 1)


def isi_density(others, step=VOLT_STEP):
    """Density of the sum of +-each cursor with equal odds, on a voltage grid."""
    reach = float(np.sum(np.abs(others)))
    bins = int(math.ceil(reach / step)) + 2
    density = np.zeros(2 * bins + 1)
    density[bins] = 1.0
    for value in others:
        density = 0.5 * (shifted(density, value / step) + shifted(density, -value / step))
    volts = (np.arange(density.size) - bins) * step
    return volts, density / density.sum()


def q_function(x):
    return 0.5 * erfc(x / math.sqrt(2))


def ber_at(pulse, dt_ps, t_ps, offset_v, sigma_v):
    """Bit error ratio of a slicer sampling t_ps after the bit's start."""
    main, others = cursors(pulse, dt_ps, t_ps)
    volts, density = isi_density(others)
    sigma = max(sigma_v, 1e-6)
    one = np.sum(density * q_function((main + volts - offset_v) / sigma))
    zero = np.sum(density * q_function((main - volts + offset_v) / sigma))
    return 0.5 * (one + zero)


def ber_curve(pulse, dt_ps, times_ps, offset_v, sigma_v):
    return np.array([ber_at(pulse, dt_ps, t, offset_v, sigma_v) for t in times_ps])


def eye_map(pulse, dt_ps, times_ps, thresholds_v, sigma_v):
    """Bit error ratio of a slicer at each threshold (rows) and sampling time (columns), without jitter."""
    sigma = max(sigma_v, 1e-6)
    result = np.empty((thresholds_v.size, times_ps.size))
    for column, t in enumerate(times_ps):
        main, others = cursors(pulse, dt_ps, t)
        volts, density = isi_density(others)
        one = q_function((main + volts[None, :] - thresholds_v[:, None]) / sigma) @ density
        zero = q_function((main - volts[None, :] + thresholds_v[:, None]) / sigma) @ density
        result[:, column] = 0.5 * (one + zero)
    return result


def jitter_weights(phases_ps, rj_ps, grid_ps):
    """Density of the sampling phase on a grid: the loop's phases, each spread by random jitter."""
    edges = np.append(grid_ps - PHASE_STEP_PS / 2, grid_ps[-1] + PHASE_STEP_PS / 2)
    counts, _ = np.histogram(phases_ps, bins=edges)
    if counts.sum() == 0:
        raise EyeError("no loop phase falls on the grid")
    weights = counts / counts.sum()
    if rj_ps > 0:
        span = int(math.ceil(8 * rj_ps / PHASE_STEP_PS))
        kernel = np.exp(-0.5 * (np.arange(-span, span + 1) * PHASE_STEP_PS / rj_ps) ** 2)
        weights = np.convolve(weights, kernel / kernel.sum(), mode="same")
    return weights


def bathtub(ber_of_time, base_ps, weights, grid_ps, offsets_ps):
    """Average BER over the phase density, for each extra offset of the sampling clock."""
    keep = weights > 1e-15
    phases, weights = grid_ps[keep], weights[keep]
    result = []
    for offset in offsets_ps:
        result.append(np.sum(weights * ber_of_time(base_ps + phases + offset)))
    return np.array(result)


def opening(offsets_ui, ber, target=TARGET_BER):
    """Width of the run of offsets with BER at or under the target that holds offset zero,
    or the widest run when none holds it, and the distance from zero to its nearer edge."""
    good = ber <= target
    if not good.any():
        return 0.0, 0.0, None
    runs, start = [], None
    for index, ok in enumerate(good):
        if ok and start is None:
            start = index
        if (not ok or index == good.size - 1) and start is not None:
            runs.append((start, index if ok else index - 1))
            start = None
    zero = int(np.argmin(np.abs(offsets_ui)))
    chosen = [run for run in runs if run[0] <= zero <= run[1]]
    if chosen:
        first, last = chosen[0]
    else:
        first, last = max(runs, key=lambda run: run[1] - run[0])

    # Interpolate each edge in log BER
    def edge(inside, outside):
        if outside < 0 or outside >= ber.size:
            return offsets_ui[inside]
        a, b = math.log10(max(ber[inside], 1e-300)), math.log10(max(ber[outside], 1e-300))
        fraction = (math.log10(target) - a) / (b - a) if b != a else 0.0
        return offsets_ui[inside] + fraction * (offsets_ui[outside] - offsets_ui[inside])

    left, right = edge(first, first - 1), edge(last, last + 1)
    return right - left, min(right, -left), (left, right)


# Model runs

def loop_phases(lib, params, impulse_path, centre_code, cycles, seed, sj_uipp=SJ_UIPP):
    options = (f"pattern=prbs31;seed={seed};ppm={PPM:g};sj_uipp={sj_uipp:g};sj_hz={SJ_HZ:g};"
               f"rj_ps={RJ_PS:g};noise=1;centre_code={centre_code:g};channel={impulse_path}")
    link = model_lib.Link(lib, params, options)
    try:
        even, odd = link.run_loop(cycles)
        centre = link.eye_centre_ps()
        sent, errors = link.bits()
    finally:
        link.close()
    return even, odd, centre, sent, errors


def lock_cycles(even, odd, band=LOCK_BAND_UI, hold=LOCK_HOLD_CYCLES):
    """First cycle from which the data phase holds within the band of its settled mean
    for the hold time, or None if it never does."""
    phase = (even + odd) / 2
    valid = np.isfinite(phase)
    if np.count_nonzero(valid) < 2:
        return None
    settled = np.mean(phase[valid][phase[valid].size // 2:])
    inside = valid & (np.abs(phase - settled) <= band)
    run = 0
    for index in range(inside.size - 1, -1, -1):
        run = run + 1 if inside[index] else 0
        inside[index] = run >= hold
    found = np.flatnonzero(inside)
    return int(found[0]) if found.size else None


# Plot

def write_plot(path, offsets_ui, ber, bounds, figures, title, command, eye=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if eye is None:
        fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    else:
        fig, (eye_ax, ax) = plt.subplots(1, 2, figsize=(12.0, 4.6), dpi=100)

    # Statistical eye as contours of the error ratio
    if eye is not None:
        times_ui, thresholds_mv, eye_ber = eye
        levels = np.log10(np.maximum(eye_ber, 1e-30))
        shade = eye_ax.contourf(times_ui, thresholds_mv, levels, levels=np.arange(-30, 0.5, 1.5), cmap="viridis")
        lines = eye_ax.contour(times_ui, thresholds_mv, levels, levels=[-12, -9, -6, -3], colors="white",
                               linewidths=0.8)
        eye_ax.clabel(lines, fmt=lambda value: f"1e{value:.0f}", fontsize=7)
        fig.colorbar(shade, ax=eye_ax, label="log10 bit error ratio")
        eye_ax.set_xlabel("Time from where the CDR samples on average (UI)")
        eye_ax.set_ylabel("Slicer threshold (mV)")
        eye_ax.set_title("Statistical eye at the slicer, without jitter")

    # Bathtub against the clock offset
    ax.semilogy(offsets_ui, np.maximum(ber, 1e-30), color="tab:blue", label="model, estimated")
    ax.axhline(TARGET_BER, color="tab:red", linestyle="--", linewidth=1, label="1e-12")
    ax.axvline(0, color="0.4", linewidth=0.8)
    if bounds:
        ax.axvspan(bounds[0], bounds[1], color="tab:green", alpha=0.12,
                   label=f"opening {figures['opening_ui']:.3f} UI")
    ax.set_ylim(1e-20, 1)
    ax.set_xlim(offsets_ui[0], offsets_ui[-1])
    ax.set_xlabel("Sampling clock offset from where the CDR puts it (UI)")
    ax.set_ylabel("Bit error ratio")
    ax.set_title(title)
    ax.grid(True, which="major", alpha=0.4)
    ax.legend(loc="lower left", fontsize=8)
    lines = [f"Slicer and CTLE noise {figures['assumed_noise_mv']:.2f} mV rms, RJ {RJ_PS:g} ps rms, "
             f"SJ {SJ_UIPP:g} UIpp at {SJ_HZ / 1e6:g} MHz, {PPM:g} ppm; "
             f"data margin {figures['data_margin_ui']:.3f} UI"]
    lines += textwrap.wrap(f"Made by {command}", 120 if eye is None else 220)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.25")
    fig.tight_layout(rect=(0, 0.03 + 0.022 * len(lines), 1, 1))
    fig.savefig(path)
    plt.close(fig)


# Main

def read_pad_and_noise(path):
    text = Path(path).read_text()
    values = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            values[name] = value
    try:
        slicer = float(values["slicer_noise_mv"])
        ctle = float(values["ctle_noise_mv"])
        offset = float(values["slicer_offset_mv"])
    except (KeyError, ValueError) as error:
        raise EyeError(f"{path}: no usable noise or offset figure ({error})") from None
    return math.hypot(slicer, ctle) * 1e-3, offset * 1e-3, values.get("corner", "unnamed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical eye of the model at an estimated BER of 1e-12.")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--channel", required=True,
                        help="board14 (runs the ladder's AC in --dir) or a four-port Touchstone file")
    parser.add_argument("--dir", required=True, help="folder for the impulse response and the runs")
    parser.add_argument("--plot", help="PNG of the bathtub to write")
    parser.add_argument("--eye-plot", action="store_true",
                        help="draw the statistical eye beside the bathtub in --plot")
    parser.add_argument("--cycles", type=int, default=LOOP_CYCLES, help="clk250 cycles of the 300 ppm loop run")
    parser.add_argument("--lock-starts", type=int, default=32, help="starting codes for the lock time, 0 for none")
    parser.add_argument("--label", help="command to name on the plot, where a make target ran this")
    args = parser.parse_args(argv)
    if args.cycles <= SETTLE_CYCLES:
        parser.error(f"--cycles must exceed the {SETTLE_CYCLES} settling cycles")
    command = args.label or "python3 scripts/stateye.py " + " ".join(
        shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))

    out = Path(args.dir)
    out.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    try:
        lib = model_lib.load()
        sigma, offset, corner = read_pad_and_noise(params)

        # Channel impulse response and the model's CTLE on it
        pad_r, pad_c = model_channel.read_params(params)
        touchstone = (model_channel.touchstone_from_ladder(out) if args.channel == "board14"
                      else Path(args.channel))
        freq, s, z0 = model_channel.read_touchstone(touchstone)
        h = model_channel.pad_transfer(freq, model_channel.differential_s(s), 2 * z0, pad_r, pad_c)
        impulse, _ = model_channel.impulse_from_transfer(freq, h)
        impulse_path = out / "impulse.txt"
        model_channel.write_impulse(impulse_path, impulse, model_channel.DT_S,
                                    [f"Written by {command}, do not edit"])
        model = model_lib.AmiModel(lib, params, impulse, model_channel.DT_S, UI_PS * 1e-12, noise=False)
        equalised = model.impulse
        model.close()
        report(model.message)
        dt_ps = model_channel.DT_S * 1e12
        pulse = pulse_response(equalised, dt_ps)

        # Loop at 300 ppm with jitter, started on the eye centre
        report(f"loop run of {args.cycles} cycles at {PPM:g} ppm")
        even, odd, centre, sent, errors = loop_phases(lib, params, impulse_path, 0.0, args.cycles, SEED)
        even, odd = even[SETTLE_CYCLES:], odd[SETTLE_CYCLES:]
        if not (np.all(np.isfinite(even)) and np.all(np.isfinite(odd))):
            raise EyeError("the loop run left cycles unsampled")

        # Lock time from every starting code, without the sinusoidal jitter that the band would hold
        lock = []
        for start in range(args.lock_starts):
            e, o, _, _, _ = loop_phases(lib, params, impulse_path, start, LOCK_CYCLES, SEED + start, sj_uipp=0)
            cycles = lock_cycles(e, o)
            if cycles is None:
                raise EyeError(f"the loop did not settle from code {start}")
            lock.append(cycles * 8)
    except (model_lib.ModelError, model_channel.ChannelError, EyeError, OSError) as error:
        print(f"stateye: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Bathtub against an extra offset of the clock, even and odd bits apart
    grid = np.arange(-0.5 * UI_PS, 0.5 * UI_PS + PHASE_STEP_PS / 2, PHASE_STEP_PS)
    offsets = np.arange(-0.6 * UI_PS, 0.6 * UI_PS + PHASE_STEP_PS / 2, 2 * PHASE_STEP_PS)
    times = np.arange(centre - 1.2 * UI_PS, centre + 1.2 * UI_PS, PHASE_STEP_PS)
    report("statistical eye")
    table = ber_curve(pulse, dt_ps, times, offset, sigma)

    def ber_of_time(t):
        return np.interp(t, times, table, left=0.5, right=0.5)

    curves = []
    for phases in (even, odd):
        weights = jitter_weights(phases * UI_PS, RJ_PS, grid)
        curves.append(bathtub(ber_of_time, centre, weights, grid, offsets))
    ber = 0.5 * (curves[0] + curves[1])
    offsets_ui = offsets / UI_PS
    width, margin, bounds = opening(offsets_ui, ber)
    clean_width, _, _ = opening(times / UI_PS - centre / UI_PS, table)

    figures = {
        "opening_ui": width,
        "data_margin_ui": margin,
        "lock_ui": max(lock) if lock else -1,
        "assumed_noise_mv": sigma * 1e3,
        "assumed_offset_mv": offset * 1e3,
        "assumed_rj_ps": RJ_PS,
        "assumed_sj_uipp": SJ_UIPP,
        "assumed_sj_mhz": SJ_HZ / 1e6,
        "assumed_ppm": PPM,
        "loop_cycles": args.cycles - SETTLE_CYCLES,
        "loop_phase_even_mean_ui": float(np.mean(even)),
        "loop_phase_odd_mean_ui": float(np.mean(odd)),
        "loop_phase_min_ui": float(min(even.min(), odd.min())),
        "loop_phase_max_ui": float(max(even.max(), odd.max())),
        "loop_bits_sent": sent,
        "loop_bit_errors": errors,
        "static_opening_ui": clean_width,
        "ber_at_clock_log10": math.log10(max(float(np.interp(0.0, offsets_ui, ber)), 1e-300)),
    }
    report(f"the figures are model estimates at {corner}: slicer and CTLE noise "
           f"{sigma * 1e3:.3f} mV rms, random jitter {RJ_PS:g} ps rms, sinusoidal jitter "
           f"{SJ_UIPP:g} UIpp at {SJ_HZ / 1e6:g} MHz, {PPM:g} ppm, the loop's phase from "
           f"{args.cycles - SETTLE_CYCLES} cycles")
    if args.plot:
        eye = None
        if args.eye_plot:
            report("statistical eye map")
            eye_times = np.arange(centre - UI_PS, centre + UI_PS + EYE_TIME_STEP_PS / 2, EYE_TIME_STEP_PS)
            thresholds = np.linspace(-EYE_SPAN_V, EYE_SPAN_V, EYE_THRESHOLDS)
            eye = ((eye_times - centre) / UI_PS, thresholds * 1e3,
                   eye_map(pulse, dt_ps, eye_times, thresholds, sigma))
        write_plot(args.plot, offsets_ui, ber, bounds, figures,
                   f"Bathtub of the model at {corner}, {Path(args.channel).stem}", command, eye)
        report(f"wrote {args.plot}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
