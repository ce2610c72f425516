# board14 channel measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import channel  # noqa: E402

FREQ = np.arange(0, 25e9 + 1, 20e6)


def delay_line(delay):
    return np.exp(-2j * math.pi * FREQ * delay)


def rc_lowpass(r, c):
    return 1 / (1 + 2j * math.pi * FREQ * r * c)


def through_pair(h, crossed=False):
    """4-port S of two uncoupled matched lines, ports inp, inn, outp, outn."""
    s = np.zeros((FREQ.size, 4, 4), dtype=complex)
    outs = (3, 2) if crossed else (2, 3)
    for port_in, port_out in zip((0, 1), outs):
        s[:, port_out, port_in] = h
        s[:, port_in, port_out] = h
    return s


# Pure delay

def test_delay_has_no_loss_and_linear_phase():
    print("checking a 4.7 ns delay")
    h = delay_line(4.7e-9)
    assert channel.loss_at(FREQ, h, 1e9) == pytest.approx(0.0, abs=1e-9)
    for f0 in (0.1e9, 1e9, 3e9):
        assert channel.group_delay(FREQ, h, f0) == pytest.approx(4.7e-9, rel=1e-4)


def test_delay_moves_the_pulse_by_the_delay():
    print("checking the FFT pulse response of a delay")
    dt = 2.5e-12
    points = int(round(1 / 20e6 / dt))
    t = np.arange(points) * dt
    source = channel.pulse_source(t)
    out = channel.response_from_sparams(FREQ, delay_line(2e-9), source, dt, points)
    result = channel.compare_pulses(t, out, np.interp(t - 2e-9, t, source / 2, left=0))

    # Allow for the ringing of a 40 ps edge cut off at 25 GHz
    assert result["worst"] < 0.06
    half = channel.PULSE_VOLTS / 4
    rising = np.nonzero(out > half)[0][0]
    crossing = np.interp(half, out[rising - 1:rising + 1], t[rising - 1:rising + 1])
    assert crossing == pytest.approx(channel.PULSE_START + channel.PULSE_EDGE / 2 + 2e-9, abs=2e-12)
    middle = channel.PULSE_START + (channel.PULSE_WIDTH + channel.PULSE_EDGE) / 2 + 2e-9
    plateau = (t > middle - 0.15e-9) & (t < middle + 0.15e-9)
    assert np.all(out[plateau] > 0.49 * channel.PULSE_VOLTS)


# Known low-pass

def test_rc_lowpass_corner():
    print("checking the -3 dB point of 50 ohm and 2 pF")
    expected = 1 / (2 * math.pi * 50 * 2e-12)
    h = rc_lowpass(50, 2e-12)
    assert channel.corner_frequency(FREQ, h) == pytest.approx(expected, rel=0.01)
    assert channel.loss_at(FREQ, h, expected) == pytest.approx(3.01, abs=0.02)


