"""Bench cost table tests"""

import os
import shutil
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import bench_cost  # noqa: E402
from bench_cost import CostError  # noqa: E402

RUN = Path(__file__).resolve().parent / "cases" / "bench_cost_run"

REPORT = """
Circuit: * {title}

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Total iterations = {newton}

Accepted timepoints = {accepted}

Rejected timepoints = {rejected}
"""


def plain_log(cpu, accepted=10, rejected=1, newton=30):
    return REPORT.format(title="deck", accepted=accepted, rejected=rejected, newton=newton) + \
        f"bench_cpu_s = {cpu}\n"


def write_run(root, logs):
    # Write one run folder a log, spec/BENCH/CORNER/run.log from "BENCH/CORNER"
    for where, text in logs.items():
        folder = root / "spec" / where
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return root


def table(root, capsys):
    code = bench_cost.main([str(root)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_known_run_gives_every_row_and_the_sum(capsys):
    code, lines, _ = table(RUN, capsys)
    assert code == 0
    rows = [line.split() for line in lines]
    assert rows[0] == ["bench", "run", "CPU", "s", "accepted", "rejected", "Newton", "budget", "s", "within"]
    # A circuit's last report holds its whole cost, and reset starts a new circuit
    assert rows[1] == ["ctle", "ss", "45.0", "110", "3", "300", "30", "over"]
    assert rows[2] == ["ctle", "tt", "12.5", "50", "3", "116", "30", "yes"]
    assert rows[3] == ["flow", "tt", "5.0", "-", "-", "-", "30", "yes"]
    # Only ngspice logs count, at any depth of the run folder
    assert rows[4] == ["model", "tt", "100.0", "1000", "10", "3020", "120", "yes"]
    assert rows[5] == ["ctle", "fault", "cap_shorted,", "tt", "31.0", "5", "1", "7", "30", "over"]
    assert rows[6] == ["total", "193.5", "1165", "17", "3443", "240", "yes"]
    assert len(rows) == 7


def test_budget_verdict_follows_each_row_in_both_orders(tmp_path, capsys):
    for name, first, second in (("over_first", 40.0, 10.0), ("under_first", 10.0, 40.0)):
        root = write_run(tmp_path / name, {"ctle/tt": plain_log(first), "deser/tt": plain_log(second)})
        code, lines, _ = table(root, capsys)
        assert code == 0
        verdicts = {line.split()[0]: (line.split()[2], line.split()[-1]) for line in lines[1:3]}
        expected = {40.0: "over", 10.0: "yes"}
        assert verdicts["ctle"] == (f"{first:.1f}", expected[first])
        assert verdicts["deser"] == (f"{second:.1f}", expected[second])
        assert lines[3].split()[1] == "50.0"


def test_named_budgets():
    root_rows = [("lane", 899.0, "yes"), ("lane", 901.0, "over"), ("model", 121.0, "over"),
                 ("pi_inl", 299.0, "yes"), ("pi_shift", 601.0, "over"), ("retime", 29.0, "yes")]
    rows = [{"bench": bench, "run": "tt", "budget": bench_cost.BUDGETS.get(bench, bench_cost.OTHER_BUDGET),
             "cpu": cpu, "counts": None} for bench, cpu, _ in root_rows]
    lines, failed = bench_cost.format_table(rows)
    assert failed == 0
    assert [line.split()[-1] for line in lines[1:-1]] == [verdict for _, _, verdict in root_rows]
    assert [int(line.split()[-2]) for line in lines[1:-1]] == [900, 900, 120, 300, 600, 30]


def test_cumulative_reports_are_not_added_twice():
    text = REPORT.format(title="deck", accepted=100, rejected=2, newton=300) + \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + \
        "Total iterations = 500\nAccepted timepoints = 180\nRejected timepoints = 4\n"
    assert bench_cost.log_counts(text, "deck") == {"accepted": 180, "rejected": 4, "newton": 500}


def test_log_of_another_tool_has_no_counts():
    assert bench_cost.log_counts("Total iterations = 5\nAccepted timepoints = 5\n", "other") is None


@pytest.mark.parametrize("text, message", [
    ("bench_cpu_s = 12.5\nbench_cpu_s = 13.0\n", "2 bench_cpu_s lines"),
    ("bench_cpu_s = fast\n", "garbled"),
    ("bench_cpu_s = \n", "garbled"),
    ("bench_cpu_s = 0\n", "no CPU time"),
    ("bench_cpu_s = nan\n", "no CPU time"),
    ("peaking_db = 13.4\n", "no bench_cpu_s line"),
])
def test_bad_cost_line_fails(tmp_path, capsys, text, message):
    root = write_run(tmp_path / "run", {"ctle/tt": REPORT.format(title="deck", accepted=1, rejected=0, newton=3) + text,
                                        "deser/tt": plain_log(10.0)})
    code, lines, error = table(root, capsys)
    assert code == 1
    assert message in lines[1] and "not measured" in lines[1]
    assert "10.0" in lines[2]
    assert lines[3].startswith("total of 1 of 2 runs")
    assert "1 of 2 runs have no cost figures" in error


@pytest.mark.parametrize("text, message", [
    (REPORT.format(title="deck", accepted="many", rejected=0, newton=3), "garbled line 'Accepted timepoints = many'"),
    (REPORT.format(title="deck", accepted=1, rejected=0, newton=3)
     + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "after the last analysis"),
    ("\nCircuit: * deck\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "after the last analysis"),
])
def test_garbled_or_unreported_ngspice_log_fails(tmp_path, capsys, text, message):
    root = write_run(tmp_path / "run", {"ctle/tt": text + "bench_cpu_s = 1.5\n"})
    code, lines, _ = table(root, capsys)
    assert code == 1
    assert message in lines[1]


def test_missing_log_and_missing_folders_fail(tmp_path, capsys):
    # A run folder with no log
    root = write_run(tmp_path / "run", {"deser/tt": plain_log(10.0)})
    (root / "spec" / "ctle" / "tt").mkdir(parents=True)
    code, lines, _ = table(root, capsys)
    assert code == 1
    assert "spec/ctle/tt: no run.log or command.log" in lines[1]

    # No run measured gives no total
    (root / "spec" / "deser" / "tt" / "run.log").write_text("bench_cpu_s = slow\n")
    code, lines, _ = table(root, capsys)
    assert code == 1
    assert lines[-1].split() == ["total", "of", "0", "of", "2", "runs", "not", "measured:", "no", "run", "has",
                                 "cost", "figures"]

    # A bench folder with no run folder, a run with no spec folder, and no run at all
    (root / "spec" / "pad").mkdir()
    assert table(root, capsys)[0] == 1
    (tmp_path / "empty").mkdir()
    code, _, error = table(tmp_path / "empty", capsys)
    assert code == 1 and "no spec folder" in error
    code, _, error = table(tmp_path / "absent", capsys)
    assert code == 1 and "no run folder" in error


def test_fault_without_its_run_fails(tmp_path, capsys):
    root = tmp_path / "run"
    shutil.copytree(RUN, root)
    (root / "faults" / "cap_open").mkdir()
    code, _, error = table(root, capsys)
    assert code == 1 and "faults/cap_open: no run/spec folder" in error


def test_process_status_counts_own_and_children_cpu():
    # utime 250, stime 50, cutime 700, cstime 0 at 100 ticks a second
    stat = "4242 (tcl sh) S 1 4242 4242 0 -1 4194304 10 0 0 0 250 50 700 0 20 0 1 0 5 100 10"
    assert bench_cost.stat_seconds(stat, 100) == pytest.approx(10.0)
    stat = "4242 (x) S 1 4242 4242 0 -1 4194304 10 0 0 0 0 0 0 300 20 0 1 0 5 100 10"
    assert bench_cost.stat_seconds(stat, 100) == pytest.approx(3.0)
    with pytest.raises(CostError):
        bench_cost.stat_seconds("4242 (x) S 1 4242", 100)
    with pytest.raises(CostError):
        bench_cost.stat_seconds("4242 (x) S 1 4242 4242 0 -1 4194304 10 0 0 0 a 0 0 300 20", 100)


def test_bench_lines(tmp_path, capsys):
    folder = tmp_path / "walk"
    folder.mkdir()
    (folder / "walk.log").write_text(REPORT.format(title="walk", accepted=1000, rejected=10, newton=3000))
    assert bench_cost.main(["--bench", str(os.getpid()), str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["bench_points_accepted = 1000", "bench_points_rejected = 10",
                         "bench_newton_iterations = 3000"]
    name, value = lines[3].split(" = ")
    assert name == "bench_cpu_s" and float(value) > 0
    assert len(lines) == 4

    # A folder without ngspice logs gives the CPU line alone, and a bad log gives no line
    empty = tmp_path / "flow"
    empty.mkdir()
    assert bench_cost.main(["--bench", str(os.getpid()), str(empty)]) == 0
    assert capsys.readouterr().out.startswith("bench_cpu_s = ")
    (folder / "walk.log").write_text("\nCircuit: * walk\nDoing analysis at TEMP = 27\n")
    assert bench_cost.main(["--bench", str(os.getpid()), str(folder)]) == 1
    assert capsys.readouterr().out == ""
    assert bench_cost.main(["--bench", str(os.getpid()), str(tmp_path / "absent")]) == 1
