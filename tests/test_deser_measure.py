"""Deserialiser capture margin measurement tests"""

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "deser.sp"
VDD = 1.2

# Rising mid-supply crossings (ps): CKD and CKDB as in the bench, CLK250B 600 ps after a CKDB edge
CKD = [480 + 1000 * k for k in range(27)]
CKDB = [980 + 1000 * k for k in range(27)]
CLK250B = [1580 + 4000 * m for m in range(7)]

# Data nodes: clock, delay of each change after its edge, and other delays by edge index (ps).
# Changes placed late set the setup margin of the next edge, early ones the hold of their own,
# and a second change in the same period tells the last crossing from the first.
DATA = {
    "q_odd": (CKD, 300, {10: (140, 260), 15: (420,)}),
    "q_even": (CKDB, 350, {8: (180,), 20: (200, 470)}),
    "xeven.s1x": (CKDB, 200, {12: (90, 250)}),
    "xodd.s1x": (CKDB, 220, {14: (150, 330)}),
    "xeven.s1": (CKDB, 150, {}),
    "xeven.s2": (CKDB, 160, {17: (110, 300)}),
    "xeven.s3": (CKDB, 170, {}),
    "xeven.s4": (CKDB, 260, {16: (100, 380)}),
    "xodd.s1": (CKDB, 180, {9: (200, 360)}),
    "xodd.s2": (CKDB, 190, {}),
    "xodd.s3": (CKDB, 240, {}),
    "xodd.s4": (CKDB, 230, {13: (60, 200)}),
}

# CLK250B rises 600 ps after a CKDB edge, so a load setup is 600 ps less the delay and a hold 400 ps more
EXPECTED = {
    "f0_margin_ps": 1000 - 470, "f0_hold_ps": 140,
    "s1_margin_ps": 1000 - 330, "s1_hold_ps": 90,
    "shift_margin_ps": 1000 - 360, "shift_hold_ps": 110,
    "load_margin_ps": 600 - 380, "load_hold_ps": 400 + 60,
}

# 24 CKD and 24 CKDB edges after 3 ns, 6 CLK250B edges, one change before each
CAPTURES = 24 + 24 + 24 * 2 + 24 * 6 + 6 * 8

# Supply loads: 5 mA before the window, then 1 mA for the deserialisers and 4.8 kohm for the divider
POWERS = {"deser_power_uw": 0.5e6 * 1e-3 * VDD, "divider_power_uw": 1e6 * VDD ** 2 / 4.8e3}


def control_section():
    sections = re.findall(r"(?ms)^\.control\n.*?^\.endc\n", BENCH.read_text())
    assert len(sections) == 1, f"{BENCH} holds {len(sections)} .control sections"
    return sections[0]


def source(node, changes):
    level, points = 0.0, ["0 0"]
    for change in changes:
        points += [f"{change - 10}p {level:g}", f"{change + 10}p {VDD - level:g}"]
        level = VDD - level
    return f"V{node} {node} 0 pwl({' '.join(points)})"


def clock_source(node, rises, high):
    return source(node, [time for rise in rises for time in (rise, rise + high)])


def data_source(name, data):
    clock, delay, moved = data
    changes = [edge + change for index, edge in enumerate(clock) for change in moved.get(index, (delay,))]
    return source(name.split(".")[-1], changes)


def deck(data, without=()):
    sources = [f"Vdd vdd 0 {VDD}", f"Vdd_des vdd_des 0 {VDD}", f"Vdd_div vdd_div 0 {VDD}",
               "Ides vdd_des 0 pwl(0 5m 3.3n 5m 3.4n 1m)", "Rdiv vdd_div 0 4.8k",
               clock_source("ckd", CKD, 500), clock_source("ckdb", CKDB, 500),
               clock_source("clk250b", CLK250B, 2000)]
    sources += [data_source(name, data[name]) for name in data if "." not in name]
    lines = ["* deserialiser measurement on ideal waves"]
    lines += [line for line in sources if line.split()[1] not in without]
    for instance in ("xeven", "xodd"):
        lines.append(f".subckt {instance}_stub")
        lines += [data_source(name, data[name]) for name in data
                  if name.startswith(instance + ".") and name not in without]
        lines += [".ends", f"{instance} {instance}_stub"]
    return "\n".join(lines) + "\n" + control_section() + ".end\n"


def run(tmp_path, data=DATA, without=()):
    path = tmp_path / "deser.sp"
    path.write_text(deck(data, without))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    return result.returncode, figures, output


def changed(moves):
    data = dict(DATA)
    for name, extra in moves.items():
        clock, delay, moved = DATA[name]
        data[name] = (clock, delay, moved | extra)
    return data


def test_known_answer(tmp_path):
    print("distinct worst setup and hold for every figure, and both supplies")
    code, figures, output = run(tmp_path)
    assert code == 0, output[-2000:]
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1.0), name
    assert figures["captures"] == CAPTURES
    for name, value in POWERS.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


def test_worst_in_both_orders(tmp_path):
    print("swapping the S1 master nodes and the last stages between the deserialisers")
    data = dict(DATA)
    data["xeven.s1x"], data["xodd.s1x"] = DATA["xodd.s1x"], DATA["xeven.s1x"]
    data["xeven.s4"], data["xodd.s4"] = DATA["xodd.s4"], DATA["xeven.s4"]
    code, figures, output = run(tmp_path, data)
    assert code == 0, output[-2000:]
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1.0), name


def test_change_moved_across_the_edge(tmp_path):
    print("a change 80 ps before a CKD edge, then 80 ps after it, and 40 ps at CKDB")
    code, before, output = run(tmp_path, changed({"q_odd": {5: (920,)}, "xodd.s1x": {6: (960,)}}))
    assert code == 0, output[-2000:]
    code, after, output = run(tmp_path, changed({"q_odd": {6: (80,)}, "xodd.s1x": {7: (40,)}}))
    assert code == 0, output[-2000:]
    assert (before["f0_margin_ps"], before["f0_hold_ps"]) == pytest.approx((80, 140), abs=1.0)
    assert (after["f0_margin_ps"], after["f0_hold_ps"]) == pytest.approx((530, 80), abs=1.0)
    assert (before["s1_margin_ps"], before["s1_hold_ps"]) == pytest.approx((40, 90), abs=1.0)
    assert (after["s1_margin_ps"], after["s1_hold_ps"]) == pytest.approx((670, 40), abs=1.0)
    assert before["captures"] == after["captures"] == CAPTURES


@pytest.mark.parametrize("node", ["q_odd", "xeven.s1x", "xodd.s3", "xodd.s4"])
def test_stuck_node_fails(tmp_path, node):
    print(f"{node} never changes")
    data = dict(DATA, **{node: ([], 0, {})})
    code, figures, output = run(tmp_path, data)
    assert code != 0
    assert "saw no data change" in output
    assert "f0_margin_ps" not in figures


@pytest.mark.parametrize("missing", ["xodd.s2", "ckdb", "vdd"])
def test_missing_node_fails(tmp_path, missing):
    print(f"the circuit has no {missing}")
    code, figures, output = run(tmp_path, without=(missing,))
    assert code != 0
    assert "saw no data change" in output
    assert "f0_margin_ps" not in figures
