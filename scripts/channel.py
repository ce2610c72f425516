#!/usr/bin/env python3
# board14 channel generator

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "board14.spice"
RUN_DIR = ROOT / "build" / "channel"
PLOT = ROOT / "doc" / "channel_loss.png"
COMMAND = "python3 scripts/channel.py"

C0 = 299792458.0
MU0 = 4e-7 * math.pi

# Board stackup and loss
LENGTH = 0.70
Z_ODD = 50.0
ER = 4.0
TAN_DELTA = 0.020
COPPER_T = 18e-6
COPPER_SIGMA = 5.8e7
ROUGHNESS_RMS = 2.0e-6
TARGET_LOSS_DB = 14.0
LOSS_TOLERANCE_DB = 0.3

# Ladder shape
SECTIONS = 20
SECTION_SPREAD = 0.5
SKIN_POLES_HZ = (15e6, 150e6, 1.5e9, 15e9)
DIELECTRIC_POLES_HZ = (300e6, 3e9, 30e9)
FIT_BAND_HZ = (10e6, 10e9)

# Connector and package escape lumps, per side
ESCAPE_C = 0.15e-12
ESCAPE_L = 0.5e-9
CONNECTOR_L = 0.4e-9
CONNECTOR_C = 0.2e-12

# AC and pulse runs
AC_STEP_HZ = 20e6
AC_STOP_HZ = 25e9
PULSE_WIDTH = 500e-12
PULSE_EDGE = 40e-12
PULSE_START = 100e-12
PULSE_VOLTS = 1.0
TRAN_STOP = 30e-9
TRAN_MAX_STEP = 2e-12
PULSE_TOLERANCE = 0.05
DELAY_TOLERANCE = 0.02


# Physics

def stripline_spacing(width):
    """Plane-to-plane spacing b that gives Z_ODD for a centred stripline."""
    return math.exp(Z_ODD * math.sqrt(ER) / 60.0) * 0.67 * math.pi * (0.8 * width + COPPER_T) / 4.0


def resistance_per_metre(width, freq):
    """DC and rough-copper skin resistance of trace plus planes."""
    freq = np.asarray(freq, dtype=float)
    spacing = stripline_spacing(width)
    surface = np.sqrt(math.pi * freq * MU0 / COPPER_SIGMA)
    geometry = (1 + 2 * width / (spacing - COPPER_T)
                + (spacing + COPPER_T) / (math.pi * (spacing - COPPER_T))
                * math.log((2 * spacing - COPPER_T) / COPPER_T))
    alpha = 2.7e-3 * surface * ER * Z_ODD / (30 * math.pi * (spacing - COPPER_T)) * geometry
    skin_depth = 1 / np.sqrt(math.pi * np.maximum(freq, 1.0) * MU0 * COPPER_SIGMA)
    rough = 1 + 2 / math.pi * np.arctan(1.4 * (ROUGHNESS_RMS / skin_depth) ** 2)
    r_dc = 1 / (COPPER_SIGMA * width * COPPER_T)
    r_ac = 2 * Z_ODD * alpha * rough
    return r_dc, np.sqrt(r_dc ** 2 + r_ac ** 2)


def fit_skin(width):
    """Series R0 plus parallel R-L branches whose real part follows R(f)."""
    from scipy.optimize import nnls

    freq = np.logspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), 240)
    omega = 2 * math.pi * freq
    r_dc, r_total = resistance_per_metre(width, freq)
    target = r_total - r_dc
    tau = 1 / (2 * math.pi * np.array(SKIN_POLES_HZ))
    basis = np.array([(omega * tk) ** 2 / (1 + (omega * tk) ** 2) for tk in tau]).T
    weight = 1 / target
    r_branch, _ = nnls(basis * weight[:, None], target * weight)
    used = r_branch > 0
    return r_dc, r_branch[used], (r_branch * tau)[used]


