"""Lane deck helper tests: the code walk, the bus drivers and the bus launch check"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

LANELIB = Path(__file__).resolve().parent.parent / "scripts" / "lanelib.tcl"


def tcl(body):
    result = subprocess.run(["tclsh"], input=f"source {{{LANELIB}}}\n{body}\n",
                            capture_output=True, text=True)
    return result


def tcl_failing(body):
    """Run body and exit 1 with its message on any error, as a script run by tclsh would."""
    return tcl(f"if {{[catch {{{body}}} message]}} {{ puts stderr $message; exit 1 }}")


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


# Launch check

VDD = 1.2
EDGE = 20.0
PERIOD = 4000.0


def gray(k):
    return k ^ (k >> 1)


def bus_bits(code):
    window = code // 4
    bits = [(gray(code % 16) >> i) & 1 for i in range(4)]
    mux = [0, 0, 0, 0]
    for j in range(window - 1, window + 3):
        j %= 8
        mux[j % 4] = int(j >= 4)
    return bits + mux


def ramp(grid, changes, initial):
    """Rail-to-rail line that takes level v at each (t, v), with EDGE ps ramps."""
    knots_t, knots_v, level = [grid[0]], [initial * VDD], initial
    for t, v in sorted(changes):
        if v == level:
            continue
        knots_t += [t - EDGE / 2, t + EDGE / 2]
        knots_v += [level * VDD, v * VDD]
        level = v
    knots_t.append(grid[-1])
    knots_v.append(level * VDD)
    return np.interp(grid, knots_t, knots_v)


def launch_table(path, codes, release=3000.0, first_rise=5000.0, d_delay=2000.0, launch=None,
                 extra_cycles=3, pin_changes=None, offset=0):
    """clk250, reset, flop inputs and one bus of pins for a schedule of one code per cycle.

    launch(line) gives each line's delay from the rise; pin_changes replaces the pins' events."""
    cycles = len(codes) + offset + extra_cycles
    rises = [first_rise + k * PERIOD for k in range(cycles)]
    grid = np.arange(0.0, rises[-1] + PERIOD, 5.0)
    columns = {
        "v(clk250)": ramp(grid, [(r, 1) for r in rises] + [(r + PERIOD / 2, 0) for r in rises], 0),
        "v(rst_n)": ramp(grid, [(release, 1)], 0),
    }
    reset = bus_bits(0)
    for line in range(8):
        # The sequencer steps at each rise after the release and stores reset-high bits inverted.
        d = [(rises[k + offset] + d_delay, bus_bits(codes[k + 1])[line] ^ reset[line])
             for k in range(len(codes) - 1)]
        columns[f"v(launch_d{line})"] = ramp(grid, d, 0)
        delay = launch(line) if launch else 600.0
        if pin_changes is not None:
            pins = pin_changes(line, rises)
        else:
            pins = [(rises[k + offset] + delay, bus_bits(codes[k])[line]) for k in range(1, len(codes))]
        columns[f"v(p{line})"] = ramp(grid, pins, reset[line])
    names = ["time"] + list(columns)
    data = np.column_stack([grid * 1e-12] + [columns[n] for n in columns])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")


def write_garbled(path, lines, row, column, text):
    # Write a table's lines with one field replaced by text that is no number
    fields = lines[row].split()
    fields[column] = text
    path.write_text("\n".join(lines[:row] + [" ".join(fields)] + lines[row + 1:]) + "\n")


def tcl_figures(body):
    # Run a Tcl body that prints "name = value ..." lines, and read them as floats
    result = tcl(body)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values = [float(x) for x in value.split()]
            figures[name] = values[0] if len(values) == 1 else values
    return result.returncode, figures, result.stderr


def check(path, codes):
    dnodes = " ".join(f"v(launch_d{i})" for i in range(8))
    pins = " ".join(f"v(p{i})" for i in range(8))
    body = ("if {[catch {\n"
            f"set table [lane::read_table {{{path}}}]\n"
            f"set r [lane::check_launch $table 0.6 {{{' '.join(map(str, codes))}}} v(clk250) v(rst_n) "
            f"{{{dnodes}}} [list {{{pins}}}]]\n"
            "} message]} { puts stderr $message; exit 1 }\n"
            "dict for {k v} $r { puts \"$k = $v\" }")
    return tcl_figures(body)


SCHEDULE = [0, 1, 2, 3, 4, 5, 4, 3, 4, 3, 3, 2, 1, 0, 31, 30, 31, 0, 0]


def test_launch_known_answer(tmp_path):
    print("one code per cycle across window moves both ways, line delays 550 to 720 ps")
    launch_table(tmp_path / "bus.dat", SCHEDULE, launch=lambda line: 550.0 + 20.0 * line + (50.0 if line == 7 else 0))
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    assert code == 0, error
    assert figures["steps"] == 16
    assert figures["offset"] == 0
    assert figures["d_margin_ps"] == pytest.approx(2000.0, abs=1.0)
    assert figures["delay_min_ps"] == pytest.approx(550.0, abs=1.0)
    assert figures["delay_max_ps"] == pytest.approx(740.0, abs=1.0)
    assert figures["first_step_ps"] == pytest.approx(5000.0 + PERIOD, abs=1.0)
    assert figures["cycle_starts_ps"][:3] == pytest.approx([5000.0, 9000.0, 13000.0], abs=1.0)


def test_launch_release_close_to_a_rise_shifts_by_one_cycle(tmp_path):
    print("sequencer that missed the first rise: the schedule starts a cycle later")
    launch_table(tmp_path / "bus.dat", SCHEDULE, offset=1)
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    assert code == 0, error
    assert figures["offset"] == 1
    assert figures["first_step_ps"] == pytest.approx(5000.0 + 2 * PERIOD, abs=1.0)


def test_launch_two_cycles_late_fails(tmp_path):
    print("first step two cycles after its schedule")
    launch_table(tmp_path / "bus.dat", SCHEDULE, offset=2)
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    assert code != 0
    assert "first step" in error


@pytest.mark.parametrize("d_delay, passes", [(250.0, True), (150.0, False), (PERIOD - 250.0, True),
                                             (PERIOD - 150.0, False)])
def test_launch_flop_input_near_a_rise(tmp_path, d_delay, passes):
    print(f"flop inputs moving {d_delay:.0f} ps after each rise")
    launch_table(tmp_path / "bus.dat", SCHEDULE, d_delay=d_delay)
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    if passes:
        assert code == 0, error
        assert figures["d_margin_ps"] == pytest.approx(250.0, abs=1.0)
    else:
        assert code != 0
        assert "from the clk250 rise" in error


def test_launch_two_codes_in_a_cycle_fails(tmp_path):
    print("g0 moves three times in the cycle that steps from 2 to 3")

    def pins(line, rises):
        events = [(rises[k] + 600.0, bus_bits(SCHEDULE[k])[line]) for k in range(1, len(SCHEDULE))]
        if line == 0:
            events += [(rises[3] + 1500.0, 1), (rises[3] + 2500.0, 0)]
        return events

    launch_table(tmp_path / "bus.dat", SCHEDULE, pin_changes=pins)
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    assert code != 0
    assert "moved 3 times" in error


@pytest.mark.parametrize("skip", ["up", "down"])
def test_launch_jump_of_two_codes_fails(tmp_path, skip):
    print(f"bus that skips a code going {skip}")
    codes = list(SCHEDULE)
    at = 3 if skip == "up" else 13
    shown = codes[:at] + [codes[at + 1]] + codes[at + 1:]
    launch_table(tmp_path / "bus.dat", shown)
    code, figures, error = check(tmp_path / "bus.dat", codes)
    assert code != 0
    assert ("took 2 codes" if skip == "up" else "took -2 codes") in error


def test_launch_missed_step_fails(tmp_path):
    print("bus that holds code 4 for a cycle meant to step back to 3")
    shown = list(SCHEDULE)
    shown[6] = 5
    launch_table(tmp_path / "bus.dat", shown)
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    assert code != 0
    assert "did not step to 4" in error


def test_launch_short_run_fails(tmp_path):
    print("run that ends before the last scheduled step")
    launch_table(tmp_path / "bus.dat", SCHEDULE[:-4], extra_cycles=0)
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    assert code != 0
    assert "run ended" in error


def test_launch_mid_level_line_fails(tmp_path):
    print("a pin that sits at mid-supply")
    launch_table(tmp_path / "bus.dat", SCHEDULE)
    lines = (tmp_path / "bus.dat").read_text().splitlines()
    index = lines[0].split().index("v(p5)")
    out = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[index] = "0.6"
        out.append(" ".join(fields))
    (tmp_path / "bus.dat").write_text("\n".join(out) + "\n")
    code, figures, error = check(tmp_path / "bus.dat", SCHEDULE)
    assert code != 0
    assert "v(p5) is at 0.600 V" in error


def test_launch_missing_or_garbled_input_fails(tmp_path):
    print("missing flop input column, garbled number, missing file")
    launch_table(tmp_path / "bus.dat", SCHEDULE)
    lines = (tmp_path / "bus.dat").read_text().splitlines()
    index = lines[0].split().index("v(launch_d3)")
    kept = [" ".join(f for j, f in enumerate(line.split()) if j != index) for line in lines]
    (tmp_path / "missing.dat").write_text("\n".join(kept) + "\n")
    code, figures, error = check(tmp_path / "missing.dat", SCHEDULE)
    assert code != 0
    assert "missing column v(launch_d3)" in error
    write_garbled(tmp_path / "garbled.dat", lines, 50, 2, "0.6.1")
    assert check(tmp_path / "garbled.dat", SCHEDULE)[0] != 0
    assert check(tmp_path / "none.dat", SCHEDULE)[0] != 0


def test_launch_states_store_reset_high_bits_inverted(tmp_path):
    print("state table for codes 0, 1, 4: m3 is stored inverted")
    result = tcl(f"lane::launch_states {{{tmp_path / 's.txt'}}} {{0 1 4}}")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in (tmp_path / "s.txt").read_text().splitlines() if not line.startswith("*")]
    assert rows[0] == ["0"] + ["0"] * 8
    assert rows[1] == ["1", "1"] + ["0"] * 7
    # code 4: gray 0110, slots 0 to 3 at P0 to P3, so every mux bit is 0 and m3 is stored as 1
    assert rows[2] == ["2", "0", "1", "1", "0", "0", "0", "0", "1"]
    assert len(rows) == 3


@pytest.mark.parametrize("codes, message", [
    ("{}", "sequence is empty"),
    ("{0 1 32}", "'32' is not a code"),
    ("{0 -1}", "'-1' is not a code"),
    ("{0 1 x 3}", "'x' is not a code"),
    ("{0 1.5}", "'1.5' is not a code"),
])
def test_launch_states_refuses_a_bad_sequence(tmp_path, codes, message):
    print(f"code sequence {codes} must fail")
    result = tcl_failing(f"lane::launch_states {{{tmp_path / 's.txt'}}} {codes}")
    assert result.returncode != 0
    assert message in result.stderr


def test_read_states_round_trip(tmp_path):
    print("codes 0, 5, 31, 16 written and read back as flop input bits")
    result = tcl(f"lane::launch_states {{{tmp_path / 's.txt'}}} {{0 5 31 16}}\n"
                 f"foreach row [lane::read_states {{{tmp_path / 's.txt'}}}] {{ puts $row }}")
    assert result.returncode == 0, result.stderr
    rows = [list(map(int, line.split())) for line in result.stdout.splitlines()]
    reset = bus_bits(0)
    assert rows == [[b ^ r for b, r in zip(bus_bits(c), reset)] for c in (0, 5, 31, 16)]
    assert rows[1] == [1, 1, 1, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("text, message", [
    ("", "holds no state"),
    ("* header only\n", "holds no state"),
    ("0 0 0 0 0 0 0 0 0\n2 1 0 0 0 0 0 0 0\n", "is not state 1"),
    ("0 0 0 0 0 0 0 0\n", "is not state 0"),
    ("0 0 0 0 0 0 0 0 0 0s\n", "is not state 0"),
    ("0 0 0 0 2 0 0 0 0\n", "bit '2' in state 0"),
    ("0 0s 0s 0s 0s 0s 0s 0s 0s\n", "bit '0s' in state 0"),
])
def test_read_states_refuses_a_garbled_table(tmp_path, text, message):
    print(f"state table {text!r} must fail")
    (tmp_path / "s.txt").write_text(text)
    result = tcl_failing(f"lane::read_states {{{tmp_path / 's.txt'}}}")
    assert result.returncode != 0
    assert message in result.stderr
    assert tcl_failing(f"lane::read_states {{{tmp_path / 'none.txt'}}}").returncode != 0


def test_launch_changes_known_answer():
    print("line 0 of bits 0 1 1 0 1 rises between states 0 and 1, falls after 2, rises after 3; line 3 never moves")
    rows = "{" + " ".join("{" + " ".join([str(b)] + ["0"] * 7) + "}" for b in (0, 1, 1, 0, 1)) + "}"
    result = tcl(f"puts [lane::launch_changes {rows} 0]; puts [lane::launch_changes {rows} 3]")
    assert result.returncode == 0, result.stderr
    line0, line3 = result.stdout.splitlines()
    assert line0 == "0 {{0.5 1} {2.5 -1} {3.5 1}}"
    assert line3 == "0 {}"


def test_launch_changes_from_a_high_start():
    print("line 7 of bits 1 1 0: high in state 0, one fall between states 1 and 2")
    result = tcl("puts [lane::launch_changes {{0 0 0 0 0 0 0 1} {0 0 0 0 0 0 0 1} {0 0 0 0 0 0 0 0}} 7]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "1 {{1.5 -1}}"


def test_wrap_lines_keeps_every_word():
    print("a 200-character B-source line is cut into continuation lines, a short line is kept")
    long_line = "Bx 0 x I=" + " + ".join(f"tanh(v(n{i}))" for i in range(20))
    result = tcl(f"puts -nonewline [lane::wrap_lines \"{long_line}\\nCx x 0 10f\\n\"]")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "Cx x 0 10f"
    wrapped = lines[:-1]
    assert len(wrapped) > 2
    assert all(line.startswith("+") for line in wrapped[1:])
    assert all(len(line) < 110 for line in wrapped)
    assert " ".join(line.lstrip("+").strip() for line in wrapped).split() == long_line.split()


def test_launch_bus_keeps_the_logic_path_and_no_xspice(tmp_path):
    print("launch deck: sequencer from B sources, five clock buffers, eight kit flops, a buffer and route per pin")
    result = tcl(f"lane::launch_states {{{tmp_path / 's.txt'}}} {{0 1 2}}\n"
                 f"puts [lane::launch_bus {{{tmp_path / 's.txt'}}} clk250 rst_n vdd {{{{a0 a1 a2 a3 a4 a5 a6 a7}}}}]")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.replace("\n+", " ").splitlines()
    assert not [line for line in lines if line.startswith(("A", "a"))]
    assert not [line for line in lines if "_bridge" in line or "d_state" in line]
    assert len([line for line in lines if "sg13g2_buf_4" in line]) == 5
    flops = [line.split() for line in lines if line.endswith("sg13g2_dfrbp_1")]
    assert [f[4] for f in flops] == [f"launch_d{i}" for i in range(8)]
    assert {f[3] for f in flops} == {"launch_ck5"}
    assert "Xlaunch_ob_a7 a7 launch_qn7 vdd 0 sg13g2_buf_2" in lines
    assert "Xlaunch_ob_a0 a0 launch_q0 vdd 0 sg13g2_buf_2" in lines
    assert "Cw_launch_a3 a3 0 40f" in lines
    assert len([line for line in lines if line.startswith("Blaunch_d") and " launch_d" in line]) >= 8


def sequencer_run(tmp_path, codes, release, stop=None):
    """Simulate the sequencer alone on a bench clk250 of 4 ns that rises at 1.3 ns plus 4 ns k,
    and return the times, the clock and the eight flop inputs."""
    stop = stop or 4.0 * (len(codes) + 6) + release
    probes = " ".join(f"v(launch_d{i})" for i in range(8))
    result = tcl(f"""set lane::vdd 1.2
