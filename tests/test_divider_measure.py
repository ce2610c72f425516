"""Divider bench measurement tests"""

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "divider.sp"
VDD = 1.2

# CKD rises every 1 ns from 0.5 ns. The bench counts from 5 ns (1 ns ramp, 4 ns settle) for
# 12 ns, so 12 CKD rises and three clk250 rises, those after CKD rises 8, 12 and 16.
CKD = [500 + 1000 * k for k in range(24)]


def bench_section(pattern):
    sections = re.findall(pattern, BENCH.read_text())
    assert len(sections) == 1, f"{BENCH} holds {len(sections)} sections for {pattern}"
    return sections[0]


def source(node, changes, start=0.0):
    level, points = start, [f"0 {start:g}"]
    for change in changes:
        points += [f"{change - 10}p {level:g}", f"{change + 10}p {VDD - level:g}"]
        level = VDD - level
    return f"V{node.split('.')[-1]} {node.split('.')[-1]} 0 pwl({' '.join(points)})"


def clock(rises, high):
    return [time for rise in rises for time in (rise, rise + high)]


def deck(clk250, h1, ckd=CKD, without=()):
    top = [f"Vvddd vddd 0 {VDD}", source("ckd", clock(ckd, 500)), source("clk250", clk250)]
    top = [line for line in top if line.split()[1] not in without]
    stub = [] if "h1" in without else [source("h1", h1, VDD)]
    lines = ["* divider measurement on ideal waves",
             bench_section(r"(?m)^\.param ramp=.*$"), bench_section(r"(?m)^\.csparam .*$"),
             *top, ".subckt div_stub", *stub, ".ends", ".subckt load_stub", "xdiv div_stub", ".ends",
             "xload load_stub"]
    return "\n".join(lines) + "\n" + bench_section(r"(?ms)^\.control\n.*?^\.endc\n") + ".end\n"


def run(tmp_path, clk250, h1, **options):
    path = tmp_path / "divider.sp"
    path.write_text(deck(clk250, h1, **options))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    return result.returncode, figures, output


def divided(delays):
    """h1 falls 100 ps after every other CKD rise and clk250 rises the given delays after each fourth"""
    h1 = [time for rise in CKD[::2] for time in (rise + 100, rise + 1100)]
    clk250, delay = [], iter(delays)
    for rise in CKD[::4]:
        late = rise + next(delay)
        clk250 += [late, late + 2000]
    return clk250, h1


def test_known_answer(tmp_path):
    print("clk250 rises 450 ps after every fourth CKD rise")
    code, figures, output = run(tmp_path, *divided([450] * 6))
    assert code == 0, output[-2000:]
    assert figures["ckd_rises"] == 12
    assert figures["clk250_rises"] == 3
    assert figures["clk250_missing"] == 0
    assert figures["clk250_delay_min_ps"] == pytest.approx(450, abs=2)
    assert figures["clk250_delay_max_ps"] == pytest.approx(450, abs=2)
    assert figures["clk250_period_min_ps"] == pytest.approx(4000, abs=2)
    assert figures["clk250_period_error_ps"] == pytest.approx(0, abs=2)


@pytest.mark.parametrize("late, shortest, longest", [(750, 450, 750), (150, 150, 450)])
def test_worst_in_both_orders(tmp_path, late, shortest, longest):
    print(f"one clk250 rise {late} ps after its CKD rise, the others 450 ps")
    code, figures, output = run(tmp_path, *divided([450, 450, 450, late, 450, 450]))
    assert code == 0, output[-2000:]
    assert figures["clk250_delay_min_ps"] == pytest.approx(shortest, abs=2)
    assert figures["clk250_delay_max_ps"] == pytest.approx(longest, abs=2)
    assert figures["clk250_period_min_ps"] == pytest.approx(3700, abs=2)
    assert figures["clk250_period_max_ps"] == pytest.approx(4300, abs=2)
    assert figures["clk250_period_error_ps"] == pytest.approx(300, abs=2)


def test_stuck_clock(tmp_path):
    print("clk250 never rises")
    code, figures, output = run(tmp_path, [], divided([450] * 6)[1])
    assert code == 0, output[-2000:]
    assert figures["clk250_missing"] == 3
    assert "so it has no period" in output
    assert "clk250_period_error_ps" not in figures


def test_divide_by_two(tmp_path):
    print("clk250 rises after every second CKD rise")
    h1 = divided([450] * 6)[1]
    clk250 = [time for rise in CKD[::2] for time in (rise + 450, rise + 1450)]
    code, figures, output = run(tmp_path, clk250, h1)
    assert code == 0, output[-2000:]
    assert figures["clk250_missing"] == -3
    assert figures["clk250_period_max_ps"] == pytest.approx(2000, abs=2)
    assert figures["clk250_period_error_ps"] == pytest.approx(2000, abs=2)


def test_lost_edge(tmp_path):
    print("one clk250 period twice as long")
    clk250, h1 = divided([450] * 6)
    del clk250[6:8]
    code, figures, output = run(tmp_path, clk250, h1)
    assert code == 0, output[-2000:]
    assert figures["clk250_missing"] == 1
    assert figures["clk250_period_max_ps"] == pytest.approx(8000, abs=2)


@pytest.mark.parametrize("missing", ["clk250", "ckd", "h1", "vddd"])
def test_missing_node_fails(tmp_path, missing):
    print(f"the circuit has no {missing}")
    clk250, h1 = divided([450] * 6)
    code, figures, output = run(tmp_path, clk250, h1, without=(missing,))
    assert code != 0
    assert "clk250_missing" not in figures or missing == "h1"
    assert "clk250_period_error_ps" not in figures


def test_garbled_ckd_fails(tmp_path):
    print("CKD at half its rate")
    code, figures, output = run(tmp_path, *divided([450] * 6), ckd=CKD[::2])
    assert code != 0
    assert "CKD rose 6 times" in output