def fit_dielectric():
    """Shunt C plus series R-C branches whose conductance is w C tan(delta)."""
    from scipy.optimize import nnls

    freq = np.logspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), 240)
    omega = 2 * math.pi * freq
    c_line = math.sqrt(ER) / (C0 * Z_ODD)
    target = omega * c_line * TAN_DELTA
    tau = 1 / (2 * math.pi * np.array(DIELECTRIC_POLES_HZ))
    basis = np.array([omega ** 2 * tk / (1 + (omega * tk) ** 2) for tk in tau]).T
    weight = 1 / target
    c_branch, _ = nnls(basis * weight[:, None], target * weight)
    used = c_branch > 0
    c_branch = c_branch[used]
    r_branch = tau[used] / c_branch
    omega_ref = 2 * math.pi * 1e9
    c_inf = c_line - np.imag(shunt_admittance(c_branch, r_branch, omega_ref)) / omega_ref
    return c_branch, r_branch, c_inf


def series_impedance(r0, r_branch, l_branch, omega):
    z = np.full(np.shape(omega), r0, dtype=complex)
    for r, l in zip(r_branch, l_branch):
        z = z + r * 1j * omega * l / (r + 1j * omega * l)
    return z


def shunt_admittance(c_branch, r_branch, omega):
    y = np.zeros(np.shape(omega), dtype=complex)
    for c, r in zip(c_branch, r_branch):
        y = y + 1j * omega * c / (1 + 1j * omega * r * c)
    return y


def line_model(width):
    """Per-metre ladder values for one line of the pair."""
    r_dc, r_skin, l_skin = fit_skin(width)
    c_diel, r_diel, c_inf = fit_dielectric()
    l_ext = math.sqrt(ER) / C0 * Z_ODD
    return {
        "width": width, "r_dc": r_dc, "r_skin": r_skin, "l_skin": l_skin,
        "c_diel": c_diel, "r_diel": r_diel, "c_inf": c_inf, "l_ext": l_ext,
        "z_line": math.sqrt(l_ext / c_inf), "delay": LENGTH * math.sqrt(l_ext * c_inf),
    }


def section_lengths():
    """Unequal section lengths so that the lumps do not add up at one Bragg frequency."""
    shape = 1 + SECTION_SPREAD * np.linspace(-1, 1, SECTIONS)
    return shape / shape.sum() * LENGTH


# Two-port algebra

def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def abcd_tline(z0, delay, omega):
    phase = omega * delay
    return np.array([[np.cos(phase) + 0j, 1j * z0 * np.sin(phase)],
                     [1j * np.sin(phase) / z0, np.cos(phase) + 0j]])


def abcd_line(z, y, length):
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    return np.array([[np.cosh(gamma * length), zc * np.sinh(gamma * length)],
                     [np.sinh(gamma * length) / zc, np.cosh(gamma * length)]])


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ijf,jkf->ikf", total, stage)
    return total


def abcd_to_s21(abcd, z_ref=50.0):
    (a, b), (c, d) = abcd
    return 2 / (a + b / z_ref + c * z_ref + d)


def lumps(omega):
    escape = cascade(abcd_shunt(1j * omega * ESCAPE_C), abcd_series(1j * omega * ESCAPE_L),
                     abcd_shunt(1j * omega * ESCAPE_C))
    connector = cascade(abcd_series(1j * omega * CONNECTOR_L / 2), abcd_shunt(1j * omega * CONNECTOR_C),
                        abcd_series(1j * omega * CONNECTOR_L / 2))
    return escape, connector


def ladder_s21(model, freq):
    """S21 of one line as the netlist builds it."""
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    escape, connector = lumps(omega)
    stages = [escape, connector]
    lengths = section_lengths()
    delays = lengths / LENGTH * model["delay"]
    for index, piece in enumerate(lengths):
        stages.append(abcd_tline(model["z_line"], delays[index] / 2, omega))
        stages.append(abcd_series(series_impedance(model["r_dc"] * piece, model["r_skin"] * piece,
                                                   model["l_skin"] * piece, omega)))
        stages.append(abcd_shunt(shunt_admittance(model["c_diel"] * piece, model["r_diel"] / piece, omega)))
        stages.append(abcd_tline(model["z_line"], delays[index] / 2, omega))
    stages += [connector, escape]
    return abcd_to_s21(cascade(*stages))


