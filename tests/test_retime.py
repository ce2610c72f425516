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
    print("bus edge 25 ps after each offset, rank A clock 60 ps after each source edge")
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
        assert float(skew) == pytest.approx(60.0 - offset - 25.0, abs=0.5)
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


def test_distances_known_answer():
    print("events 300 and 1700 ps between references at 0, 1000 and 2000 ps, given in either order")
    for events, references in (("300 1700", "0 1000 2000"), ("1700 300", "2000 0 1000")):
        code, text, error = tcl(f"puts [distances {{{events}}} {{{references}}}]")
        assert code == 0, error
        assert [float(x) for x in text.replace("{", " ").replace("}", " ").split()] == [300.0, 700.0, 700.0, 300.0]
    print("events before the first or after the last reference are left out")
    code, text, error = tcl("puts [distances {-5 300 2500} {0 1000 2000}]")
    assert code == 0, error
    assert [float(x) for x in text.replace("{", " ").replace("}", " ").split()] == [300.0, 700.0]


def test_distances_without_events_or_references_fail():
    print("no event inside the references, one reference only")
    assert tcl("puts [distances {3000} {0 1000 2000}]")[0] != 0
    assert tcl("puts [distances {300} {0}]")[0] != 0


def ramps(grid, edges, high=VDD):
    """A level that toggles at each edge time with 40 ps ramps, starting low."""
    bit = np.zeros_like(grid)
    level = 0.0
    for t in sorted(edges):
        level = high - level
        ramp = np.clip((grid - (t - 20.0)) / 40.0, 0.0, 1.0)
        bit = np.where(grid >= t - 20.0, (high - level) + (2 * level - high) * ramp, bit)
    return bit


def square(grid, first, period, high_ps, stop=None):
    """Rises crossing mid-supply at first + k period, falls high_ps later."""
    edges = []
    t = first
    while t < (stop or grid[-1]):
        edges += [t, t + high_ps]
        t += period
    return ramps(grid, edges)


# Data retime clock rises at 330 + k ns and the edge one 250 ps later; clk250 rises at 2230 +
# 4k ns. The enable is high from 400 ps after one data rise to 400 ps after the next (data
# latch: 600 ps setup, 400 ps hold), the data cell's latched enable from 550 ps after it (edge
# latch: 700 ps setup, 300 ps hold). Rank A clocks 60 ps after the retime rise of every fourth
# cycle. Buses move 300 and 1500 ps (data), 320 and 1450 ps (edge) after clk250.
LAUNCH = dict(data_enable=(400.0, 1000.0), edge_enable=(550.0, 1000.0),
              buses=dict(ge_d=300.0, gl_d=1500.0, ge_e=320.0, gl_e=1450.0))


def launch_table(path, stop=30000.0, data_enable=(400.0, 1000.0), edge_enable=(550.0, 1000.0),
                 buses=None, extra=None, drop=()):
    buses = buses or LAUNCH["buses"]
    grid = np.arange(0.0, stop, 2.0)
    table = {
        "v(ckr_d)": square(grid, 330.0, 1000.0, 500.0),
        "v(ckr_e)": square(grid, 580.0, 1000.0, 500.0),
        "v(clk250)": square(grid, 2230.0, 4000.0, 2000.0),
        "v(en)": square(grid, 330.0 + data_enable[0], 4000.0, data_enable[1]),
        "v(enq_d)": square(grid, 330.0 + edge_enable[0], 4000.0, edge_enable[1]),
        "v(xdut_d.ckl)": square(grid, 1390.0, 4000.0, 500.0),
        "v(xdut_e.ckl)": square(grid, 1640.0, 4000.0, 500.0),
    }
    for name, delay in buses.items():
        table[f"v({name})"] = ramps(grid, [t + delay for t in np.arange(6230.0, stop, 4000.0)])
    for name, wave in (extra or {}).items():
        table[name] = np.maximum(table[name], wave(grid))
    for name in drop:
        del table[name]
    with open(path, "w") as f:
        f.write("time " + " ".join(table) + "\n")
        np.savetxt(f, np.column_stack([grid * 1e-12] + list(table.values())), fmt="%.6e")


def launch(path, setup=30.0, hold=-10.0, start=13000.0):
    code, text, error = tcl(f"report_launch {setup} {hold} [launch_figures [read_table {{{path}}}] {start} {setup} {hold} {VDD}]")
    return code, figures_of(text), error


