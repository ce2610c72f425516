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
    bit = np.zeros_like(grid)
    for edge, offset in tests:
        bit = np.where((grid >= edge + offset + 15.0) & (grid < edge + 700.0),
                       np.clip((grid - (edge + offset + 15.0)) / 20.0, 0.0, 1.0) * VDD, bit)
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
    columns = {"v(ck)": np.roll(clock, -80), "v(g0)": bit, "v(xdut.ckl)": clock, "v(xdut.a_g0_mn)": mn, "v(xdut.a_g0_mq)": mq,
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


def tcl_list(rows):
    return " ".join("{" + " ".join(str(x) for x in row) + "}" for row in rows)


def test_skews_known_answer(tmp_path):
    print("bus edge 25 ps after each offset, clock pin 20 ps after each source edge")
    balance = 3.37
    offsets = fit_offsets(balance)
    sweep_table(tmp_path / "sweep.dat", offsets, balance, 12.0)
    body = (f"set tests [lindex [test_times {{{' '.join(map(str, offsets))}}}] 0]\n"
            f"set table [read_table {{{tmp_path / 'sweep.dat'}}}]\n"
            f"foreach s [skews $table $tests [resolve $table $tests {VDD}] {VDD}] {{ puts $s }}")
    code, text, error = tcl(body)
    assert code == 0, error
    rows = [line.split() for line in text.splitlines()]
    assert len(rows) == len(offsets)
    for offset, (skew, outcome, parted) in zip(offsets, rows):
        assert float(skew) == pytest.approx(20.0 - offset - 25.0, abs=0.5)
        assert int(outcome) == int(offset < balance)


def window_skews(low, high, early_outcome=1):
    """Unclean tests between low and high lead; the early side takes early_outcome."""
    rows = []
    for skew in np.arange(-100.0, 100.5, 1.0):
        outcome = early_outcome if skew > (low + high) / 2 else 1 - early_outcome
        parted = 120.0 if low < skew < high else 0.0
        rows.append((f"{skew:.1f}", outcome, parted))
    return rows


@pytest.mark.parametrize("early_outcome", [1, 0])
@pytest.mark.parametrize("order", ["forward", "reversed", "shuffled"])
def test_requirements_known_answer(order, early_outcome):
    print(f"unclean between 5 ps lag and 25 ps lead, {order} order, early outcome {early_outcome}")
    rows = window_skews(-6.0, 26.0, early_outcome)
    if order == "reversed":
        rows.reverse()
    elif order == "shuffled":
        rows = [rows[i] for i in np.random.default_rng(7).permutation(len(rows))]
    code, text, error = tcl(f"puts [requirements {{{tcl_list(rows)}}} 50.0]")
    assert code == 0, error
    setup, hold = (float(x) for x in text.split())
    assert setup == pytest.approx(26.0)
    assert hold == pytest.approx(6.0)


def test_requirements_slow_capture_is_not_clean():
    print("a test 40.5 ps early that parts 60 ps after the clock moves the setup requirement out")
    rows = window_skews(-6.0, 26.0) + [("40.5", 1, 60.0)]
    code, text, error = tcl(f"puts [requirements {{{tcl_list(rows)}}} 50.0]")
    assert code == 0, error
    assert float(text.split()[0]) == pytest.approx(41.0)
    rows = window_skews(-6.0, 26.0) + [("-30.5", 0, 60.0)]
    code, text, error = tcl(f"puts [requirements {{{tcl_list(rows)}}} 50.0]")
    assert code == 0, error
    assert float(text.split()[1]) == pytest.approx(31.0)


def test_requirements_without_both_outcomes_fail():
    print("one outcome only, an unresolved end, too few tests")
    rows = [(f"{s:.1f}", 1, 0.0) for s in range(-50, 50, 5)]
    assert tcl(f"puts [requirements {{{tcl_list(rows)}}} 50.0]")[0] != 0
    rows = window_skews(-6.0, 26.0)
    rows[-1] = (rows[-1][0], -1, "{}")
    assert tcl(f"puts [requirements {{{tcl_list(rows)}}} 50.0]")[0] != 0
    assert tcl("puts [requirements {{10 1 0} {-10 0 0}} 50.0]")[0] != 0


def launch_table(path, bus_edges, clock_first=330.0, launch_first=31210.0, columns=None):
    """Retime clock rising at clock_first + k ns, clk250 every 4 ns, bus edges at given times."""
    grid = np.arange(0.0, 60000.0, 1.0)

    def square(first, period, high):
        phase = np.mod(grid - first + 20.0, period)
        return np.clip(np.minimum(phase, high + 40.0 - phase) / 40.0, 0.0, 1.0) * VDD

    bit = np.zeros_like(grid)
    level = 0.0
    for t in bus_edges:
        level = VDD - level
        ramp = np.clip((grid - (t - 20.0)) / 40.0, 0.0, 1.0)
        bit = np.where(grid >= t - 20.0, (VDD - level) + (2 * level - VDD) * ramp, bit)
    table = {"v(ckr)": square(clock_first, 1000.0, 500.0), "v(g0)": bit,
             "v(clk250)": square(launch_first, 4000.0, 2000.0)}
    if columns is not None:
        table = {name: table[name] for name in columns}
    with open(path, "w") as f:
        f.write("time " + " ".join(table) + "\n")
        np.savetxt(f, np.column_stack([grid * 1e-12] + list(table.values())), fmt="%.9e")


def margins(path, setup=30.0, hold=-10.0, start=31000.0):
    code, text, error = tcl(f"puts [launch_margins [read_table {{{path}}}] {start} {setup} {hold} 100.0 {VDD}]")
    return code, text, error


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_launch_margins_known_answer(tmp_path, order):
    print(f"two bus edges 450 and 620 ps after a retime clock rise, the {order} arriving earlier")
    # clock rises at 35330 and 39330 ps; edges at 35780 (450 ps on) and 39950 (620 ps on)
    edges = [35780.0, 39950.0] if order == "rise first" else [35950.0, 39780.0]
    launch_table(tmp_path / "launch.dat", edges)
    code, text, error = margins(tmp_path / "launch.dat")
    assert code == 0, error
    early, late, setup_margin, hold_margin, low, high = (float(x) for x in text.split())
    assert early == pytest.approx(450.0, abs=0.5)
    assert late == pytest.approx(620.0, abs=0.5)
    # setup: 380 ps to the next rise less 30; hold: 450 ps after the rise less -10
    assert setup_margin == pytest.approx(380.0 - 30.0, abs=0.5)
    assert hold_margin == pytest.approx(450.0 + 10.0, abs=0.5)
    # after clk250 (35210, 39210): 570 and 740 ps; window 570 - 360 and 740 + 250
    if order == "rise first":
        assert low == pytest.approx(570.0 - 360.0, abs=0.5)
        assert high == pytest.approx(740.0 + 250.0, abs=0.5)


def test_launch_margins_missing_and_garbled_input_fails(tmp_path):
    print("missing clock column, a bit that never falls, an edge after the last clock, garbled row")
    launch_table(tmp_path / "noclock.dat", [35780.0, 39950.0], columns=["v(g0)", "v(clk250)"])
    assert margins(tmp_path / "noclock.dat")[0] != 0
    launch_table(tmp_path / "rise.dat", [35780.0])
    assert margins(tmp_path / "rise.dat")[0] != 0
    launch_table(tmp_path / "late.dat", [35780.0, 59800.0])
    assert margins(tmp_path / "late.dat")[0] != 0
    launch_table(tmp_path / "good.dat", [35780.0, 39950.0])
    lines = (tmp_path / "good.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    assert margins(tmp_path / "garbled.dat")[0] != 0
    assert margins(tmp_path / "absent.dat")[0] != 0