lane::launch_states {{{tmp_path / 'states.txt'}}} {{{' '.join(map(str, codes))}}}
set text "* launch sequencer\n"
append text "Vclk clk_src 0 pulse(0 1.2 1.3n 50p 50p 1.95n 4n)\nRclk clk_src clk250 50\nCclk clk250 0 20f\n"
append text "Vrst rst_n 0 pwl(0 0 {release}n 0 {release + 0.05}n 1.2)\n"
append text [lane::launch_sequencer [lane::read_states {{{tmp_path / 'states.txt'}}}] clk250 rst_n]
append text ".options klu\n.tran 10p {stop}n uic\n.control\nrun\nrusage all\nset wr_vecnames\nset wr_singlescale\n"
append text "wrdata sequencer.dat v(clk250) {probes}\n.endc\n.end\n"
lane::write_file {{{tmp_path / 'sequencer.sp'}}} $text""")
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["ngspice", "-b", "sequencer.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "rror" not in run.stdout + run.stderr
    data = np.loadtxt(tmp_path / "sequencer.dat", skiprows=1)
    points = int(re.search(r"^Accepted timepoints\s*=\s*(\d+)", run.stdout, re.M).group(1))
    print(f"{points} accepted time points for {stop:.1f} ns at steps of at most 10 ps")
    # The step stays at its 10 ps cap, because a sequencer that cuts it costs the benches'
    # whole decks.
    assert points < 1.05 * stop / 0.01
    return data[:, 0] * 1e9, data[:, 1], data[:, 2:]


def crossings(times, values, direction):
    above = values > 0.6
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    return times[index + 1]


@pytest.mark.parametrize("release", [10.05, 12.05])
def test_sequencer_reads_back_the_sequence(tmp_path, release):
    print(f"sequencer on {len(SCHEDULE)} codes, reset released at {release} ns, clk250 high then low")
    times, clock, inputs = sequencer_run(tmp_path, SCHEDULE, release)
    reset = bus_bits(0)
    table = {tuple(b ^ r for b, r in zip(bus_bits(c), reset)): c for c in range(32)}
    rises = crossings(times, clock, "rise")
    falls = crossings(times, clock, "fall")
    # the flop inputs 100 ps before each rise
    seen = []
    for rise in rises:
        index = np.searchsorted(times, rise - 0.1)
        seen.append(table.get(tuple(int(v > 0.6) for v in inputs[index])))
    before = [code for rise, code in zip(rises, seen) if rise < release]
    after = [code for rise, code in zip(rises, seen) if rise > release]
    assert set(before) == {0}
    # both releases fall before the rise at 13.3 ns, which takes state 0 and steps to state 1
    assert after[0] == SCHEDULE[0]
    assert after[:len(SCHEDULE)] == SCHEDULE
    assert set(after[len(SCHEDULE):]) == {SCHEDULE[-1]}
    assert len(after) > len(SCHEDULE) + 3
    # every move 10 to 100 ps after a clk250 fall, the first after the rise at 13.3 ns
    moves = np.concatenate([crossings(times, inputs[:, line], "both") for line in range(8)])
    assert len(moves) > 0
    assert all(np.any((moves[i] - falls > 0.01) & (moves[i] - falls < 0.1)) for i in range(len(moves)))
    assert moves.min() > 15.3


def test_sequencer_holds_a_first_code_that_is_not_zero(tmp_path):
    print("sequence 7 6 6 5, reset released at 9 ns: code 7 to the rise at 9.3 ns, then 6, 6 and 5 held")
    codes = [7, 6, 6, 5]
    times, clock, inputs = sequencer_run(tmp_path, codes, 9.0, stop=40.0)
    reset = bus_bits(0)
    table = {tuple(b ^ r for b, r in zip(bus_bits(c), reset)): c for c in range(32)}
    rises = crossings(times, clock, "rise")
    seen = [table.get(tuple(int(v > 0.6) for v in inputs[np.searchsorted(times, r - 0.1)])) for r in rises]
    assert seen[:6] == [7, 7, 7, 6, 6, 5]
    assert set(seen[5:]) == {5}
    assert len(seen) > 8


PLAN_LAUNCH = "dict create offset 1 delay_max_ps 700.0 cycle_starts_ps {5000 9000 13000 17000 21000}"


@pytest.mark.parametrize("settled, later, message", [
    ("{{1 13700}}", "{{2 17000}}", ""),
    ("{{1 13699}}", "{}", "code of cycle 1 reached the pins at 13700.0 ps, planned by 13699.0 ps"),
    ("{}", "{{2 17001}}", "cycle 2 started at 17000.0 ps, planned after 17001.0 ps"),
    ("{{4 90000}}", "{}", "scheduled cycle 4 was not simulated"),
])
def test_check_plan_against_the_launch(settled, later, message):
    print(f"plan settled {settled}, later {later}, one cycle of offset")
    result = tcl(f"if {{[catch {{lane::check_plan [{PLAN_LAUNCH}] {settled} {later}}} m]}} "
                 "{ puts stderr $m; exit 1 }")
    if message:
        assert result.returncode != 0
        assert message in result.stderr
    else:
        assert result.returncode == 0, result.stderr


# Code arrival at CKD

def nearest(rises, start):
    return int(np.argmin(np.abs(rises - start)))


ARRIVAL_CODES = [0, 0, 31, 30, 29, 29, 29, 29, 30, 31, 0, 1, 1, 1, 1, 1, 1]
ARRIVAL_SIZES = [22.0, 41.0, 30.0, 27.0, 19.0, 36.0, 33.0]


def ckd_table(path, codes, count=5, sizes=ARRIVAL_SIZES, late=None, extra=None, signs=1,
              cycles=None, skew=700.0, wander=0.0, jolt=0.0):
    """CKD whose count-th rise, from the one nearest each launching clk250 rise, takes the step.

    The clk250 rise of cycle k comes skew ps after a CKD rise, plus wander ps in alternate
    cycles and jolt ps in cycle 3. A step of size s moves every later CKD rise by s ps, late
    names a step that lands a cycle later, and extra adds an unscheduled step of 25 ps four
    rises after the last one. Returns the launching rises, the CKD rises and each step's
    schedule index, signed size and landing rise."""
    cycles = cycles if cycles is not None else len(codes) + 6
    starts = [4000.0 + skew + k * PERIOD + (wander if k % 2 else 0.0) + (jolt if k == 3 else 0.0)
              for k in range(cycles)]
    periods = cycles * 4 + 8
    shift = np.zeros(periods + 1)
    jitter = 4.0 * np.sin(1.7 * np.arange(periods + 1))
    rises = 1000.0 + np.arange(periods + 1) * PERIOD / 4 + jitter
    steps, size = [], iter(sizes)
    for k in range(1, len(codes)):
        move = (codes[k] - codes[k - 1]) % 32
        if move == 0:
            continue
        sign = (1 if move == 1 else -1) * signs
        landing = nearest(rises + shift, starts[k]) + count - 1 + (4 if late == len(steps) else 0)
        step = next(size)
        shift[landing:] += sign * step
        steps.append((k, sign * step, landing))
    if extra:
        shift[steps[-1][2] + 4:] += 25.0 * (1 if steps[-1][1] > 0 else -1)
    rises = rises + shift
    grid = np.arange(0.0, rises[-1] + 1000.0, 5.0)
    events = [(r, 1) for r in rises] + [(r + 500.0, 0) for r in rises]
    with open(path, "w") as f:
        f.write("time v(ckd)\n")
        np.savetxt(f, np.column_stack([grid * 1e-12, ramp(grid, events, 0)]), fmt="%.9e")
    return starts, rises, steps


def arrival(path, codes, starts, offset=0):
    launch = f"dict create offset {offset} cycle_starts_ps {{{' '.join(f'{s:.1f}' for s in starts)}}}"
    body = ("if {[catch {\n"
            f"set table [lane::read_table {{{path}}}]\n"
            f"set r [lane::code_arrival $table 0.6 v(ckd) [{launch}] {{{' '.join(map(str, codes))}}}]\n"
            "} message]} { puts stderr $message; exit 1 }\n"
            "dict for {k v} $r { puts \"$k = $v\" }")
    return tcl_figures(body)


@pytest.mark.parametrize("sizes", [ARRIVAL_SIZES, ARRIVAL_SIZES[::-1]])
def test_arrival_known_answer(tmp_path, sizes):
    print(f"DN run of three steps and UP run of four, each on the fifth CKD rise, sizes {sizes}")
    starts, rises, steps = ckd_table(tmp_path / "ckd.dat", ARRIVAL_CODES, sizes=sizes)
    code, figures, error = arrival(tmp_path / "ckd.dat", ARRIVAL_CODES, starts)
    assert code == 0, error
    assert figures["rises"] == 5
    assert figures["steps"] == 7
    delays = [rises[landing] - starts[k] for k, _, landing in steps]
    assert figures["delays_ps"] == pytest.approx(delays, abs=0.5)
    assert figures["delay_min_ps"] == pytest.approx(min(delays), abs=0.5)
    assert figures["delay_max_ps"] == pytest.approx(max(delays), abs=0.5)
    # about 4.3 ns: the 300 ps from the launching rise to the next CKD rise, then four periods
    assert 4200.0 < figures["delay_min_ps"] < figures["delay_max_ps"] < 4400.0
    changes = [abs(step) + (rises[landing] - rises[landing - 1] - PERIOD / 4 - step) * np.sign(step)
               for _, step, landing in steps]
    assert figures["weakest_ps"] == pytest.approx(min(changes), abs=0.5)
    assert figures["weakest_ps"] < 19.0 + 8.0


@pytest.mark.parametrize("skew, wander", [(300.0, 0.0), (0.0, 0.0), (10.0, -25.0), (990.0, 20.0)])
def test_arrival_counts_from_the_nearest_ckd_rise(tmp_path, skew, wander):
    print(f"clk250 rising {skew:.0f} ps after a CKD rise, {wander:+.0f} ps in alternate cycles")
    starts, rises, steps = ckd_table(tmp_path / "ckd.dat", ARRIVAL_CODES, skew=skew, wander=wander)
    code, figures, error = arrival(tmp_path / "ckd.dat", ARRIVAL_CODES, starts)
    assert code == 0, error
    assert figures["rises"] == 5
    delays = [rises[landing] - starts[k] for k, _, landing in steps]
    assert figures["delays_ps"] == pytest.approx(delays, abs=0.5)


def test_arrival_with_one_cycle_of_offset(tmp_path):
    print("state machine a cycle late: each step is launched from the next rise")
    starts, rises, steps = ckd_table(tmp_path / "ckd.dat", [0] + ARRIVAL_CODES)
    code, figures, error = arrival(tmp_path / "ckd.dat", ARRIVAL_CODES, starts, offset=1)
    assert code == 0, error
    assert figures["rises"] == 5


@pytest.mark.parametrize("count", [2, 7])
def test_arrival_other_counts(tmp_path, count):
    print(f"every step on CKD rise {count} after its launch")
    starts, rises, steps = ckd_table(tmp_path / "ckd.dat", ARRIVAL_CODES, count=count)
    code, figures, error = arrival(tmp_path / "ckd.dat", ARRIVAL_CODES, starts)
    assert code == 0, error
    assert figures["rises"] == count


@pytest.mark.parametrize("story, codes, table, expected", [
    ("the third step lands four CKD rises later than the others",
     ARRIVAL_CODES, {"late": 2}, "no count of CKD rises"),
    ("CKD moves the other way from every scheduled step",
     ARRIVAL_CODES, {"signs": -1}, "no count of CKD rises"),
    ("a single step followed four rises later by a step nobody launched",
     [0, 0, 1, 1, 1, 1], {"extra": True}, "CKD rises 5, 9 after the launch all carry every step"),
    ("clk250 rises 500 ps later in one cycle, against the CKD rises",
     ARRIVAL_CODES, {"jolt": 500.0}, "wander"),
    ("run that ends two cycles after the last step is launched",
     [0, 0, 1], {"cycles": 3}, "no CKD rise"),
])
def test_arrival_wrong_table_fails(tmp_path, story, codes, table, expected):
    print(story)
    starts, _, _ = ckd_table(tmp_path / "ckd.dat", codes, **table)
    code, figures, error = arrival(tmp_path / "ckd.dat", codes, starts)
    assert code != 0
    assert expected in error


def test_arrival_missing_or_garbled_input_fails(tmp_path):
    print("no step in the schedule, missing CKD column, garbled number, missing file")
    starts, _, _ = ckd_table(tmp_path / "ckd.dat", ARRIVAL_CODES)
    code, figures, error = arrival(tmp_path / "ckd.dat", [3, 3, 3], starts)
    assert code != 0
    assert "no step" in error
    lines = (tmp_path / "ckd.dat").read_text().splitlines()
    (tmp_path / "other.dat").write_text("\n".join(["time v(cke)"] + lines[1:]) + "\n")
    code, figures, error = arrival(tmp_path / "other.dat", ARRIVAL_CODES, starts)
    assert code != 0
    assert "missing column v(ckd)" in error
    write_garbled(tmp_path / "garbled.dat", lines, 40, 1, "1.2.3")
    assert arrival(tmp_path / "garbled.dat", ARRIVAL_CODES, starts)[0] != 0
    assert arrival(tmp_path / "none.dat", ARRIVAL_CODES, starts)[0] != 0


def test_check_plan_with_a_delay_to_ckd():
    print("plan checked against a 4.9 ns arrival at CKD instead of the pins' 700 ps")
    result = tcl(f"if {{[catch {{lane::check_plan [{PLAN_LAUNCH}] {{{{1 17800}}}} {{}} 4900.0 CKD}} m]}} "
                 "{ puts stderr $m; exit 1 }")
    assert result.returncode != 0
    assert "code of cycle 1 reached CKD at 17900.0 ps, planned by 17800.0 ps" in result.stderr
    result = tcl(f"lane::check_plan [{PLAN_LAUNCH}] {{{{1 17900}}}} {{}} 4900.0 CKD")
    assert result.returncode == 0, result.stderr


# Values and run counts

def value_at(path, name, t):
    result = tcl("if {[catch {\n"
                 f"puts [lane::value_at [lane::read_table {{{path}}}] {name} {t}]\n"
                 "} message]} { puts stderr $message; exit 1 }")
    return result.returncode, result.stdout.strip(), result.stderr


def test_value_at_interpolates_between_points(tmp_path):
    print("trim falling 0.5 to 0.4 V over 100 ns and a second column rising: values at 25 and 80 ns")
    grid = np.array([0.0, 50e-9, 100e-9])
    with open(tmp_path / "t.dat", "w") as f:
        f.write("time v(a) v(b)\n")
        np.savetxt(f, np.column_stack([grid, [0.5, 0.45, 0.4], [0.1, 0.3, 0.9]]), fmt="%.9e")
    code, out, error = value_at(tmp_path / "t.dat", "v(a)", 25000.0)
    assert code == 0, error
    assert float(out) == pytest.approx(0.475, abs=1e-9)
    code, out, error = value_at(tmp_path / "t.dat", "v(b)", 80000.0)
    assert code == 0, error
    assert float(out) == pytest.approx(0.66, abs=1e-9)


def test_value_at_outside_the_run_or_missing_fails(tmp_path):
    print("time after the run, unknown column, missing file")
    grid = np.array([0.0, 50e-9, 100e-9])
    with open(tmp_path / "t.dat", "w") as f:
        f.write("time v(a)\n")
        np.savetxt(f, np.column_stack([grid, [0.5, 0.45, 0.4]]), fmt="%.9e")
    code, out, error = value_at(tmp_path / "t.dat", "v(a)", 100001.0)
    assert code != 0
    assert "outside the run" in error
    code, out, error = value_at(tmp_path / "t.dat", "v(c)", 5000.0)
    assert code != 0
    assert "missing column v(c)" in error
    assert value_at(tmp_path / "none.dat", "v(a)", 5000.0)[0] != 0


RUSAGE = """Total iterations = 51824
Transient iterations = 51814
Transient timepoints = 11725
Accepted timepoints = 9430
Rejected timepoints = 2295
Transient iterations for the last time point = 0
"""


def test_rusage_counts_read_the_transient():
    print("counts from an rusage block with the last-point line after the total")
    result = tcl("puts [lane::rusage_counts {" + RUSAGE + "}]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["points_accepted", "9430", "points_rejected", "2295",
                                     "newton_iterations", "51814"]


@pytest.mark.parametrize("drop", ["Accepted timepoints", "Rejected timepoints", "Transient iterations ="])
def test_rusage_counts_missing_line_fails(drop):
    print(f"rusage block without its '{drop}' line")
    text = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith(drop))
    result = tcl("if {[catch {lane::rusage_counts {" + text + "}} m]} { puts stderr $m; exit 1 }")
    assert result.returncode != 0
    assert "no '" in result.stderr
    garbled = RUSAGE.replace("= 9430", "= 94x0")
    result = tcl("if {[catch {lane::rusage_counts {" + garbled + "}} m]} { puts stderr $m; exit 1 }")
    assert result.returncode != 0


def run_bench_script(tmp_path, body):
    """Run a bench-like script that installs the cost hook, in a run folder of its own."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    script = tmp_path / "bench.tcl"
    root = LANELIB.parent.parent
    script.write_text(f"source {{{LANELIB}}}\nlane::cost_on_exit {{{root}}} {{{folder}}}\n"
                      f"puts \"figure = 1\"\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


@pytest.mark.parametrize("body, code", [("", 0), ("exit 0", 0), ("lane::die {no table}", 1),
                                        ("error {uncaught}", 1), ("exit 3", 3)])
def test_cost_lines_on_every_way_out(tmp_path, body, code):
    print(f"one bench_cpu_s line after the figures, and the exit code kept: {body or 'end of script'}")
    result = run_bench_script(tmp_path, body)
    assert result.returncode == code, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "figure = 1"
    cost = [line for line in lines if line.startswith("bench_cpu_s = ")]
    assert len(cost) == 1
    assert float(cost[0].split("=")[1]) > 0


def test_cost_hook_without_run_folder_says_so(tmp_path):
    print("a missing run folder gives no cost line and a message, and the exit code is kept")
    script = tmp_path / "bench.tcl"
    script.write_text(f"source {{{LANELIB}}}\nlane::cost_on_exit {{{LANELIB.parent.parent}}} "
                      f"{{{tmp_path / 'absent'}}}\nexit 0\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "bench_cpu_s" not in result.stdout
    assert "no cost figures" in result.stderr
