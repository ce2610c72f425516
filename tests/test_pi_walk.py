"""Interpolator walk measurement tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "pi_walk.tcl"
VDD = 1.2
EDGE = 20.0
STEP = 1000.0 / 32


def gray(k):
    return k ^ (k >> 1)


def mux_bits(code):
    window = code // 4
    bits = [0, 0, 0, 0]
    for j in range(window - 1, window + 3):
        j %= 8
        bits[j % 4] = int(j >= 4)
    return bits


def square(grid, rises, falls):
    """Rail-to-rail wave with linear EDGE ps ramps centred on the given crossings."""
    times = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    wave = np.zeros_like(grid)
    level = 0
    knots_t, knots_v = [grid[0]], [0.0]
    for t, new in times:
        if new == level:
            continue
        knots_t += [t - EDGE / 2, t + EDGE / 2]
        knots_v += [level * VDD, new * VDD]
        level = new
    knots_t.append(grid[-1])
    knots_v.append(level * VDD)
    wave = np.interp(grid, knots_t, knots_v)
    return wave


def steps(grid, changes, initial):
    """Logic line that takes value v at each (t, v), starting from initial."""
    rises, falls, level = [], [], initial
    for t, v in changes:
        if v and not level:
            rises.append(t)
        elif level and not v:
            falls.append(t)
        level = v
    if initial:
        rises.insert(0, grid[0] + EDGE)
    return square(grid, rises, falls)


def write_table(path, grid, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([grid * 1e-12] + [columns[n] for n in columns])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")


def walk_table(path, codes, delay, high=500.0, ckb_high=None, sel_move=None, with_clocks=False):
    """Waveforms of one ck edge per cycle i, at P0 edge i plus delay(code i)."""
    cycles = len(codes)
    grid = np.arange(0.0, 1000.0 * (cycles + 2), 5.0)
    p0 = [100.0 + 1000.0 * i for i in range(cycles + 2)]
    ck_rise = [p0[0] + delay(codes[0])]
    for i in range(1, cycles):
        change = (delay(codes[i]) - delay(codes[i - 1]) + 500.0) % 1000.0 - 500.0
        ck_rise.append(ck_rise[-1] + 1000.0 + change)
    highs = [high(i) if callable(high) else high for i in range(cycles)]
    ck_fall = [r + h for r, h in zip(ck_rise, highs)]
    ckb_highs = [ckb_high(i) if callable(ckb_high) else (ckb_high or 1000.0 - h)
                 for i, h in enumerate(highs)]
    ckb_rise = [f + 3.0 for f in ck_fall]
    ckb_fall = [r + h for r, h in zip(ckb_rise, ckb_highs)]
    columns = {
        "v(ps0)": square(grid, p0, [t + 500.0 for t in p0]),
        "v(ck)": square(grid, ck_rise, ck_fall),
        "v(ckb)": square(grid, ckb_rise, ckb_fall),
    }

    # Select and mux lines move a fixed time after the selected clock rose
    clock_rise = [r - 300.0 for r in ck_rise]
    move = [clock_rise[i] + (sel_move(i) if sel_move else 700.0) for i in range(cycles)]
    for k in range(16):
        changes = [(move[i], int(codes[i + 1] % 16 == k)) for i in range(cycles - 1)]
        columns[f"v(xdut.sel{k})"] = steps(grid, changes, int(codes[0] % 16 == k))
    for s in range(4):
        changes = [(move[i] + 20.0, mux_bits(codes[i + 1])[s]) for i in range(cycles - 1)]
        columns[f"v(xdut.mx{s})"] = steps(grid, changes, mux_bits(codes[0])[s])
        columns[f"v(xdut.mxb{s})"] = steps(grid, [(t, 1 - v) for t, v in changes], 1 - mux_bits(codes[0])[s])
    if with_clocks:
        for k in range(16):
            rises = [clock_rise[i] for i in range(cycles) if codes[i] % 16 == k]
            rises = sorted(set(rises))
            columns[f"v(xdut.c{k})"] = square(grid, rises, [t + 500.0 for t in rises])
    write_table(path, grid, columns)


def run(mode, path):
    result = subprocess.run(["tclsh", str(SCRIPT), mode, str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def inl_codes():
    codes = [0] * 6
    for c in list(range(1, 32)) + [0]:
        codes += [c, c]
    return codes + [0, 0]


def expected_inl(delays):
    x = np.arange(32)
    slope, offset = np.polyfit(x, delays, 1)
    return delays - (offset + slope * x)


@pytest.mark.parametrize("bump_code, bump", [(5, 14.0), (21, -14.0)])
def test_inl_known_answer(tmp_path, bump_code, bump):
    print(f"INL with a {bump} ps bump at code {bump_code}")
    table = np.array([650.0 + c * STEP for c in range(32)])
    table[bump_code] += bump
    walk_table(tmp_path / "walk.dat", inl_codes(), lambda c: table[c], high=480.0)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    inl = expected_inl(table)
    assert figures["inl_ps"] == pytest.approx(np.max(np.abs(inl)), abs=0.3)
    assert figures[f"delay_c{bump_code:02d}_ps"] == pytest.approx(table[bump_code], abs=0.3)
    assert figures["delay_c31_ps"] == pytest.approx(table[31], abs=0.3)
    assert figures["skew_ps"] == pytest.approx(np.max(np.abs(np.roll(inl, -8) - inl)), abs=0.3)
    # The bump makes the smallest step on one side of it
    expected_step = STEP - abs(bump)
    assert figures["min_step_ps"] == pytest.approx(expected_step, abs=0.3)
    assert figures["duty_ck_pct"] == pytest.approx(48.0, abs=0.3)
    assert figures["duty_ckb_pct"] == pytest.approx(52.0, abs=0.3)


def test_negative_step_at_wrap(tmp_path):
    print("negative step from code 31 to code 0")
    table = np.array([650.0 + c * STEP for c in range(32)])
    table[31] += 40.0
    walk_table(tmp_path / "walk.dat", inl_codes(), lambda c: table[c])
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["min_step_ps"] == pytest.approx(STEP - 40.0, abs=0.3)
    assert figures["max_step_ps"] == pytest.approx(STEP + 40.0, abs=0.3)


def shift_codes():
    codes = [0] * 6
    codes += list(range(1, 11)) + list(range(9, -1, -1)) + [0] * 3
    return codes


@pytest.mark.parametrize("narrow_on", ["ck", "ckb"])
def test_shift_known_answer(tmp_path, narrow_on):
    print(f"shift walk with a narrow pulse on {narrow_on}")
    codes = shift_codes()
    narrow = 12

    def high(i):
        return 430.0 if narrow_on == "ck" and i == narrow else 500.0

    def ckb_high(i):
        return 410.0 if narrow_on == "ckb" and i == narrow else 1000.0 - high(i)

    def sel_move(i):
        return {9: 610.0, 17: 905.0}.get(i, 700.0)

    walk_table(tmp_path / "walk.dat", codes, lambda c: 650.0 + c * STEP, high=high,
               ckb_high=ckb_high, sel_move=sel_move, with_clocks=True)
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["period_max_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    assert figures["period_min_ps"] == pytest.approx(1000.0 - STEP, abs=0.3)
    assert figures["pulse_min_ps"] == pytest.approx(430.0 if narrow_on == "ck" else 410.0, abs=0.5)
    assert figures["sel_move_min_ps"] == pytest.approx(610.0, abs=0.5)
    assert figures["sel_move_max_ps"] == pytest.approx(905.0, abs=0.5)
    assert figures["mux_move_min_ps"] >= 620.0
    assert figures["codes_seen"] == 11
    assert figures["code_jump_max"] == 1


def test_missing_column_fails(tmp_path):
    print("waveform without the ck column")
    walk_table(tmp_path / "walk.dat", inl_codes(), lambda c: 650.0 + c * STEP)
    lines = (tmp_path / "walk.dat").read_text().splitlines()
    names = lines[0].split()
    index = names.index("v(ck)")
    kept = [" ".join(f for j, f in enumerate(line.split()) if j != index) for line in lines]
    (tmp_path / "walk.dat").write_text("\n".join(kept) + "\n")
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code != 0
    assert "inl_ps" not in figures


def test_garbled_input_fails(tmp_path):
    print("truncated row, empty file and missing file")
    walk_table(tmp_path / "walk.dat", inl_codes(), lambda c: 650.0 + c * STEP)
    text = (tmp_path / "walk.dat").read_text().splitlines()
    text[100] = " ".join(text[100].split()[:5])
    (tmp_path / "bad.dat").write_text("\n".join(text) + "\n")
    assert run("inl", tmp_path / "bad.dat")[0] != 0
    (tmp_path / "empty.dat").write_text("")
    assert run("inl", tmp_path / "empty.dat")[0] != 0
    assert run("shift", tmp_path / "none.dat")[0] != 0


def test_select_not_one_hot_fails(tmp_path):
    print("two select lines high at a ck edge")
    walk_table(tmp_path / "walk.dat", inl_codes(), lambda c: 650.0 + c * STEP)
    lines = (tmp_path / "walk.dat").read_text().splitlines()
    names = lines[0].split()
    index = names.index("v(xdut.sel7)")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[index] = "1.2"
        rows.append(" ".join(fields))
    (tmp_path / "walk.dat").write_text("\n".join(rows) + "\n")
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code != 0
    assert "one-hot" in error


def test_late_move_is_timed_from_its_own_edge(tmp_path):
    print("select line moving 1010 ps after its clock, after the next clock edge")
    codes = shift_codes()
    walk_table(tmp_path / "walk.dat", codes, lambda c: 650.0 + c * STEP,
               sel_move=lambda i: 1010.0 if i == 8 else 700.0, with_clocks=True)
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["sel_move_max_ps"] == pytest.approx(1010.0, abs=0.5)
    assert figures["sel_move_min_ps"] == pytest.approx(700.0, abs=0.5)


def test_shift_schedule_is_slower_than_the_clock():
    print("bus steps of the shift walk against the longest allowed period")
    script = (
        f"set argv0 none; source {{{SCRIPT}}}; "
        "foreach event [lindex [schedule shift] 0] { puts [lindex $event 0] }"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    times = np.array([float(x) for x in result.stdout.split()])
    assert len(times) == 64
    gaps = np.diff(times) * 1000.0
    assert gaps.min() > 1047.0
    # The start phase is not a whole number of clock periods after P0
    assert abs((times[0] * 1000.0 - 100.0) % 1000.0 - 500.0) < 400.0
