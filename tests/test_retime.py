"""Synchroniser resolution measurement tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "retime.tcl"
VDD = 1.2


def tcl(body):
    script = (f"set argv0 none; source {{{SCRIPT}}}\n"
              f"if {{[catch {{\n{body}\n}} message]}} {{ puts stderr $message; exit 1 }}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return figures


def sweep_table(path, offsets, balance, tau, sense=1, cq=150.0, stage=40.0):
    """Master nodes that part 200 ps - tau ln|offset - balance| after each clock edge."""
    code, text, error = tcl(f"foreach t [lindex [test_times {{{' '.join(map(str, offsets))}}}] 0] {{ puts $t }}")
    assert code == 0, error
    tests = [tuple(float(x) for x in line.split()) for line in text.splitlines()]
    stop = tests[-1][0] + 2000.0
    grid = np.arange(0.0, stop, 0.5)
    clock = np.zeros_like(grid)
    edges = np.arange(360.0, stop, 1000.0)
    for e in edges:
        clock = np.where((grid >= e - 10.0) & (grid < e + 490.0),
                         np.clip((grid - (e - 10.0)) / 20.0, 0.0, 1.0) * VDD, clock)
        clock = np.where((grid >= e + 490.0) & (grid < e + 510.0),
                         (1.0 - (grid - (e + 490.0)) / 20.0) * VDD, clock)
    mn = np.full_like(grid, VDD / 2)
    mq = np.full_like(grid, VDD / 2)
    out = np.zeros_like(grid)
    stage_x = np.full_like(grid, VDD)
    for edge, offset in tests:
        e = edge + 60.0
        resolve = 200.0 - tau * np.log(abs(offset - balance))
        one = (offset < balance) == (sense > 0)
        span = (grid >= e) & (grid < e + 990.0)
        diff = 0.8 * VDD * np.exp(np.minimum((grid - e - resolve) / tau, 1.0))
        s = 1.0 if one else -1.0
        mn = np.where(span, VDD / 2 + s * diff / 2, mn)
        mq = np.where(span, VDD / 2 - s * diff / 2, mq)
        if offset < -100.0:
            rise = (grid >= e + cq - 10.0) & (grid < e + 990.0)
            out = np.where(rise, np.clip((grid - (e + cq - 10.0)) / 20.0, 0.0, 1.0) * VDD, out)
            fall = (grid >= e + cq + stage - 10.0) & (grid < e + 990.0)
            stage_x = np.where(fall, VDD - np.clip((grid - (e + cq + stage - 10.0)) / 20.0, 0.0, 1.0) * VDD,
                               stage_x)
    columns = {"v(ck)": np.roll(clock, -80), "v(xdut.ckl)": clock, "v(xdut.a_g0_mn)": mn, "v(xdut.a_g0_mq)": mq,
               "v(xdut.plo1)": out, "v(xdut.b_lo1_x)": stage_x}
    with open(path, "w") as f:
        f.write("time " + " ".join(columns) + "\n")
        np.savetxt(f, np.column_stack([grid * 1e-12] + list(columns.values())), fmt="%.9e")
    return tests


def analyse(path, offsets, balance, low=0.45, high=7.5):
    body = (
        f"set tests [lindex [test_times {{{' '.join(map(str, offsets))}}}] 0]\n"
        f"set table [read_table {{{path}}}]\n"
        f"set results [resolve $table $tests {VDD}]\n"
        f"puts \"bracket = [lindex [bracket $results] 0]\"\n"
        f"puts \"bracket_high = [lindex [bracket $results] 1]\"\n"
        f"report {balance} [fit_tau $results {balance} {low} {high}] [time_left $table $tests {VDD}]"
    )
    return tcl(body)


def fit_offsets(balance):
    offsets = [-150.0, -120.0]
    for d in (0.5, 0.7, 1, 1.5, 2, 3, 5, 7):
        offsets += [balance - d, balance + d]
    return offsets


@pytest.mark.parametrize("tau, sense", [(12.0, 1), (25.0, -1)])
def test_tau_known_answer(tmp_path, tau, sense):
    print(f"resolution time constant {tau} ps, outcome sense {sense}")
    balance = 3.37
    offsets = fit_offsets(balance)
    sweep_table(tmp_path / "sweep.dat", offsets, balance, tau, sense=sense)
    code, text, error = analyse(tmp_path / "sweep.dat", offsets, balance)
    assert code == 0, error
    figures = figures_of(text)
    assert figures["tau_ps"] == pytest.approx(tau, rel=0.03)
    # rank B clock 40 ps ahead of rank A clock
    assert figures["time_left_ps"] == pytest.approx(1000.0 - 40.0 - 190.0, abs=1.0)
    assert figures["resolution_ratio"] == pytest.approx(770.0 / tau, rel=0.03)
    assert figures["bracket"] == pytest.approx(balance - 0.5, abs=1e-6)
    assert figures["bracket_high"] == pytest.approx(balance + 0.5, abs=1e-6)


def test_time_left_takes_the_slowest_capture(tmp_path):
    print("a slower clock-to-output leaves less time")
    balance = 0.0
    offsets = fit_offsets(balance)
    sweep_table(tmp_path / "sweep.dat", offsets, balance, 15.0, cq=260.0, stage=70.0)
    code, text, error = analyse(tmp_path / "sweep.dat", offsets, balance)
    assert code == 0, error
    assert figures_of(text)["time_left_ps"] == pytest.approx(1000.0 - 40.0 - 330.0, abs=1.0)


def test_no_change_of_outcome_fails(tmp_path):
    print("every offset captured the same value")
    offsets = [-150.0, -120.0, -50.0, -20.0, -10.0]
    sweep_table(tmp_path / "sweep.dat", offsets, 100.0, 12.0)
    code, text, error = analyse(tmp_path / "sweep.dat", offsets, 100.0)
    assert code != 0
    assert "resolution_ratio" not in text


def test_flat_delay_fails(tmp_path):
    print("a delay that does not grow towards the balance point")
    balance = 3.37
    offsets = fit_offsets(balance)
    sweep_table(tmp_path / "sweep.dat", offsets, balance, 1e-6)
    code, text, error = analyse(tmp_path / "sweep.dat", offsets, balance)
    assert code != 0
    assert "resolution_ratio" not in text


def test_missing_and_garbled_input_fails(tmp_path):
    print("missing master node, garbled row, empty and absent files")
    balance = 3.37
    offsets = fit_offsets(balance)
    sweep_table(tmp_path / "sweep.dat", offsets, balance, 12.0)
    lines = (tmp_path / "sweep.dat").read_text().splitlines()
    index = lines[0].split().index("v(xdut.a_g0_mq)")
    (tmp_path / "missing.dat").write_text(
        "\n".join(" ".join(f for j, f in enumerate(line.split()) if j != index) for line in lines) + "\n")
    assert analyse(tmp_path / "missing.dat", offsets, balance)[0] != 0
    garbled = list(lines)
    garbled[50] = garbled[50].replace("e", "x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(garbled) + "\n")
    assert analyse(tmp_path / "garbled.dat", offsets, balance)[0] != 0
    (tmp_path / "empty.dat").write_text("")
    assert analyse(tmp_path / "empty.dat", offsets, balance)[0] != 0
    assert analyse(tmp_path / "absent.dat", offsets, balance)[0] != 0


def test_unresolved_test_at_the_balance_point_is_kept(tmp_path):
    print("a test 1e-7 ps from the balance point stays metastable past 480 ps")
    balance = 3.37
    offsets = fit_offsets(balance) + [balance + 1e-7]
    sweep_table(tmp_path / "sweep.dat", offsets, balance, 25.0)
    code, text, error = analyse(tmp_path / "sweep.dat", offsets, balance)
    assert code == 0, error
    figures = figures_of(text)
    assert figures["tau_ps"] == pytest.approx(25.0, rel=0.03)
    assert figures["bracket"] == pytest.approx(balance - 0.5, abs=1e-6)


def test_unresolved_test_away_from_the_balance_point_fails():
    print("an unresolved test 2 ps from the balance point")
    results = " ".join(f"{{{d} {int(d > 0)} {200 - 20 * np.log(abs(d)):.3f}}}"
                       for d in (-5, -3, -1.5, -1, 1, 1.5, 3, 5))
    code, text, error = tcl(f"puts [fit_tau {{{results} {{2.0 -1 {{}}}}}} 0.0 0.45 10.5]")
    assert code != 0
    assert "unresolved" in error
    code, text, error = tcl(f"puts [fit_tau {{{results}}} 0.0 0.45 10.5]")
    assert code == 0, error
    assert float(text) == pytest.approx(20.0, rel=0.01)