def test_launch_figures_known_answer(tmp_path):
    print("both interpolators, early and late bus, enable at each latch")
    launch_table(tmp_path / "launch.dat")
    code, figures, error = launch(tmp_path / "launch.dat")
    assert code == 0, error
    expected = {
        "data_retime_cycles": 16, "data_rank_a_clocks": 4, "edge_retime_cycles": 15, "edge_rank_a_clocks": 4,
        "data_rank_a_clock_delay_min_ps": 60.0, "edge_rank_a_clock_delay_max_ps": 60.0,
        "data_take_after_clk250_min_ps": 3160.0, "edge_take_after_clk250_max_ps": 3410.0,
        # settled before the taking edge less 30 ps, stays after it less -10 ps
        "data_early_setup_margin_ps": 2830.0, "data_early_hold_margin_ps": 1150.0,
        "data_late_setup_margin_ps": 1630.0, "data_late_hold_margin_ps": 2350.0,
        "edge_early_setup_margin_ps": 3060.0, "edge_early_hold_margin_ps": 920.0,
        "edge_late_setup_margin_ps": 1930.0, "edge_late_hold_margin_ps": 2050.0,
        "data_setup_margin_ps": 1630.0, "data_hold_margin_ps": 1150.0,
        "edge_setup_margin_ps": 1930.0, "edge_hold_margin_ps": 920.0,
        "rank_a_setup_margin_ps": 1630.0, "rank_a_hold_margin_ps": 920.0,
        "data_enable_setup_margin_ps": 600.0, "data_enable_hold_margin_ps": 400.0,
        "edge_enable_setup_margin_ps": 700.0, "edge_enable_hold_margin_ps": 300.0,
        "enable_setup_margin_ps": 600.0, "enable_hold_margin_ps": 300.0,
        "data_enable_arrival_min_ps": 400.0, "data_enable_arrival_max_ps": 400.0,
        "edge_enable_arrival_min_ps": 300.0, "edge_enable_arrival_max_ps": 300.0,
        "bus_early_delay_min_ps": 300.0, "bus_early_delay_max_ps": 320.0,
        "bus_late_delay_min_ps": 1450.0, "bus_late_delay_max_ps": 1500.0,
        "rank_a_setup_ps": 30.0, "rank_a_hold_ps": -10.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1.0 if name.endswith("_ps") else 0.0), name


def test_launch_figures_worst_in_both_orders(tmp_path):
    print("the worse enable and bus margins on the other interpolator")
    launch_table(tmp_path / "launch.dat", data_enable=(250.0, 1000.0), edge_enable=(650.0, 1000.0),
                 buses=dict(ge_d=280.0, gl_d=1300.0, ge_e=600.0, gl_e=1600.0))
    code, figures, error = launch(tmp_path / "launch.dat")
    assert code == 0, error
    # data latch 750 setup, 250 hold; edge latch (enable 400 ps after its rise) 600 setup, 400 hold
    assert figures["data_enable_hold_margin_ps"] == pytest.approx(250.0, abs=1.0)
    assert figures["edge_enable_setup_margin_ps"] == pytest.approx(600.0, abs=1.0)
    assert figures["enable_setup_margin_ps"] == pytest.approx(600.0, abs=1.0)
    assert figures["enable_hold_margin_ps"] == pytest.approx(250.0, abs=1.0)
    # late edge bus 1600 ps after clk250: settled 3410 - 1600 before the edge taking edge
    assert figures["rank_a_setup_margin_ps"] == pytest.approx(3410.0 - 1600.0 - 30.0, abs=1.0)
    assert figures["edge_setup_margin_ps"] == pytest.approx(3410.0 - 1600.0 - 30.0, abs=1.0)
    # early data bus 280 ps after clk250: stays 4000 - 3160 + 280 after the data taking edge
    assert figures["rank_a_hold_margin_ps"] == pytest.approx(4000.0 - 3160.0 + 280.0 + 10.0, abs=1.0)
    assert figures["data_hold_margin_ps"] == pytest.approx(4000.0 - 3160.0 + 280.0 + 10.0, abs=1.0)
    assert figures["bus_early_delay_min_ps"] == pytest.approx(280.0, abs=1.0)
    assert figures["bus_early_delay_max_ps"] == pytest.approx(600.0, abs=1.0)
    assert figures["bus_late_delay_max_ps"] == pytest.approx(1600.0, abs=1.0)


def pulse(first, period, peak, width=300.0):
    def wave(grid):
        phase = np.mod(grid - first + 20.0, period)
        return np.clip(np.minimum(phase, width + 40.0 - phase) / 40.0, 0.0, 1.0) * peak
    return wave


@pytest.mark.parametrize("case, wave, message", [
    ("runt", pulse(19390.0, 40000.0, 0.6), "runt"),
    ("extra cycle", pulse(18390.0, 40000.0, VDD), "not four apart"),
    ("pulse every other cycle", pulse(15390.0, 2000.0, VDD), "not four apart"),
    ("pulse off the retime clock", pulse(19990.0, 40000.0, VDD), "without a rise"),
])
def test_launch_gated_clock_pattern_fails(tmp_path, case, wave, message):
    print(f"rank A clock with a {case}")
    launch_table(tmp_path / "launch.dat", extra={"v(xdut_d.ckl)": wave})
    code, figures, error = launch(tmp_path / "launch.dat")
    assert code != 0
    assert message in error
    assert "rank_a_setup_margin_ps" not in figures