def physical_s21(width, freq):
    """S21 of the closed-form line: skin R with internal L, and a flat tan(delta)."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * math.pi * freq
    r_dc, r_total = resistance_per_metre(width, freq)
    l_ext = math.sqrt(ER) / C0 * Z_ODD
    c_line = math.sqrt(ER) / (C0 * Z_ODD)
    z = r_total + 1j * omega * l_ext + 1j * (r_total - r_dc)
    y = 1j * omega * c_line * (1 - 1j * TAN_DELTA)
    escape, connector = lumps(omega)
    return abcd_to_s21(cascade(escape, connector, abcd_line(z, y, LENGTH), connector, escape))


def solve_width():
    """Trace width that puts the ladder at the target loss at 1 GHz."""
    from scipy.optimize import brentq

    def excess(width):
        return -db(ladder_s21(line_model(width), [1e9]))[0] - TARGET_LOSS_DB

    return brentq(excess, 10e-6, 200e-6, xtol=1e-9)


# Measurement

def db(h):
    return 20 * np.log10(np.abs(h))


def sdd_from_single_ended(s):
    """Sdd21 and Sdd11 from 4-port S with ports inp, inn, outp, outn."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ValueError(f"expected S of shape (n, 4, 4), got {s.shape}")
    sdd21 = 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])
    sdd11 = 0.5 * (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1])
    return sdd21, sdd11


