"""Model parameter, channel, statistical eye and waveform scripts"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import model_channel  # noqa: E402
import model_fit  # noqa: E402
import model_wave  # noqa: E402
import stateye  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "model_params_good.txt"


def write_ac(path, freq, pad, slicer):
    columns = [freq, pad.real, pad.imag, slicer.real, slicer.imag]
    np.savetxt(path, np.column_stack(columns), fmt=" %.12e")


def flat_params(path, **changes):
    """The good test parameters with some lines replaced."""
    lines = []
    for line in GOOD.read_text().splitlines():
        name = line.split("=", 1)[0].strip()
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    path.write_text("\n".join(lines) + "\n")
    return path


# CTLE and pad fit

def test_fit_recovers_poles_and_zeros(tmp_path):
    freq = np.logspace(6, math.log10(2e10), 173)
    slicer_over_pad = model_fit.cascade_response(freq, 1.1, [2.7e8, 3.1e8], [9e8, 1.0e9, 1.2e9, 8e9, 1.3e10])
    omega = 2 * math.pi * freq
    admittance = 1 / 104.0 + 1j * omega * 270e-15 / 2
    pad = 0.5 / (0.5 + 50 * admittance)
    path = tmp_path / "ac.txt"
    write_ac(path, freq, pad, pad * slicer_over_pad)

    got_freq, got_pad, got_slicer = model_fit.read_ac(path)
    gain, zeros, poles = model_fit.fit_ctle(got_freq, got_slicer / got_pad)
    fitted = model_fit.cascade_response(got_freq, gain, zeros, poles)
    error_db, error_deg = model_fit.fit_errors(got_freq, got_slicer / got_pad, fitted, 5e9)
    assert gain == pytest.approx(1.1, rel=1e-3)
    assert error_db < 0.02 and error_deg < 0.5
    assert np.sum(1 / zeros) == pytest.approx(1 / 2.7e8 + 1 / 3.1e8, rel=0.02)

    r, c, error = model_fit.fit_pad(got_freq, got_pad)
    assert r == pytest.approx(104.0, rel=1e-3)
    assert c == pytest.approx(270e-15, rel=1e-3)
    assert error < 1e-3


def test_fit_command_prints_lists(tmp_path):
    freq = np.logspace(6, math.log10(2e10), 100)
    pad = np.full(freq.size, 0.5 + 0j)
    write_ac(tmp_path / "ac.txt", freq, pad, pad * model_fit.cascade_response(freq, 1.0, [3e8, 3e8],
                                                                               [1e9, 1e9, 1e9, 8e9, 1e10]))
    result = subprocess.run([sys.executable, str(SCRIPTS / "model_fit.py"), str(tmp_path / "ac.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1, "an open pad (no current) is no resistor"
    assert "pad admittance" in result.stderr


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 3 4 x\n" * 30])
def test_fit_rejects_garbled_tables(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.read_ac(path)


def test_fit_rejects_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "model_fit.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr


# Channel impulse

def through_four_port(freq, delay=0.0):
    s = np.zeros((freq.size, 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 0, 2] = s[:, 3, 1] = s[:, 1, 3] = np.exp(-2j * math.pi * freq * delay)
    return s


def test_pad_transfer_of_a_through_line():
    freq = np.arange(0, 25e9 + 1, 20e6)
    sdd = model_channel.differential_s(through_four_port(freq))
    assert np.allclose(sdd[:, 1, 0], 1) and np.allclose(sdd[:, 0, 0], 0)

    # 100 ohm source into 100 ohm: a half, with the transmitter pad's pole across 50 ohm
    h = model_channel.pad_transfer(freq, sdd, 100.0, 100.0, 0.0)
    tx_pole = 1 / (2 * math.pi * 50 * model_channel.TX_PAD_F / 2)
    assert abs(h[0]) == pytest.approx(0.5)
    expected = 0.5 / math.sqrt(1 + (10e9 / tx_pole) ** 2)
    assert abs(np.interp(10e9, freq, np.abs(h))) == pytest.approx(expected, rel=1e-3)

    # The receiver's pads double the capacitance across the pair
    h = model_channel.pad_transfer(freq, sdd, 100.0, 100.0, model_channel.TX_PAD_F)
    expected = 0.5 / math.sqrt(1 + (10e9 / (tx_pole / 2)) ** 2)
    assert abs(np.interp(10e9, freq, np.abs(h))) == pytest.approx(expected, rel=1e-3)

    # An open receiver sees the whole source
    h = model_channel.pad_transfer(freq, sdd, 100.0, 1e9, 0.0)
    assert abs(h[0]) == pytest.approx(1.0, rel=1e-6)


def test_impulse_of_a_through_line_sums_to_its_gain():
    freq = np.arange(0, 25e9 + 1, 20e6)
    sdd = model_channel.differential_s(through_four_port(freq, delay=1e-9))
    h = model_channel.pad_transfer(freq, sdd, 100.0, 100.0, 0.0)
    impulse, tail = model_channel.impulse_from_transfer(freq, h)
    assert np.sum(impulse) == pytest.approx(0.5, rel=1e-3)
    assert tail < 1e-3
    assert abs(int(np.argmax(impulse)) - 1000) <= 10, "the line's 1 ns delay, 1 ps a sample"


def test_impulse_needs_a_grid_from_zero():
    freq = np.arange(1, 100) * 20e6
    with pytest.raises(model_channel.ChannelError, match="0 Hz"):
        model_channel.impulse_from_transfer(freq, np.ones(freq.size))


def test_channel_params_missing_and_garbled(tmp_path):
    with pytest.raises(model_channel.ChannelError, match="no such file"):
        model_channel.read_params(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("pad_r_diff_ohm = 100\n")
    with pytest.raises(model_channel.ChannelError, match="pad_c_side_ff"):
        model_channel.read_params(bad)
    bad.write_text("pad_r_diff_ohm = ten\npad_c_side_ff = 200\n")
    with pytest.raises(model_channel.ChannelError, match="not a number"):
        model_channel.read_params(bad)


def test_channel_touchstone_missing_and_garbled(tmp_path):
    with pytest.raises(model_channel.ChannelError, match="no such file"):
        model_channel.read_touchstone(tmp_path / "none.s4p")
    bad = tmp_path / "bad.s4p"
    bad.write_text("# GHz S RI R 50\n1 2 3\n")
    with pytest.raises(model_channel.ChannelError):
        model_channel.read_touchstone(bad)


# Statistical eye

def test_isi_density_of_two_cursors():
    volts, density = stateye.isi_density([0.010, 0.004], step=0.001)
    expected = {0.014: 0.25, 0.006: 0.25, -0.006: 0.25, -0.014: 0.25}
    for value, weight in expected.items():
        assert density[np.argmin(np.abs(volts - value))] == pytest.approx(weight)


def test_ber_without_isi_is_the_gaussian_tail():
    pulse = np.zeros(3000)
    pulse[1000:1500] = 0.05
    ber = stateye.ber_at(pulse, 1.0, 1250.0, 0.0, 0.01)
    assert ber == pytest.approx(stateye.q_function(5.0), rel=1e-6)

    # An offset of the slicer helps one bit value and hurts the other
    ber = stateye.ber_at(pulse, 1.0, 1250.0, 0.01, 0.01)
    assert ber == pytest.approx(0.5 * (stateye.q_function(4.0) + stateye.q_function(6.0)), rel=1e-6)


def test_eye_map_without_isi_is_the_gaussian_tail_at_each_threshold():
    pulse = np.zeros(3000)
    pulse[1000:1500] = 0.05
    times = np.array([1250.0, 2250.0])
    thresholds = np.array([-0.01, 0.0, 0.01, 0.05])
    ber = stateye.eye_map(pulse, 1.0, times, thresholds, 0.01)
    assert ber.shape == (4, 2)
    assert ber[1, 0] == pytest.approx(stateye.q_function(5.0), rel=1e-6)

    # A threshold off centre helps one bit value and hurts the other, alike on either side
    expected = 0.5 * (stateye.q_function(4.0) + stateye.q_function(6.0))
    assert ber[0, 0] == pytest.approx(expected, rel=1e-6)
    assert ber[2, 0] == pytest.approx(expected, rel=1e-6)
    assert ber[3, 0] == pytest.approx(0.5 * (0.5 + stateye.q_function(10.0)), rel=1e-6)

    # Outside the pulse nothing is sent, so every threshold is a coin toss or worse
    assert ber[1, 1] == pytest.approx(0.5, rel=1e-6)
    assert ber[3, 1] == pytest.approx(0.5, rel=1e-6)


def test_opening_and_margin_pick_the_nearer_edge():
    offsets = np.linspace(-0.5, 0.5, 1001)
    for left, right in ((-0.10, 0.25), (-0.25, 0.10)):
        ber = np.where((offsets > left) & (offsets < right), 1e-20, 1e-3)
        width, margin, bounds = stateye.opening(offsets, ber)
        assert width == pytest.approx(right - left, abs=0.002)
        assert margin == pytest.approx(0.10, abs=0.002)


def test_opening_of_a_closed_eye_and_an_eye_beside_the_clock():
    offsets = np.linspace(-0.5, 0.5, 1001)
    assert stateye.opening(offsets, np.full(offsets.size, 1e-3))[:2] == (0.0, 0.0)
    ber = np.where((offsets > 0.1) & (offsets < 0.4), 1e-20, 1e-3)
    width, margin, _ = stateye.opening(offsets, ber)
    assert width == pytest.approx(0.3, abs=0.002)
    assert margin == pytest.approx(-0.1, abs=0.002), "a clock outside the opening has a negative margin"


def test_jitter_weights_spread_by_the_random_jitter():
    grid = np.arange(-250.0, 250.5, 1.0)
    weights = stateye.jitter_weights(np.zeros(1000), 1.5, grid)
    assert np.sum(weights) == pytest.approx(1.0)
    assert math.sqrt(np.sum(weights * grid ** 2)) == pytest.approx(1.5, rel=0.05)
    with pytest.raises(stateye.EyeError):
        stateye.jitter_weights(np.array([1e6]), 1.5, grid)


def test_lock_cycles():
    phase = np.concatenate([np.linspace(0.5, 0.0, 100), np.zeros(900)])
    assert stateye.lock_cycles(phase, phase) == 80

    # A short excursion after the pull-in does not move the lock, a hold too short for it does
    phase[300:310] = 0.3
    assert stateye.lock_cycles(phase, phase) == 80
    assert stateye.lock_cycles(phase, phase, hold=600) == 310
    assert stateye.lock_cycles(np.full(1000, np.nan), np.full(1000, np.nan)) is None


def test_pulse_response_of_a_flat_channel():
    impulse = np.zeros(3000)
    impulse[0] = 0.5
    pulse = stateye.pulse_response(impulse, 1.0)
    assert pulse[300] == pytest.approx(0.4)
    assert pulse[20] == pytest.approx(0.2, abs=0.011)
    assert abs(pulse[600]) < 1e-12


# Waveform for the agreement rows

def test_model_wave_of_a_flat_channel(tmp_path):
    params = flat_params(tmp_path / "params.txt", ctle_zero_hz="1e9", ctle_pole_hz="1e9")
    impulse = tmp_path / "impulse.txt"
    impulse.write_text("dt_s = 1e-12\n0.5\n" + "0\n" * 99)
    sent = tmp_path / "sent.txt"
    sent.write_text("0\n1\n1\n0\n" * 20)
    output = tmp_path / "wave.txt"
    assert model_wave.main(["--params", str(params), "--impulse", str(impulse), "--sent", str(sent),
                            "--t0", "1e-9", "--ui", "500e-12", "--start", "5e-9", "--stop", "30e-9",
                            "-o", str(output)]) == 0
    table = np.loadtxt(output)
    assert table[0, 0] <= 5e-9 and table[-1, 0] >= 30e-9

    # Half the open-circuit swing, crossing 20 ps into each transition
    def at(t):
        return np.interp(t, table[:, 0], table[:, 1])
    assert at(1e-9 + 8 * 500e-12 + 250e-12) == pytest.approx(-0.4, abs=1e-3)
    assert at(1e-9 + 9 * 500e-12 + 250e-12) == pytest.approx(0.4, abs=1e-3)
    assert at(1e-9 + 9 * 500e-12 + 20e-12) == pytest.approx(0.0, abs=5e-3)
    assert at(1e-9 + 11 * 500e-12 + 20e-12) == pytest.approx(0.0, abs=5e-3)


def test_model_wave_rejects_garbled_inputs(tmp_path):
    sent = tmp_path / "sent.txt"
    sent.write_text("0\n1\n2\n")
    with pytest.raises(model_wave.WaveError, match="line 3"):
        model_wave.read_bits(sent)
    with pytest.raises(model_wave.WaveError, match="no such file"):
        model_wave.read_bits(tmp_path / "none.txt")
    impulse = tmp_path / "impulse.txt"
    impulse.write_text("0.5\n" * 20)
    with pytest.raises(model_wave.WaveError, match="dt_s"):
        model_wave.read_impulse(impulse)
    impulse.write_text("dt_s = 1e-12\n" + "0.1\n" * 10 + "x\n" + "0.1\n" * 10)
    with pytest.raises(model_wave.WaveError, match=":12:"):
        model_wave.read_impulse(impulse)


def test_model_wave_fails_on_a_bad_parameter_file(tmp_path):
    impulse = tmp_path / "impulse.txt"
    impulse.write_text("dt_s = 1e-12\n0.5\n" + "0\n" * 99)
    sent = tmp_path / "sent.txt"
    sent.write_text("0\n1\n" * 40)
    status = model_wave.main(["--params", str(ROOT / "tests" / "cases" / "model_params_garbled.txt"),
                              "--impulse", str(impulse), "--sent", str(sent), "--t0", "1e-9", "--ui", "500e-12",
                              "--start", "5e-9", "--stop", "30e-9", "-o", str(tmp_path / "wave.txt")])
    assert status == 1
    assert not (tmp_path / "wave.txt").exists()


# Parameter script

def test_model_params_fails_without_the_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["tclsh", str(SCRIPTS / "model_params.tcl"), "-dir", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


def test_model_params_rejects_an_unknown_option(tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPTS / "model_params.tcl"), "-speed", "3"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "usage" in result.stderr


# AMI check

def test_ami_check_aligns_and_counts_errors():
    import ami_check

    sent = ami_check.prbs31(600)
    for lag in (-7, 12):
        decisions = np.array([sent[k + lag] if 0 <= k + lag < sent.size else 0 for k in range(500)], dtype=bool)
        decisions[300] = not decisions[300]
        errors, found = ami_check.count_errors(decisions, sent, 100, compare=300)
        assert (errors, found) == (1, lag)
    with pytest.raises(ami_check.CheckError, match="decisions"):
        ami_check.count_errors(np.zeros(50, dtype=bool), sent, 100, compare=300)


def test_ami_check_samples_half_a_ui_after_each_clock_time():
    import ami_check

    # Bit n holds its level from 500n ps, and a clock time sits 250 ps before each centre
    wave = np.repeat(np.where(ami_check.prbs31(40) == 1, 1.0, -1.0), 500)
    clocks = (np.arange(40) * 500 + 250 - 250) * 1e-12
    right = ami_check.decide(wave, clocks, ami_check.UI / 2)
    assert np.array_equal(right, ami_check.prbs31(40)[:right.size] == 1)
    late = ami_check.decide(wave, clocks, ami_check.UI)
    assert not np.array_equal(late, ami_check.prbs31(40)[:late.size] == 1)


def test_ami_check_fails_on_a_missing_parameter_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "ami_check.py"), "--params", str(tmp_path / "none.txt"),
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def pi_figures(path, drop=None):
    lines = [line for line in GOOD.read_text().splitlines()
             if line.startswith(("delay_", "edge_delay_", "half_phase_")) and not (drop and line.startswith(drop))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_params(tmp_path, pi_file, header="", netlist=""):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    return subprocess.run(["tclsh", str(SCRIPTS / "model_params.tcl"), "-dir", str(tmp_path / "run"),
                           "-pi", str(pi_file)], capture_output=True, text=True, env=environment)


def test_model_params_rejects_an_incomplete_interpolator_table(tmp_path):
    result = run_params(tmp_path, pi_figures(tmp_path / "pi.txt", drop="edge_delay_c05"))
    assert result.returncode == 1
    assert "printed no edge_delay_c05_ps" in result.stderr
    assert not (tmp_path / "run" / "ctle.sp").exists(), "the table is checked before any block run"


def test_model_params_needs_both_half_rate_phases(tmp_path):
    for name in ("half_phase_ckd_ps", "half_phase_cke_ps"):
        result = run_params(tmp_path, pi_figures(tmp_path / "pi.txt", drop=name))
        assert result.returncode == 1
        assert f"printed no {name}" in result.stderr
        assert not (tmp_path / "run" / "ctle.sp").exists()


def test_model_params_rejects_a_garbled_half_rate_phase(tmp_path):
    text = pi_figures(tmp_path / "pi.txt").read_text().replace("half_phase_cke_ps = 0", "half_phase_cke_ps = 0,5")
    (tmp_path / "pi.txt").write_text(text)
    result = run_params(tmp_path, tmp_path / "pi.txt")
    assert result.returncode == 1
    assert "printed no half_phase_cke_ps" in result.stderr


def test_model_params_fails_when_ngspice_fails(tmp_path):
    result = run_params(tmp_path, pi_figures(tmp_path / "pi.txt"))
    assert result.returncode == 1
    assert "ctle.sp" in result.stderr
    assert not (tmp_path / "run" / "model_params.txt").exists()


# Block decks

def test_noise_deck_reads_a_known_density(tmp_path):
    # A 1 kohm resistor ahead of an ideal transconductor: 4.07 nV/rtHz at 27 C
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / "pair.spice").write_text(
        ".subckt slicer_pair xp xn inp inn clk vss\n"
        "Rn inp inq 1k\n"
        "Gp xn vss inq inn 0.01\n"
        "Gn xp vss inn inq 0.01\n"
        ".ends slicer_pair\n")
    deck = (ROOT / "benches" / "model_noise.sp").read_text()
    deck = deck.replace("@HEADER@", str(tmp_path / "header.spice")).replace("@PAIR@", str(tmp_path / "pair.spice"))
    (tmp_path / "noise.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("pair_noise"))
    assert float(figures["pair_noise_at_hz"]) == pytest.approx(1e9)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * 1e9
    assert float(figures["pair_noise_nv_rthz"]) == pytest.approx(expected, rel=0.01)


def test_stateye_fails_on_missing_and_garbled_parameters(tmp_path):
    import skrf

    freq = np.arange(0, 25e9 + 1, 20e6)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"),
                           s=through_four_port(freq, delay=1e-9), z0=50)
    network.write_touchstone(str(tmp_path / "through"))
    cases = ((tmp_path / "none.txt", "No such file"),
             (GOOD.parent / "model_params_garbled.txt", "missing parameter slicer_aperture_ps"))
    for params, reason in cases:
        result = subprocess.run([sys.executable, str(SCRIPTS / "stateye.py"), "--params", str(params),
                                 "--channel", str(tmp_path / "through.s4p"), "--dir", str(tmp_path / "eye")],
                                capture_output=True, text=True)
        assert result.returncode == 1
        assert "stateye: error:" in result.stderr and reason in result.stderr


# A sampler of known timing in place of the StrongARM: it holds v(inp)-v(inn) 30 ps after
# the clock's mid-swing, decides against a 5 mV offset, and its latch nodes fall 50 ps after
# the clock at twice its slope, reaching the deck's regeneration level (0.4 V down) a sixth
# of the way up the 40 ps edge, 36.7 ps after the edge's middle.
KNOWN_SAMPLER = """
.subckt strongarm inp inn clk q qb vdd vss
Bclk clkc vss V=v(clk)
Tap clkc vss clka vss Z0=50 TD=30p
Rap clka vss 50
Tig clkc vss clki vss Z0=50 TD=50p
Rig clki vss 50
Bin din vss V=v(inp)-v(inn)
Btrack track vss V=v(vdd)-2*v(clka)
Shold din hold track vss hold_switch
Chold hold vss 1p
Bdecide decision vss V=(v(hold) > 0.005) ? v(vdd) : 0
Bpass pass vss V=2*v(clka)-v(vdd)
Sq decision q pass vss hold_switch
Cq q vss 1p
Bqb qb vss V=v(vdd)-v(q)
Bsb sb vss V=v(vdd)-2*v(clki)
Brb rb vss V=v(vdd)-2*v(clki)
.model hold_switch sw vt=0 vh=0 ron=1 roff=1e12
.ends strongarm
"""


def test_slicer_deck_measures_a_known_sampler(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(KNOWN_SAMPLER)
    deck = (ROOT / "benches" / "model_slicer.sp").read_text()
    deck = deck.replace("@HEADER@", str(tmp_path / "header.spice")).replace("@NETLIST@", str(tmp_path / "cells.spice"))
    (tmp_path / "slicer.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "slicer.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("slicer_"))
    assert float(figures["slicer_offset_mv"]) == pytest.approx(5.0, abs=0.3)
    assert float(figures["slicer_aperture_ps"]) == pytest.approx(30.0, abs=1.5)
    assert float(figures["slicer_integration_ps"]) == pytest.approx(36.7, abs=1.5)


def write_lane_run(folder, sent, wave, scale):
    """Lane run folder whose transistor slicer input is the given wave scaled, at 5 ps."""
    folder.mkdir(parents=True, exist_ok=True)
    times = np.arange(wave.size) * 1e-12
    np.savetxt(folder / "lane_slicer.txt", np.column_stack([times, scale * wave])[::5])
    (folder / "sent.txt").write_text("\n".join(str(bit) for bit in sent) + "\n")
    (folder / "window.txt").write_text("t0 = 1e-9\nui = 500e-12\nstart = 2e-8\nstop = 9e-8\ncode = 3\n")
    (folder / "model_params.txt").write_text("# lane's own parameters\ncorner = test\n")


@pytest.mark.parametrize("scale, height_error", [(1.5, 100 / 3), (0.8, 25.0)])
def test_ami_check_compares_the_lane_eye_with_the_library(tmp_path, scale, height_error):
    import ami_check

    # A low-pass channel into the test parameters' CTLE
    impulse = np.exp(-np.arange(2000) / 100.0)
    impulse *= 0.5 / impulse.sum()
    params = str(ROOT / "tests" / "cases" / "model_params_good.txt")
    ami_params = {"root_name": "jerphi", "params_file": params, "noise": 1}
    sent = ami_check.prbs31(200)
    _, wave, _ = ami_check.run_model({**ami_params, "noise": 0}, impulse,
                                     ami_check.pad_wave(sent, impulse, 1e-9, 1e-7))
    write_lane_run(tmp_path, sent, wave, scale)

    # The model's eye is the lane's scaled back, so the heights differ by the scale and the widths agree
    eyes = ami_check.lane_agreement(tmp_path, ami_params, impulse)
    print(f"test_model_scripts: lane eye {eyes['lane_eye_height_mv']:.1f} mV, "
          f"model {eyes['model_eye_height_mv']:.1f} mV")
    assert eyes["lane_eye_height_mv"] == pytest.approx(scale * eyes["model_eye_height_mv"], rel=0.01)
    assert eyes["height_error_pct"] == pytest.approx(height_error, rel=0.03)
    assert eyes["width_error_pct"] < 1.0
    assert 0.3 < eyes["lane_eye_width_ui"] <= 1.0


def test_ami_check_fails_on_a_missing_or_garbled_lane_run(tmp_path):
    import ami_check
    import lane_measure

    impulse = np.zeros(100)
    impulse[0] = 0.5
    ami_params = {"root_name": "jerphi", "params_file": str(ROOT / "tests" / "cases" / "model_params_good.txt"), "noise": 0}
    sent = ami_check.prbs31(200)
    write_lane_run(tmp_path, sent, np.zeros(100000), 1.0)
    (tmp_path / "lane_slicer.txt").unlink()
    with pytest.raises(lane_measure.MeasureError, match="no such file"):
        ami_check.lane_agreement(tmp_path, ami_params, impulse)
    (tmp_path / "window.txt").write_text("t0 = 1e-9\nstart = 2e-8\nstop = 9e-8\n")
    with pytest.raises(ami_check.CheckError, match="no 'ui = number' line"):
        ami_check.lane_agreement(tmp_path, ami_params, impulse)

    # A lane run at another corner than the parameter file
    (tmp_path / "model_params.txt").write_text("corner = nokit\n")
    with pytest.raises(ami_check.CheckError, match="at nokit, the parameter file at test"):
        ami_check.lane_agreement(tmp_path, ami_params, impulse)