def test_launch_missing_rank_a_clock_fails(tmp_path):
    print("a rank A clock that stops after 20 ns")
    launch_table(tmp_path / "launch.dat")
    code, text, error = tcl(f"puts [gated_count [read_table {{{tmp_path / 'launch.dat'}}}] 13000 v(ckr_d) v(xdut_d.ckl) {VDD}]")
    assert code == 0, error
    cycles, clocks, low, high = (float(x) for x in text.split())
    assert (cycles, clocks) == (16, 4)
    assert low == pytest.approx(60.0, abs=1.0) and high == pytest.approx(60.0, abs=1.0)
    lines = (tmp_path / "launch.dat").read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(xdut_d.ckl)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 20e-9:
            row[column] = "0.0"
    (tmp_path / "stopped.dat").write_text(lines[0] + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    assert launch(tmp_path / "stopped.dat")[0] != 0


def test_launch_missing_and_garbled_input_fails(tmp_path):
    print("missing enable column, a bus that never moves, garbled row, absent file")
    launch_table(tmp_path / "noenable.dat", drop=["v(enq_d)"])
    assert launch(tmp_path / "noenable.dat")[0] != 0
    launch_table(tmp_path / "still.dat", buses=dict(ge_d=300.0, gl_d=1500.0, ge_e=320.0, gl_e=1450.0))
    lines = (tmp_path / "still.dat").read_text().splitlines()
    column = lines[0].split().index("v(gl_e)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.0"
    (tmp_path / "still.dat").write_text(lines[0] + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    assert launch(tmp_path / "still.dat")[0] != 0
    launch_table(tmp_path / "good.dat")
    lines = (tmp_path / "good.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    assert launch(tmp_path / "garbled.dat")[0] != 0
    assert launch(tmp_path / "absent.dat")[0] != 0


def test_solver_usage_known_answer_and_missing_report(tmp_path):
    print("rusage lines in an ngspice log, and a log without them")
    (tmp_path / "run.log").write_text("Total iterations = 9\nTransient iterations = 4056\n"
                                      "Transient timepoints = 2029\nAccepted timepoints = 2017\n")
    code, text, error = tcl(f"puts [solver_usage {{{tmp_path / 'run.log'}}}]")
    assert code == 0, error
    assert text.split() == ["2017", "4056"]
    (tmp_path / "bare.log").write_text("Transient analysis time = 3.2\n")
    assert tcl(f"puts [solver_usage {{{tmp_path / 'bare.log'}}}]")[0] != 0


def test_child_cpu_seconds_counts_a_finished_child():
    print("CPU time of a busy child process appears after it ends")
    code, text, error = tcl("set before [child_cpu_seconds]\n"
                            "exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}\n"
                            "puts \"$before [child_cpu_seconds]\"")
    assert code == 0, error
    before, after = (float(x) for x in text.split())
    assert before == 0.0
    assert after > 0.05


def fake_ngspice(folder, body):
    """An ngspice stand-in on PATH that runs a shell body in the deck's folder."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return f"set env(PATH) \"{tools}:$env(PATH)\"\n"


@pytest.mark.parametrize("order", ["background first", "foreground first"])
def test_background_run_counts_only_its_own_cpu(tmp_path, order):
    print("a background run's CPU time is its own, whichever run ends first")
    busy = "i=0; while [ $i -lt {n} ]; do i=$((i+1)); done"
    prefix = fake_ngspice(tmp_path, "name=${2%.sp}\n"
                                    "if [ $name = long ]; then " + busy.format(n=400000) + "; fi\n"
                                    "if [ $name = short ]; then " + busy.format(n=40000) + "; fi\n"
                                    "echo 'time v' > $name.dat\necho done")
    (tmp_path / "long.sp").write_text("* long\n")
    (tmp_path / "short.sp").write_text("* short\n")
    background, foreground = ("long", "short") if order == "background first" else ("short", "long")
    code, text, error = tcl(prefix + f"set run [start_spice {{{tmp_path}}} {background}]\n"
                            f"set before [child_cpu_seconds]\n"
                            f"run_spice {{{tmp_path}}} {foreground}\n"
                            f"set foreground [expr {{[child_cpu_seconds] - $before}}]\n"
                            f"puts \"$foreground [finish_spice {{{tmp_path}}} {background} $run]\"")
    assert code == 0, error
    foreground_cpu, background_cpu = (float(x) for x in text.split())
    long_cpu, short_cpu = (background_cpu, foreground_cpu) if background == "long" else (foreground_cpu, background_cpu)
    assert long_cpu > 3 * short_cpu
    assert (tmp_path / f"{background}.dat").exists()


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: no such model' > launch.log; echo 'time v' > launch.dat", "reported"),
    ("exit 3", "failed"),
    ("true", "no launch.dat"),
])
def test_background_run_failures(tmp_path, body, message):
    print(f"a background run that ends badly fails: {message}")
    prefix = fake_ngspice(tmp_path, body)
    (tmp_path / "launch.sp").write_text("* launch\n")
    code, text, error = tcl(prefix + f"set run [start_spice {{{tmp_path}}} launch]\n"
                            f"finish_spice {{{tmp_path}}} launch $run")
    assert code != 0
    assert message in error
