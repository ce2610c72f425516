"""Blending stage INL measurement tests"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import blend_inl  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 1000.0
EDGE = 40.0
STEP = 31.25
START = 200.0
DELAY = 250.0
SLOT_DELAY = 100.0
SHIFT = 6
CYCLES = 12
SECOND_OFFSET = 6.0
INVALID = 100.0


def clock(grid, rises, high):
    """Wave with linear EDGE ps ramps centred on each rise and on each rise plus high."""
    knots_t, knots_v = [grid[0]], [0.0]
    for rise in rises:
        knots_t += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    knots_t.append(grid[-1])
    knots_v.append(0.0)
    return np.interp(grid, knots_t, knots_v)


def write_case(directory, error=None, spacing=STEP, inverted=(), stuck=(), moved=True, drift=None):
    """blend.dat with c(j) at DELAY + j spacing + error(j) after each P0 edge.

    Outputs are placed at their true time only in the window they are read from, and off by
    INVALID or SECOND_OFFSET in the other, so a wrong window shows in the result.
    """
    error = error or {}
    drift = drift or {}
    grid = np.arange(0.0, CYCLES * PERIOD + 1.0, 5.0)
    starts = [START + k * PERIOD for k in range(CYCLES)]
    columns = {"v(vdd)": np.full_like(grid, VDD), "v(ref)": clock(grid, starts, PERIOD / 2)}

    # Slots, slot 0 moved to P4 after the shift
    for slot in range(4):
        rises = [t + SLOT_DELAY + slot * 125.0 for t in starts]
        if slot == 0 and moved:
            rises = [t + (PERIOD / 2 if k >= SHIFT else 0.0) for k, t in enumerate(rises)]
        columns[f"v(slot{slot})"] = clock(grid, rises, PERIOD / 2)

    # Outputs
    for j in range(16):
        rises = []
        for k, t in enumerate(starts):
            second = k >= SHIFT
            if second == (j in blend_inl.SECOND):
                offset = error.get(j, 0.0)
            else:
                offset = error.get(j, 0.0) + (SECOND_OFFSET if second else INVALID)
            rises.append(t + DELAY + j * spacing + offset + k * drift.get(j, 0.0))
        if j in stuck:
            rises = [t for t in rises if t < SHIFT * PERIOD]
        if j in inverted:
            # Low for 400 ps from the true time, so the rise comes 400 ps late
            columns[f"v(c{j})"] = clock(grid, [t + 400.0 for t in rises], 600.0)
        else:
            columns[f"v(c{j})"] = clock(grid, rises, PERIOD / 2)

    names = ["time"] + list(columns)
    table = np.column_stack([grid * 1e-12] + [columns[name] for name in names[1:]])
    np.savetxt(Path(directory) / "blend.dat", table, header=" ".join(names), comments="", fmt="%.9e")


def run(directory, capsys):
    code = blend_inl.main([str(directory)])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return code, values, out


def residuals(error):
    """Deviation from the least-squares line of 16 points, in closed form."""
    index = np.arange(16) - 7.5
    value = np.array([error.get(j, 0.0) for j in range(16)])
    slope = np.sum(index * value) / np.sum(index * index)
    return value - np.mean(value) - slope * index


def test_known_inl(tmp_path, capsys):
    print("four errors of 4 ps that leave the line where it is")
    write_case(tmp_path, {0: 4.0, 7: -4.0, 8: -4.0, 15: 4.0})
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["inl_ps"] == pytest.approx(4.0, abs=0.05)
    assert values["inl_c07_ps"] == pytest.approx(-4.0, abs=0.05)
    assert values["min_step_ps"] == pytest.approx(27.25, abs=0.05)
    assert values["max_step_ps"] == pytest.approx(35.25, abs=0.05)
    assert values["delay_c00_ps"] == pytest.approx(DELAY + 4.0, abs=0.05)
    assert values["delay_c15_ps"] == pytest.approx(DELAY + 15 * STEP + 4.0, abs=0.05)
    assert values["window_offset_ps"] == pytest.approx(SECOND_OFFSET, abs=0.05)
    assert values["slot_delay_ps"] == pytest.approx(SLOT_DELAY, abs=0.05)
    assert values["slot_rise_10_90_ps"] == pytest.approx(0.8 * EDGE, abs=0.1)
    assert values["slot_fall_20_80_ps"] == pytest.approx(0.6 * EDGE, abs=0.1)


def test_gain_error_is_not_inl(tmp_path, capsys):
    print("33 ps steps: a steeper line, no INL")
    write_case(tmp_path, spacing=33.0)
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["inl_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["slope_ps"] == pytest.approx(33.0, abs=0.01)


def test_falling_edge_is_not_taken(tmp_path, capsys):
    print("c5 upside down: its fall at the true time, its rise 400 ps later")
    write_case(tmp_path, inverted=[5])
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["delay_c05_ps"] == pytest.approx(DELAY + 5 * STEP + 400.0, abs=0.05)
    assert values["inl_ps"] > 300.0


@pytest.mark.parametrize("error", [{2: -9.0, 13: 5.0}, {2: 5.0, 13: -9.0}], ids=["early", "late"])
def test_worst_in_either_order(tmp_path, capsys, error):
    print(f"errors {error}")
    write_case(tmp_path, error)
    code, values, _ = run(tmp_path, capsys)
    expected = residuals(error)
    assert code == 0
    assert values["inl_ps"] == pytest.approx(np.max(np.abs(expected)), abs=0.05)
    assert values["inl_ps"] == pytest.approx(7.504, abs=0.05)


def test_missing_file_fails(tmp_path, capsys):
    print("no blend.dat")
    code, values, out = run(tmp_path, capsys)
    assert code == 1
    assert "inl_ps" not in values
    assert "no such file" in out


def test_garbled_file_fails(tmp_path, capsys):
    print("blend.dat cut off in a line")
    shutil.copy(CASES / "blend_garbled.dat", tmp_path / "blend.dat")
    code, values, out = run(tmp_path, capsys)
    assert code == 1
    assert "inl_ps" not in values
    assert "cannot read" in out


def test_missing_column_fails(tmp_path, capsys):
    print("v(c9) renamed")
    write_case(tmp_path)
    path = tmp_path / "blend.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(c9)", "v(other)")
    path.write_text("\n".join(lines) + "\n")
    code, values, out = run(tmp_path, capsys)
    assert code == 1
    assert "inl_ps" not in values
    assert "v(c9)" in out


def test_output_without_steady_edge_fails(tmp_path, capsys):
    print("c14 stops after the shift")
    write_case(tmp_path, stuck=[14])
    code, values, out = run(tmp_path, capsys)
    assert code == 1
    assert "inl_ps" not in values
    assert "v(c14) has no steady rising edge" in out


def test_moving_output_fails(tmp_path, capsys):
    print("c3 drifting 2 ps a period")
    write_case(tmp_path, drift={3: 2.0})
    code, values, out = run(tmp_path, capsys)
    assert code == 1
    assert "inl_ps" not in values
    assert "v(c3) is not steady" in out


def test_unmoved_slot_fails(tmp_path, capsys):
    print("slot 0 left on P0")
    write_case(tmp_path, moved=False)
    code, values, out = run(tmp_path, capsys)
    assert code == 1
    assert "inl_ps" not in values
    assert "slot 0 moved" in out