def test_rc_lowpass_through_ngspice(tmp_path):
    print("checking an ngspice AC run of an RC low-pass")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "rc.sp").write_text(
        "rc low-pass\nV1 a 0 dc 0 ac 1\nR1 a b 100\nC1 b 0 1p\n"
        ".control\nac lin 401 0 10e9\nset wr_singlescale\nset wr_vecnames\n"
        "wrdata rc.txt v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = channel.read_wrdata(tmp_path / "rc.txt", 3)
    h = data[:, 1] + 1j * data[:, 2]
    expected = 1 / (2 * math.pi * 100 * 1e-12)
    assert channel.corner_frequency(data[:, 0], h) == pytest.approx(expected, rel=0.01)


# Loss budget

def test_loss_budget_catches_a_factor_of_two():
    print("checking the 14 dB budget")
    h = 10 ** (-14.0 / 20) * delay_line(1e-9)
    loss = channel.loss_at(FREQ, h, 1e9)
    assert loss == pytest.approx(14.0, abs=1e-6)
    assert channel.loss_in_budget(loss)
    assert not channel.loss_in_budget(channel.loss_at(FREQ, h ** 2, 1e9))
    assert not channel.loss_in_budget(channel.loss_at(FREQ, np.sqrt(h), 1e9))
    assert not channel.loss_in_budget(14.4)
    assert channel.loss_in_budget(13.75)


def test_loss_outside_sweep_fails():
    with pytest.raises(ValueError):
        channel.loss_at(FREQ, delay_line(1e-9), 30e9)


# Mixed-mode conversion

def test_sdd21_of_a_through_pair():
    print("checking Sdd21 and its sign")
    h = 10 ** (-14.0 / 20) * delay_line(1e-9)
    sdd21, sdd11 = channel.sdd_from_single_ended(through_pair(h))
    assert np.allclose(sdd21, h)
    assert np.allclose(sdd11, 0)
    crossed, _ = channel.sdd_from_single_ended(through_pair(h, crossed=True))
    assert np.allclose(crossed, -h)


def test_sdd21_rejects_a_two_port():
    with pytest.raises(ValueError):
        channel.sdd_from_single_ended(np.zeros((FREQ.size, 2, 2)))


# Pulse comparison

def test_pulse_comparison_in_both_orders():
    print("checking the pulse comparison")
    t = np.linspace(0, 10e-9, 4001)
    pulse = np.exp(-(((t - 5e-9) / 0.4e-9) ** 2))
    forward = channel.compare_pulses(t, pulse, 0.9 * pulse)
    backward = channel.compare_pulses(t, 0.9 * pulse, pulse)
    assert forward["worst"] == pytest.approx(0.1, rel=1e-6)
    assert backward["worst"] == pytest.approx(0.1, rel=1e-6)
    assert forward["peak_sim"] == pytest.approx(1.0)
    assert backward["peak_fft"] == pytest.approx(1.0)
    assert forward["time_sim"] == pytest.approx(5e-9, abs=5e-12)


def test_pulse_comparison_catches_a_shift_and_a_sign():
    t = np.linspace(0, 10e-9, 4001)
    pulse = np.exp(-(((t - 5e-9) / 0.4e-9) ** 2))
    late = np.exp(-(((t - 5.5e-9) / 0.4e-9) ** 2))
    assert channel.compare_pulses(t, pulse, late)["worst"] > 0.5
    flipped = channel.compare_pulses(t, pulse, -pulse)
    assert flipped["worst"] == pytest.approx(2.0)
    assert flipped["peak_fft"] == pytest.approx(-1.0)


def test_pulse_comparison_rejects_bad_records():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        channel.compare_pulses(t, np.ones(11), np.ones(10))
    with pytest.raises(ValueError):
        channel.compare_pulses(t, np.full(11, np.nan), np.ones(11))


def test_fft_response_rejects_bad_grids():
    dt = 2.5e-12
    points = int(round(1 / 20e6 / dt))
    source = np.zeros(points)
    with pytest.raises(ValueError):
        channel.response_from_sparams(FREQ[1:], delay_line(1e-9)[1:], source, dt, points)
    with pytest.raises(ValueError):
        channel.response_from_sparams(FREQ, delay_line(1e-9), source[: points // 2], dt, points // 2)


# ngspice output files

def test_read_wrdata_good_file():
    data = channel.read_wrdata(CASES / "channel_ac_good.txt", 5)
    assert data.shape == (3, 5)
    assert data[1, 4] == pytest.approx(-0.5)


@pytest.mark.parametrize("name", ["channel_ac_garbled.txt", "channel_ac_text.txt"])
def test_read_wrdata_garbled_file_fails(name):
    print(f"checking that {name} is refused")
    with pytest.raises(ValueError):
        channel.read_wrdata(CASES / name, 5)


def test_read_wrdata_wrong_columns_and_missing_file(tmp_path):
    with pytest.raises(ValueError):
        channel.read_wrdata(CASES / "channel_ac_good.txt", 3)
    with pytest.raises(FileNotFoundError):
        channel.read_wrdata(tmp_path / "absent.txt", 5)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        channel.read_wrdata(tmp_path / "empty.txt", 5)


# Generator

def test_ladder_meets_the_loss_and_netlist_header(tmp_path):
    print("checking the fitted ladder")
    width = channel.solve_width()
    model = channel.line_model(width)
    loss = -channel.db(channel.ladder_s21(model, [1e9]))[0]
    assert loss == pytest.approx(channel.TARGET_LOSS_DB, abs=0.01)
    path = tmp_path / "board14.spice"
    channel.write_netlist(model, path)
    lines = path.read_text().splitlines()
    assert "Generated by python3 scripts/channel.py" in lines[1]
    assert ".subckt board14 inp inn outp outn" in lines
    assert sum(line.startswith("T") for line in lines) == 2 * (channel.SECTIONS + 1)
