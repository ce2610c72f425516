"""Clock driver duty measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import clock_duty  # noqa: E402
from clock_duty import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 1e-9
EDGE = 40e-12
STOP = 192e-9
STEP = 160e-9


def square(time, duty, delay=0.0, late_after=None, late=0.0):
    # Trapezoid wave with linear edges centred on the crossing times
    shifted = time - delay
    if late_after is not None:
        shifted = np.where(time >= late_after, shifted - late, shifted)
    phase = np.mod(shifted, PERIOD) / PERIOD
    high = duty / 100.0
    ramp = EDGE / PERIOD
    value = np.clip(np.minimum((phase + ramp / 2) / ramp, (high + ramp / 2 - phase) / ramp), 0, 1)
    value = np.maximum(value, np.clip((phase - 1 + ramp / 2) / ramp, 0, 1))
    return VDD * value


def duty_ramp(time, start, end, settle_at):
    # Duty that moves linearly from start to end and then holds
    return np.where(time < settle_at, start + (end - start) * time / settle_at, end)


def write_case(path, ck_duty, ckb_duty, in_duty=46.0, settle_at=None, late=0.0):
    time = np.arange(0.0, STOP, 2e-12)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for suffix in ("d", "e"):
        columns[f"v(in_{suffix})"] = square(time, in_duty)
        for name, duty in (("ck", ck_duty[suffix]), ("ckb", ckb_duty[suffix])):
            if settle_at is None:
                columns[f"v({name}_{suffix})"] = square(time, duty, 0.3e-9, STEP, late)
            else:
                # Build the moving duty cycle by cycle
                value = np.zeros_like(time)
                for start in np.arange(0.0, STOP, PERIOD):
                    chosen = (time >= start) & (time < start + PERIOD)
                    value[chosen] = square(time[chosen] - start, duty_ramp(start, duty - 5, duty, settle_at))
                columns[f"v({name}_{suffix})"] = value
        for node in clock_duty.PRESETS:
            columns[f"v(x{suffix}.{node})"] = np.full_like(time, 0.6)
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.12e")


def run(directory, capsys):
    code = clock_duty.main([str(directory)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return code, values


def test_known_duty(tmp_path, capsys):
    write_case(tmp_path / "clock_driver_low.dat", {"d": 49.2, "e": 50.1}, {"d": 50.9, "e": 49.7})
    write_case(tmp_path / "clock_driver_high.dat", {"d": 50.4, "e": 49.6}, {"d": 49.8, "e": 50.3})
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["duty_ck_data_low_pct"][0] == pytest.approx(49.2, abs=0.02)
    assert values["duty_ckb_data_low_pct"][0] == pytest.approx(50.9, abs=0.02)
    assert values["duty_in_data_low_pct"][0] == pytest.approx(46.0, abs=0.02)
    assert values["duty_ck_pct"] == pytest.approx([49.2, 50.4], abs=0.02)
    assert values["duty_ckb_pct"] == pytest.approx([49.7, 50.9], abs=0.02)


def test_worst_in_either_order(tmp_path, capsys):
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.6, "e": 50.0}, {"d": 50.0, "e": 50.0})
    write_case(tmp_path / "clock_driver_high.dat", {"d": 50.0, "e": 49.3}, {"d": 50.0, "e": 50.0})
    _, first = run(tmp_path, capsys)
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.0, "e": 49.3}, {"d": 50.0, "e": 50.0})
    write_case(tmp_path / "clock_driver_high.dat", {"d": 50.6, "e": 50.0}, {"d": 50.0, "e": 50.0})
    _, second = run(tmp_path, capsys)
    assert first["duty_ck_pct"] == pytest.approx([49.3, 50.6], abs=0.02)
    assert second["duty_ck_pct"] == pytest.approx([49.3, 50.6], abs=0.02)


def test_inverted_clock_reads_the_complement(tmp_path, capsys):
    # A wave high 45% of the time, read upside down, is high 55% of the time
    time = np.arange(0.0, 20e-9, 2e-12)
    wave = square(time, 45.0)
    series = clock_duty.cycles(time, VDD - wave, VDD / 2)
    assert np.mean(series[:, 1]) == pytest.approx(55.0, abs=0.02)


def test_step_change(tmp_path, capsys):
    # A phase step moves the clock but keeps its duty, so the change is near zero
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0},
               late=31.25e-12)
    write_case(tmp_path / "clock_driver_high.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0},
               late=31.25e-12)
    code, values = run(tmp_path, capsys)
    assert code == 0
    assert values["step_pct"][0] < 0.02


def test_step_change_sees_a_duty_shift():
    time = np.arange(140e-9, 192e-9, 2e-12)
    before = square(time, 50.0)
    after = square(time, 50.8)
    wave = np.where(time < STEP + 1.5e-9, before, after)
    series = clock_duty.cycles(time, wave, VDD / 2)
    assert clock_duty.step_change(series, STEP, 30e-9) == pytest.approx(0.8, abs=0.05)


def test_settle_time(tmp_path, capsys):
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0},
               settle_at=18e-9)
    write_case(tmp_path / "clock_driver_high.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0},
               settle_at=12e-9)
    code, values = run(tmp_path, capsys)
    assert code == 0
    # 5% over 18 ns comes within 0.5% of the end value near 16.2 ns, counted to the cycle's end
    assert values["settle_ns"][0] == pytest.approx(17.0, abs=0.01)


def test_unsettled_duty_reads_the_whole_window():
    series = np.array([(start, 45.0 + 0.1 * index) for index, start in enumerate(np.arange(0, 158e-9, 1e-9))])
    reference = 45.0 + 0.1 * 150
    assert clock_duty.settle_time(series, reference, 140e-9, 0.5) == pytest.approx(140e-9)


def test_missing_file_fails(tmp_path, capsys):
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0})
    code, _ = run(tmp_path, capsys)
    assert code == 1


def test_garbled_file_fails(tmp_path, capsys):
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0})
    (tmp_path / "clock_driver_high.dat").write_text("time v(vdd)\n0.0 1.2\nnot a number\n")
    code, _ = run(tmp_path, capsys)
    assert code == 1


def test_missing_vector_fails(tmp_path, capsys):
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0})
    path = tmp_path / "clock_driver_high.dat"
    write_case(path, {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0})
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(ckb_e)", "v(other)")
    path.write_text("\n".join(lines) + "\n")
    code, _ = run(tmp_path, capsys)
    assert code == 1


def test_stopped_clock_fails(tmp_path, capsys):
    write_case(tmp_path / "clock_driver_low.dat", {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0})
    path = tmp_path / "clock_driver_high.dat"
    write_case(path, {"d": 50.0, "e": 50.0}, {"d": 50.0, "e": 50.0})
    table = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    names = header.split()
    table[:, names.index("v(ck_d)")] = 0.0
    np.savetxt(path, table, header=header, comments="", fmt="%.12e")
    code, _ = run(tmp_path, capsys)
    assert code == 1
