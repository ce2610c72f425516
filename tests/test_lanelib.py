"""Lane deck helper tests: the code walk and the bus drivers of the lane bench"""

import re
import subprocess
from pathlib import Path

LANELIB = Path(__file__).resolve().parent.parent / "scripts" / "lanelib.tcl"


def tcl(body):
    result = subprocess.run(["tclsh"], input=f"source {{{LANELIB}}}\n{body}\n",
                            capture_output=True, text=True)
    return result


def pwl_points(text):
    """Time and voltage pairs of the lone PWL source in a driver's text."""
    body = re.search(r"PWL\((.*?)\)", text.replace("\n+", " "), re.S).group(1)
    values = [float(x) for x in body.split()]
    return list(zip(values[0::2], values[1::2]))


def test_walk_takes_the_shorter_way_round():
    print("walk from 0 to 26 goes down through 31, from 26 to 30 goes up")
    result = tcl("puts [lane::walk 0 26]; puts [lane::walk 26 30]; puts [lane::walk 30 2]")
    assert result.returncode == 0, result.stderr
    down, up, wrap = [list(map(int, line.split())) for line in result.stdout.split("\n")[:3]]
    assert down == [0, 31, 30, 29, 28, 27, 26]
    assert up == [26, 27, 28, 29, 30]
    assert wrap == [30, 31, 0, 1, 2]


def test_bus_driver_at_puts_each_change_at_its_event():
    print("events 0 -> 1 at 5.5 ns, repeated 1 at 7 ns, 1 -> 0 at 20 ns; the source carries the complement")
    result = tcl("set lane::vdd 1.2; puts [lane::bus_driver_at x net {{0 0} {5.5e-9 1} {7e-9 1} {20e-9 0}}]")
    assert result.returncode == 0, result.stderr
    points = pwl_points(result.stdout)
    # the inverter drives the line, so the source starts high for a low line
    assert points[0] == (0.0, 1.2)
    assert points[1:] == [(5.5e-9, 1.2), (5.55e-9, 0.0), (20e-9, 0.0), (20.05e-9, 1.2)]
    assert "XMNbx net bx 0 0" in result.stdout
    assert "XMPbx net bx vbench vbench" in result.stdout


def test_bus_driver_at_starting_high_and_falling_first():
    print("a line high at time 0 that falls at 3 ns: the source rises there")
    result = tcl("set lane::vdd 1.0; puts [lane::bus_driver_at y n {{0 1} {3e-9 0}}]")
    assert result.returncode == 0, result.stderr
    assert pwl_points(result.stdout) == [(0.0, 0.0), (3e-9, 0.0), (3.05e-9, 1.0)]


def test_bus_driver_at_refuses_events_out_of_order():
    print("an event earlier than the one before it must fail")
    result = tcl("puts [lane::bus_driver_at x net {{0 0} {8e-9 1} {6e-9 0}}]")
    assert result.returncode != 0
    assert "not in time order" in result.stderr