def loss_at(freq, h, f0):
    """Insertion loss in dB (positive) at f0, interpolated in dB."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(-np.interp(f0, freq, db(h)))


def loss_in_budget(loss_db):
    return abs(loss_db - TARGET_LOSS_DB) <= LOSS_TOLERANCE_DB


def corner_frequency(freq, h, drop_db=3.0):
    """First frequency where |h| falls drop_db below its value at the lowest frequency."""
    level = db(h)
    below = np.nonzero(level <= level[0] - drop_db)[0]
    if below.size == 0:
        raise ValueError(f"response never falls {drop_db} dB")
    k = below[0]
    return float(np.interp(level[0] - drop_db, [level[k], level[k - 1]], [freq[k], freq[k - 1]]))


def group_delay(freq, h, f0):
    phase = np.unwrap(np.angle(h))
    delay = -np.gradient(phase, 2 * math.pi * np.asarray(freq, dtype=float))
    return float(np.interp(f0, freq, delay))


def pulse_source(t):
    """Open-circuit differential source of the pulse run."""
    rise = np.clip((t - PULSE_START) / PULSE_EDGE, 0, 1)
    fall = np.clip((t - PULSE_START - PULSE_WIDTH) / PULSE_EDGE, 0, 1)
    return PULSE_VOLTS * (rise - fall)


def response_from_sparams(freq, h, source, dt, points):
    """Matched-load output for an open-circuit source behind the reference impedance.

    freq must start at 0 Hz on a uniform grid. The source is sampled at dt
    for the given number of points, which must span at least 1/df.
    """
    freq = np.asarray(freq, dtype=float)
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ValueError("frequency grid must be uniform from 0 Hz")
    if points * dt < 1 / step * (1 - 1e-9):
        raise ValueError("time record is shorter than 1/df, so the response would alias")
    spectrum = np.fft.rfft(source)
    bins = np.fft.rfftfreq(points, dt)
    real = np.interp(bins, freq, np.real(h), right=0.0)
    imag = np.interp(bins, freq, np.imag(h), right=0.0)
    return np.fft.irfft(spectrum * (real + 1j * imag) / 2, n=points)


def compare_pulses(t, simulated, predicted):
    """Peak values and times of both, and the worst difference over the larger peak."""
    simulated = np.asarray(simulated)
    predicted = np.asarray(predicted)
    if simulated.shape != predicted.shape or simulated.size == 0:
        raise ValueError("pulse records differ in length or are empty")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(predicted))):
        raise ValueError("pulse record holds a non-finite value")
    k_sim = int(np.argmax(np.abs(simulated)))
    k_pre = int(np.argmax(np.abs(predicted)))
    peak = max(abs(simulated[k_sim]), abs(predicted[k_pre]))
    if peak == 0:
        raise ValueError("both pulse responses are zero")
    return {
        "peak_sim": float(simulated[k_sim]), "time_sim": float(t[k_sim]),
        "peak_fft": float(predicted[k_pre]), "time_fft": float(t[k_pre]),
        "worst": float(np.max(np.abs(simulated - predicted)) / peak),
    }


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with a header row and the expected column count."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    body = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            body.append([float(x) for x in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    data = np.array(body)
    if data.shape[0] < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the sweep column does not increase")
    return data


# Netlist

def spice_value(x):
    return f"{x:.6g}"


def write_netlist(model, path):
    lengths = section_lengths()
    delays = lengths / LENGTH * model["delay"]
    out = [
        "* board14 channel, 70 cm stripline pair",
        f"* Generated by {COMMAND}, do not edit",
        f"* Uncoupled lines, {Z_ODD:g} ohm each to node 0. Er {ER:g}, tan delta {TAN_DELTA:g},"
        f" trace {model['width'] * 1e6:.1f} um x {COPPER_T * 1e6:g} um, roughness {ROUGHNESS_RMS * 1e6:g} um rms.",
        f"* Escape {ESCAPE_C * 1e12:g} pF, {ESCAPE_L * 1e9:g} nH, {ESCAPE_C * 1e12:g} pF."
        f" Connector {CONNECTOR_L * 1e9 / 2:g} nH, {CONNECTOR_C * 1e12:g} pF, {CONNECTOR_L * 1e9 / 2:g} nH.",
        f"* {SECTIONS} lossy sections, each a lossless T line with its skin and dielectric lumps in the middle.",
        "",
        ".subckt board14 inp inn outp outn",
    ]
    for line, first, last in (("p", "inp", "outp"), ("n", "inn", "outn")):
        out.append("")
        out.append(f"* line {line} escape and connector")
        out += [
            f"Ce1{line} {first} 0 {spice_value(ESCAPE_C)}",
            f"Le1{line} {first} {line}e1 {spice_value(ESCAPE_L)}",
            f"Ce2{line} {line}e1 0 {spice_value(ESCAPE_C)}",
            f"Lc1{line} {line}e1 {line}c1 {spice_value(CONNECTOR_L / 2)}",
            f"Cc1{line} {line}c1 0 {spice_value(CONNECTOR_C)}",
            f"Lc2{line} {line}c1 {line}t0 {spice_value(CONNECTOR_L / 2)}",
        ]
        out.append(f"* line {line} sections")
        node = f"{line}t0"
        for index, piece in enumerate(lengths):
            if index == 0:
                delay = delays[0] / 2
            else:
                delay = (delays[index - 1] + delays[index]) / 2
            start = f"{line}s{index}"
            out.append(f"T{line}{index} {node} 0 {start} 0 Z0={spice_value(model['z_line'])}"
                       f" TD={spice_value(delay)} rel=10")
            out.append(f"R{line}{index}d {start} {start}a {spice_value(model['r_dc'] * piece)}")
            previous = f"{start}a"
            for branch, (r, l) in enumerate(zip(model["r_skin"], model["l_skin"])):
                following = f"{start}{'bcdefg'[branch]}" if branch < len(model["r_skin"]) - 1 else f"{start}m"
                out.append(f"R{line}{index}s{branch} {previous} {following} {spice_value(r * piece)}")
                out.append(f"L{line}{index}s{branch} {previous} {following} {spice_value(l * piece)}")
                previous = following
            for branch, (c, r) in enumerate(zip(model["c_diel"], model["r_diel"])):
                inner = f"{start}g{branch}"
                out.append(f"C{line}{index}g{branch} {start}m {inner} {spice_value(c * piece)}")
                out.append(f"R{line}{index}g{branch} {inner} 0 {spice_value(r / piece)}")
            node = f"{start}m"
        out.append(f"T{line}{SECTIONS} {node} 0 {line}t1 0 Z0={spice_value(model['z_line'])}"
                   f" TD={spice_value(delays[-1] / 2)} rel=10")
        out.append(f"* line {line} connector and escape")
        out += [
            f"Lc3{line} {line}t1 {line}c2 {spice_value(CONNECTOR_L / 2)}",
            f"Cc2{line} {line}c2 0 {spice_value(CONNECTOR_C)}",
            f"Lc4{line} {line}c2 {line}e2 {spice_value(CONNECTOR_L / 2)}",
            f"Ce3{line} {line}e2 0 {spice_value(ESCAPE_C)}",
            f"Le2{line} {line}e2 {last} {spice_value(ESCAPE_L)}",
            f"Ce4{line} {last} 0 {spice_value(ESCAPE_C)}",
        ]
    out += ["", ".ends board14", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))


# ngspice runs

PORTS = ("inp", "inn", "outp", "outn")


def run_ngspice(deck, name):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / ".spiceinit").write_text("set num_threads=1\n")
    (RUN_DIR / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=RUN_DIR, capture_output=True, text=True)
    (RUN_DIR / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice {name} failed with code {result.returncode}, see {RUN_DIR / name}.log")


def run_ac():
    """Drive each port in turn behind 50 ohm and return S (n, 4, 4)."""
    deck = ["board14 four-port AC", f'.include "{NETLIST}"']
    probes = []
    for drive in range(4):
        nodes = [f"d{drive}{port}" for port in PORTS]
        deck.append(f"X{drive} {' '.join(nodes)} board14")
        for index, node in enumerate(nodes):
            if index == drive:
                deck.append(f"V{drive} {node}s 0 dc 0 ac 1")
                deck.append(f"Rs{drive}{index} {node}s {node} {Z_ODD:g}")
            else:
                deck.append(f"Rt{drive}{index} {node} 0 {Z_ODD:g}")
            probes.append(f"v({node})")
    points = int(round(AC_STOP_HZ / AC_STEP_HZ)) + 1
    deck += [".control", f"ac lin {points} 0 {AC_STOP_HZ:g}", "rusage totiter accept rejected time",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata ac.txt {' '.join(probes)}", ".endc", ".end", ""]
    (RUN_DIR / "ac.txt").unlink(missing_ok=True)
    run_ngspice("\n".join(deck), "ac")
    data = read_wrdata(RUN_DIR / "ac.txt", 1 + 2 * len(probes))
    freq = data[:, 0]
    volts = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.zeros((freq.size, 4, 4), dtype=complex)
    for drive in range(4):
        for index in range(4):
            v = volts[:, 4 * drive + index]
            s[:, index, drive] = 2 * v - (1 if index == drive else 0)
    return freq, s


def run_pulse():
    """Differential pulse through the channel into 50 ohm per side."""
    t0, t1 = PULSE_START, PULSE_START + PULSE_EDGE
    t2, t3 = PULSE_START + PULSE_WIDTH, PULSE_START + PULSE_WIDTH + PULSE_EDGE
    half = PULSE_VOLTS / 2

    def pwl(sign):
        a = sign * half
        return f"pwl(0 0 {t0:g} 0 {t1:g} {a:g} {t2:g} {a:g} {t3:g} 0)"

    deck = [
        "board14 pulse response", f'.include "{NETLIST}"',
        f"Vp sp 0 {pwl(1)}", f"Vn sn 0 {pwl(-1)}",
        f"Rsp sp inp {Z_ODD:g}", f"Rsn sn inn {Z_ODD:g}",
        "X1 inp inn outp outn board14",
        f"Rtp outp 0 {Z_ODD:g}", f"Rtn outn 0 {Z_ODD:g}",
        ".control", f"tran 1p {TRAN_STOP:g} 0 {TRAN_MAX_STEP:g}", "rusage totiter accept rejected time",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata pulse.txt v(outp) v(outn)", ".endc", ".end", "",
    ]
    (RUN_DIR / "pulse.txt").unlink(missing_ok=True)
    run_ngspice("\n".join(deck), "pulse")
    data = read_wrdata(RUN_DIR / "pulse.txt", 3)
    return data[:, 0], data[:, 1] - data[:, 2]


# Outputs

def write_touchstone(freq, s):
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z_ODD, name="board14")
    network.write_touchstone(str(RUN_DIR / "board14"))
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


def write_plot(freq, sdd21, loss_1ghz):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = freq <= 5e9
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(freq[keep] / 1e9, db(sdd21[keep]), color="tab:blue", label="Sdd21, ngspice AC")
    ax.plot([1.0], [-loss_1ghz], "o", color="tab:red")
    ax.annotate(f"{-loss_1ghz:.2f} dB at 1 GHz", (1.0, -loss_1ghz), xytext=(1.3, -loss_1ghz + 4),
                arrowprops={"arrowstyle": "->"})
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("Sdd21 (dB)")
    ax.set_xlim(0, 5)
    ax.grid(True, alpha=0.4)
    ax.set_title("board14 differential insertion loss")
    fig.text(0.01, 0.01, f"Made by {COMMAND}", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT)
    plt.close(fig)


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate and check the board14 channel")
    parser.add_argument("--no-plot", action="store_true", help="skip doc/channel_loss.png")
    args = parser.parse_args(argv)

    # Solve the trace width for the loss
    print("channel: fitting the ladder")
    width = solve_width()
    model = line_model(width)
    print(f"trace_width_um = {width * 1e6:.2f}")
    print(f"line_z0_ohm = {model['z_line']:.2f}")

    # Write the netlist
    write_netlist(model, NETLIST)
    print(f"channel: wrote {NETLIST.relative_to(ROOT)}")

    # Measure the four-port
    print("channel: running ngspice AC")
    freq, s = run_ac()
    sdd21, sdd11 = sdd_from_single_ended(s)
    skrf_sdd21 = write_touchstone(freq, s)
    print(f"channel: wrote {(RUN_DIR / 'board14.s4p').relative_to(ROOT)}")
    if np.max(np.abs(skrf_sdd21 - sdd21)) > 1e-9:
        print("channel: scikit-rf and the direct Sdd21 disagree")
        return 1

    loss_1ghz = loss_at(freq, sdd21, 1e9)
    print(f"loss_0p5ghz_db = {loss_at(freq, sdd21, 0.5e9):.2f}")
    print(f"loss_1ghz_db = {loss_1ghz:.2f}")
    print(f"loss_2ghz_db = {loss_at(freq, sdd21, 2e9):.2f}")
    print(f"loss_dc_db = {loss_at(freq, sdd21, 0.0):.2f}")
    print(f"bandwidth_3db_mhz = {corner_frequency(freq, sdd21) / 1e6:.1f}")
    in_band = (freq > 0) & (freq <= 5e9)
    print(f"return_loss_min_db = {-np.max(db(sdd11[in_band])):.2f}")

    # Compare with the closed-form line
    reference = physical_s21(width, freq[in_band])
    deviation = np.max(np.abs(db(sdd21[in_band]) - db(reference)))
    print(f"ladder_vs_physical_max_db = {deviation:.2f}")

    # Check the delay split
    line_delay = model["delay"]
    delay_model = group_delay(freq, sdd21, 1e9)
    delay_physical = group_delay(freq[in_band], reference, 1e9)
    delay_error = delay_model / delay_physical - 1
    print(f"tline_delay_ns = {line_delay * 1e9:.3f}")
    print(f"lump_delay_ns = {(delay_model - line_delay) * 1e9:.3f}")
    print(f"delay_1ghz_ns = {delay_model * 1e9:.3f}")
    print(f"delay_physical_ns = {delay_physical * 1e9:.3f}")

    # Compare the transient pulse with Sdd21
    print("channel: running ngspice pulse transient")
    t_sim, v_sim = run_pulse()
    dt = 2.5e-12
    points = int(round(1 / AC_STEP_HZ / dt))
    grid = np.arange(points) * dt
    predicted = response_from_sparams(freq, sdd21, pulse_source(grid), dt, points)
    keep = grid <= t_sim[-1]
    simulated = np.interp(grid[keep], t_sim, v_sim)
    result = compare_pulses(grid[keep], simulated, predicted[keep])
    print(f"pulse_peak_tran_mv = {result['peak_sim'] * 1e3:.2f}")
    print(f"pulse_peak_tran_ns = {result['time_sim'] * 1e9:.3f}")
    print(f"pulse_peak_fft_mv = {result['peak_fft'] * 1e3:.2f}")
    print(f"pulse_peak_fft_ns = {result['time_fft'] * 1e9:.3f}")
    print(f"pulse_worst_diff_pct = {result['worst'] * 100:.2f}")

    if not args.no_plot:
        write_plot(freq, sdd21, loss_1ghz)
        print(f"channel: wrote {PLOT.relative_to(ROOT)}")

    # Judge the figures
    failed = False
    if not loss_in_budget(loss_1ghz):
        print(f"channel: loss at 1 GHz is {loss_1ghz:.2f} dB, outside {TARGET_LOSS_DB} +/- {LOSS_TOLERANCE_DB} dB")
        failed = True
    if abs(delay_error) > DELAY_TOLERANCE:
        print(f"channel: ladder delay is {delay_error * 100:+.1f}% off the closed-form line")
        failed = True
    if result["worst"] > PULSE_TOLERANCE:
        print(f"channel: pulse responses differ by {result['worst'] * 100:.1f}% of the peak")
        failed = True
    print("channel: FAIL" if failed else "channel: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
