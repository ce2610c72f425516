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


def walk_table(path, codes, delay, high=500.0, ckb_high=None, sel_move=None, with_clocks=False,
               extra=None, grid_step=5.0):
    """Waveforms of one ck edge per cycle i, at P0 edge i plus delay(code i)."""
    cycles = len(codes)
    grid = np.arange(0.0, 1000.0 * (cycles + 2), grid_step)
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
            # Selector inputs run freely, each from the phase that its slot holds in the cycle.
            rises = sorted(p + delay(k + 16 * mux_bits(codes[i])[k // 4]) - 300.0
                           for i, p in enumerate(p0[:cycles]))
            columns[f"v(xdut.c{k})"] = square(grid, rises, [t + 500.0 for t in rises])
    if extra:
        columns.update(extra(grid, ck_rise, columns))
    write_table(path, grid, columns)


def run(mode, path):
    result = subprocess.run(["tclsh", str(SCRIPT), mode, str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def bus_bits(code):
    return [(gray(code % 16) >> i) & 1 for i in range(4)] + mux_bits(code)


PINS = ["g0", "g1", "g2", "g3", "m0", "m1", "m2", "m3"]


def tcl(body):
    """Output of a Tcl body run after sourcing the bench script, which must not fail."""
    script = f"set argv0 none; source {{{SCRIPT}}}\n{body}"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr, result.stderr
    return result.stdout


def walk_plan():
    """Code of each clk250 cycle of the inl walk, the run length in ns and the longest latency."""
    lines = tcl("puts [walk_codes]; puts [walk_stop_ns]; puts $latency_max_ns").split("\n")
    return [int(x) for x in lines[0].split()], float(lines[1]), float(lines[2])


PATH = 300.0
DCC = {"avg_t1": 0.61, "avg_c1": 0.59, "avg_t": 0.605, "avg_c": 0.595, "trim": 0.47}
RELEASE = 30050.0


def inl_table(path, data_delay, edge_delay, data_high=500.0, edge_high=500.0, latency=2.6,
              corrupt=None, data_half=None, edge_half=None, divider_phase=0, launch=2000.0,
              shown=None, first_edge_shift=0.0, last_edge_shift=0.0, pin_extra=None):
    """Waveforms of the inl walk. clk250 rises 700 ps after every fourth rise of the data clock
    (divider_phase picks which), and from the first clk250 fall after the reset's release the bus
    takes the next code of the walk launch ps after each rise. A code reaches both clocks at their first
    rise latency ns after its bus change. Callables take the cycle (launch) or the code
    (latency), the high times take the code and the edge's place in its run, shown replaces the
    codes that the bus takes, first_edge_shift moves the first
    two edges of each code, and last_edge_shift the fall of each code's last edge and its
    complement's rise. pin_extra(grid, columns, clk250 rises, bus changes) returns replacement
    columns. Returns the time from each bus change to its code's first edge on each clock."""
    codes, stop, _ = walk_plan()
    shown = shown or codes
    grid = np.arange(0.0, stop * 1000.0, 10.0)
    p0 = [100.0 + 1000.0 * k for k in range(int(stop) + 1)]
    events, clk_rises = [], []

    def code_at(t):
        code = shown[0]
        for te, c in events:
            wait = latency(c) if callable(latency) else latency
            if te + wait * 1000.0 <= t:
                code = c
        return code

    def clock_rises(delay, follow=None):
        seen = [shown[0]]
        nominal = [p0[0] + delay(shown[0])]
        for k in range(1, len(p0)):
            seen.append(follow[k] if follow else code_at(nominal[-1] + 1000.0))
            change = (delay(seen[k]) - delay(seen[k - 1]) + 500.0) % 1000.0 - 500.0
            nominal.append(nominal[-1] + 1000.0 + change)
            if not follow and k % 4 == divider_phase:
                rise = nominal[k] + 700.0
                clk_rises.append(rise)
                # the generator steps on the first fall after the release
                if rise + 2000.0 > RELEASE + 200.0 and len(events) < len(shown) - 1:
                    cycle = len(events) + 1
                    events.append((rise + (launch(cycle) if callable(launch) else launch), shown[cycle]))
        return seen, nominal

    # The data clock first, because clk250 and the bus follow it. The edge clock takes each
    # code on the same cycle as the data clock.
    data_clock = clock_rises(data_delay)
    clk_rises = [r for r in clk_rises if r < grid[-1] - 2100.0]
    columns = {
        "v(ps0)": square(grid, p0, [t + 500.0 for t in p0]),
        "v(clk250)": square(grid, clk_rises, [r + 2000.0 for r in clk_rises]),
        "v(rst_n)": steps(grid, [(RELEASE, 1)], 0),
    }
    for line, pin in enumerate(PINS):
        changes = [(t, bus_bits(c)[line]) for t, c in events]
        columns[f"v({pin})"] = steps(grid, changes, bus_bits(shown[0])[line])
    if pin_extra:
        columns.update(pin_extra(grid, columns, clk_rises, events))

    clocks = {}
    for clock, inst, delay, high, half in (("ck", "xdut", data_delay, data_high, data_half),
                                           ("cke", "xedge", edge_delay, edge_high, edge_half)):
        codes_seen, nominal = data_clock if clock == "ck" else clock_rises(delay, data_clock[0])
        early = [k >= 2 and codes_seen[k - 2] != codes_seen[k] for k in range(len(nominal))]
        rise = [r + (first_edge_shift if e else 0.0) for r, e in zip(nominal, early)]
        keep = [k for k in range(len(rise)) if rise[k] + 600.0 < grid[-1]]
        rise = [rise[k] for k in keep]
        seen = [codes_seen[k] for k in keep]
        last = [k + 1 < len(seen) and seen[k + 1] != seen[k] for k in range(len(seen))]
        run = [0]
        for k in range(1, len(seen)):
            run.append(run[-1] + 1 if seen[k] == seen[k - 1] else 0)
        highs = [high(c, n) if callable(high) else high for c, n in zip(seen, run)]
        fall = [r + h - (last_edge_shift if e else 0.0) for r, h, e in zip(rise, highs, last)]
        columns[f"v({clock})"] = square(grid, rise, fall)

        # Selector input 0 runs freely, PATH ps ahead of the clock while code 0 is selected
        c0 = [p + delay(0) - PATH for p in p0]
        c0 = [r for r in c0 if grid[0] + 20.0 < r < grid[-1] - 600.0]
        columns[f"v({inst}.c0)"] = square(grid, c0, [r + 500.0 for r in c0])
        if half is None:
            b_rise = [f + 3.0 for f in fall]
        else:
            # Complement rises half a period plus the code's half-rate phase error after the clock
            b_rise = [r + 500.0 + half(c) for r, c in zip(rise, seen)]
        b_rise = [b + (last_edge_shift if e else 0.0) for b, e in zip(b_rise, last)]
        columns[f"v({clock}b)"] = square(grid, b_rise, [r + 3.0 for r in rise[1:]])

        # Select lines move 600 ps after each rise, towards the code of the next cycle
        for k in range(16):
            changes = [(rise[i] + 600.0, int(seen[i + 1] % 16 == k)) for i in range(len(rise) - 1)]
            if corrupt == (inst, k):
                changes = [(t, 1) for t, v in changes]
            columns[f"v({inst}.sel{k})"] = steps(grid, changes, int(seen[0] % 16 == k))
        for s in range(4):
            changes = [(rise[i] + 620.0, mux_bits(seen[i + 1])[s]) for i in range(len(rise) - 1)]
            columns[f"v({inst}.mx{s})"] = steps(grid, changes, mux_bits(seen[0])[s])
            columns[f"v({inst}.mxb{s})"] = steps(grid, [(t, 1 - v) for t, v in changes],
                                                  1 - mux_bits(seen[0])[s])
        for node, value in DCC.items():
            ripple = 0.01 * np.sin(2 * np.pi * grid / 1000.0)
            columns[f"v({inst}.xd.{node})"] = value + (0.02 if inst == "xedge" else 0.0) + ripple
        firsts = {}
        for k in range(1, len(rise)):
            if seen[k] != seen[k - 1]:
                firsts[len(firsts)] = rise[k]
        clocks[clock] = firsts
    write_table(path, grid, columns)
    return [firsts_of - te for te, firsts_of in
            ((te, clocks["ck"].get(i)) for i, (te, c) in enumerate(events)) if firsts_of is not None], \
        [firsts_of - te for te, firsts_of in
         ((te, clocks["cke"].get(i)) for i, (te, c) in enumerate(events)) if firsts_of is not None]


def expected_inl(delays):
    x = np.arange(32)
    slope, offset = np.polyfit(x, delays, 1)
    return delays - (offset + slope * x)


@pytest.mark.parametrize("bump_code, bump", [(5, 14.0), (21, -14.0)])
def test_inl_known_answer(tmp_path, bump_code, bump):
    print(f"INL with a {bump} ps bump at data code {bump_code}, twice the opposite on the edge clock")
    table = np.array([650.0 + c * STEP for c in range(32)])
    table[bump_code] += bump
    edge = np.array([900.0 + c * STEP for c in range(32)])
    edge[(bump_code + 8) % 32] -= 2 * bump
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: edge[c],
              data_high=480.0, edge_high=515.0)
    code, figures, error = run("table", tmp_path / "walk.dat")
    assert code == 0, error
    inl = expected_inl(table)
    assert figures["inl_ps"] == pytest.approx(np.max(np.abs(inl)), abs=0.3)
    assert figures[f"delay_c{bump_code:02d}_ps"] == pytest.approx(table[bump_code], abs=0.3)
    assert figures["delay_c00_ps"] == pytest.approx(table[0], abs=0.3)
    assert figures["delay_c31_ps"] == pytest.approx(table[31], abs=0.3)
    assert figures["skew_ps"] == pytest.approx(np.max(np.abs(np.roll(inl, -8) - inl)), abs=0.3)
    assert figures["min_step_ps"] == pytest.approx(STEP - abs(bump), abs=0.3)
    assert figures["max_step_ps"] == pytest.approx(STEP + abs(bump), abs=0.3)

    print("edge interpolator, its own table against the same P0")
    edge_inl = expected_inl(edge)
    assert figures["edge_inl_ps"] == pytest.approx(np.max(np.abs(edge_inl)), abs=0.3)
    for c in (0, 7, (bump_code + 8) % 32, 31):
        assert figures[f"edge_delay_c{c:02d}_ps"] == pytest.approx(edge[c], abs=0.3)
    assert figures["edge_min_step_ps"] == pytest.approx(STEP - 2 * abs(bump), abs=0.3)
    assert figures["edge_max_step_ps"] == pytest.approx(STEP + 2 * abs(bump), abs=0.3)

    print("duty cycles of both clocks and their complements")
    assert figures["duty_ckd_pct"] == pytest.approx(48.0, abs=0.3)
    assert figures["duty_ckdb_pct"] == pytest.approx(52.0, abs=0.3)
    assert figures["duty_cke_pct"] == pytest.approx(51.5, abs=0.3)
    assert figures["duty_ckeb_pct"] == pytest.approx(48.5, abs=0.3)

    print("corrector nodes, mean over the last period")
    for node, value in DCC.items():
        assert figures[f"dcc_d_{node}_v"] == pytest.approx(value, abs=1e-3)
        assert figures[f"dcc_e_{node}_v"] == pytest.approx(value + 0.02, abs=1e-3)

    print("bus launched 2 ns after each clk250 rise, each code at the clocks 2.6 to 3.7 ns later")
    assert figures["bus_delay_min_ps"] == pytest.approx(2000.0, abs=1.0)
    assert figures["bus_delay_max_ps"] == pytest.approx(2000.0, abs=1.0)
    assert figures["bus_rise_margin_ps"] == pytest.approx(2000.0, abs=1.0)
    for prefix in ("", "edge_"):
        assert 2600.0 <= figures[f"{prefix}latency_min_ps"] <= figures[f"{prefix}latency_max_ps"] < 3700.0


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_half_phase_known_answer(tmp_path, order):
    print(f"half-rate phase error per code, {order}")
    table = np.array([650.0 + c * STEP for c in range(32)])
    first, last = 1, 30
    if order == "worst first":
        data = {first: -8.0, last: 5.0}
        edge = {first: 9.0, last: -4.0}
    else:
        data = {first: 5.0, last: -8.0}
        edge = {first: -4.0, last: 9.0}
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              data_half=lambda c: data.get(c, 3.0), edge_half=lambda c: edge.get(c, -1.0))
    code, figures, error = run("table", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["half_phase_ckd_ps"] == pytest.approx(-8.0, abs=0.3)
    assert figures["half_phase_cke_ps"] == pytest.approx(9.0, abs=0.3)


def test_half_phase_every_code(tmp_path):
    print("half-rate phase error of one sign on every code, the duty off by 2%")
    table = np.array([650.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              data_high=480.0, edge_high=520.0, data_half=lambda c: 6.0 + 0.1 * c,
              edge_half=lambda c: -6.0 - 0.1 * c)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["half_phase_ckd_ps"] == pytest.approx(9.1, abs=0.3)
    assert figures["half_phase_cke_ps"] == pytest.approx(-9.1, abs=0.3)
    assert figures["duty_ckd_pct"] == pytest.approx(48.0, abs=0.3)


def test_supply_ramp_edges_are_skipped(tmp_path):
    print("clock glitch during the supply ramp, before any select line is up")
    table = np.array([650.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0)
    lines = (tmp_path / "walk.dat").read_text().splitlines()
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:]]
    for row in rows:
        if row[0] < 500e-12:
            for j, name in enumerate(names):
                if name in ("v(ck)", "v(cke)"):
                    row[j] = VDD if 400e-12 <= row[0] < 450e-12 else 0.0
                elif ".sel" in name:
                    row[j] = 0.0
    text = [lines[0]] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    (tmp_path / "walk.dat").write_text("\n".join(text) + "\n")
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["inl_ps"] == pytest.approx(0.0, abs=0.3)


def test_inl_and_table_agree(tmp_path):
    print("inl and table print the same figures")
    table = np.array([700.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0)
    first = run("inl", tmp_path / "walk.dat")
    second = run("table", tmp_path / "walk.dat")
    assert first[0] == 0 and second[0] == 0, first[2] + second[2]
    assert first[1] == second[1]
    assert len([n for n in first[1] if n.startswith("edge_delay_c")]) == 32


def test_delay_longer_than_a_period(tmp_path):
    print("code-0 delay of 1250 ps, beyond one period from P0")
    table = np.array([1250.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0)
    code, figures, error = run("table", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["delay_c00_ps"] == pytest.approx(1250.0, abs=0.3)
    assert figures["delay_c31_ps"] == pytest.approx(table[31], abs=0.3)
    assert figures["edge_delay_c00_ps"] == pytest.approx(1500.0, abs=0.3)


def test_negative_step_at_wrap(tmp_path):
    print("negative step from code 31 to code 0")
    table = np.array([650.0 + c * STEP for c in range(32)])
    table[31] += 40.0
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["min_step_ps"] == pytest.approx(STEP - 40.0, abs=0.3)
    assert figures["max_step_ps"] == pytest.approx(STEP + 40.0, abs=0.3)


def test_first_edges_of_each_code_are_skipped(tmp_path):
    print("first two edges of every code 20 ps late and 30 ps long, which no figure may see")
    table = np.array([650.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              data_high=480.0, first_edge_shift=20.0, data_half=lambda c: 4.0)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["inl_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["min_step_ps"] == pytest.approx(STEP, abs=0.3)
    assert figures["duty_ckd_pct"] == pytest.approx(48.0, abs=0.3)
    assert figures["half_phase_ckd_ps"] == pytest.approx(4.0, abs=0.3)


def test_last_code_weighs_as_the_others(tmp_path):
    print("the walk's last code runs on with a 42% duty after its fourth edge, which no figure sees")
    table = np.array([650.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              data_high=lambda c, n: 420.0 if c == 0 and 3 <= n < 40 else 480.0 + 0.1 * c)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["duty_ckd_pct"] == pytest.approx(48.0 + 0.01 * 15.5, abs=0.05)


def test_last_edge_of_each_code_is_left_out(tmp_path):
    print("last edge of every code 5 ps shorter with its complement 5 ps late, which the duty and phase skip")
    table = np.array([650.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              data_high=480.0, last_edge_shift=5.0, data_half=lambda c: -4.0 + 0.1 * c)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["duty_ckd_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["half_phase_ckd_ps"] == pytest.approx(-4.0, abs=0.3)
    assert figures["inl_ps"] == pytest.approx(0.0, abs=0.3)


@pytest.mark.parametrize("divider_phase", [0, 1, 2, 3])
def test_worst_bus_timing_fits_the_run(tmp_path, divider_phase):
    print(f"every code at the longest latency, divider phase {divider_phase}")
    _, _, latency_max = walk_plan()
    table = np.array([650.0 + c * STEP for c in range(32)])
    # bus 2850 ps after a data clock rise, first edges 4150 (data) and 4400 ps (edge) later
    data, edge = inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
                           divider_phase=divider_phase, launch=2150.0, latency=4.0)
    assert max(data + edge) > (latency_max - 0.25) * 1000.0
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["inl_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["latency_max_ps"] == pytest.approx(max(data), abs=0.5)


@pytest.mark.parametrize("order", ["early first", "early last"])
def test_latency_and_launch_range(tmp_path, order):
    print(f"launch delay that differs by cycle, {order}, so the latency differs by code")
    early = (lambda k: 1 <= k <= 3) if order == "early first" else (lambda k: 28 <= k <= 30)
    table = np.array([650.0 + c * STEP for c in range(32)])
    # bus 2500 or 2800 ps after a data clock rise, and each code at the sixth rise after it
    data, edge = inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
                           latency=2.6, launch=lambda k: 1800.0 if early(k) else 2100.0)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["bus_delay_min_ps"] == pytest.approx(1800.0, abs=1.0)
    assert figures["bus_delay_max_ps"] == pytest.approx(2100.0, abs=1.0)
    assert figures["bus_rise_margin_ps"] == pytest.approx(1800.0, abs=1.0)
    assert len(data) == len(edge) == 32
    assert max(data) - min(data) > 250.0
    for prefix, latencies in (("", data), ("edge_", edge)):
        assert figures[f"{prefix}latency_min_ps"] == pytest.approx(min(latencies), abs=0.5)
        assert figures[f"{prefix}latency_max_ps"] == pytest.approx(max(latencies), abs=0.5)
    assert figures["inl_ps"] == pytest.approx(0.0, abs=0.3)


def test_code_later_than_latency_fails(tmp_path):
    print("codes that reach the clock after the longest latency must fail")
    _, _, latency_max = walk_plan()
    table = np.array([650.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              latency=lambda c: latency_max + 0.2 if c == 17 else 2.6)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code != 0
    assert "code 17 reached the clock" in error
    assert "inl_ps" not in figures


@pytest.mark.parametrize("fault, message", [
    ("skip", "code 11 in the clk250 cycle"),
    ("hold", "held code 9 for 2 clk250 cycles"),
    ("near", "from the clk250 rise"),
    ("short", "changes before the run ended"),
    ("wrong start", "at the reset's release"),
    ("glitch", "moved twice"),
    ("mid level", "V at"),
])
def test_bad_bus_fails(tmp_path, fault, message):
    print(f"walk bus fault: {fault}")
    codes, _, _ = walk_plan()
    table = np.array([650.0 + c * STEP for c in range(32)])
    shown, launch, extra = None, 2000.0, None
    if fault == "skip":
        shown = [11 if c == 10 else c for c in codes]
    elif fault == "hold":
        at = codes.index(10)
        shown = codes[:at] + [9] + codes[at:-1]
    elif fault == "near":
        launch = lambda k: 3700.0 if k == 12 else 2000.0
    elif fault == "short":
        shown = codes[:-3] + [codes[-4]] * 3
    elif fault == "wrong start":
        shown = [3] + codes[1:]
    elif fault in ("glitch", "mid level"):
        # around the clk250 rise after 80 ns
        def extra(grid, columns, rises, changes):
            rise = min(r for r in rises if r > 80000.0)
            wave = columns["v(g2)"].copy()
            if fault == "glitch":
                window = (grid > rise + 1600.0) & (grid < rise + 1800.0)
                wave[window] = VDD - wave[window]
            else:
                # just off the level, so the line crosses it nowhere
                window = (grid > rise - 200.0) & (grid < rise + 200.0)
                wave[window] = np.where(wave[window] > 0.6, 0.65, 0.55)
            return {"v(g2)": wave}
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              shown=shown, launch=launch, pin_extra=extra)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code != 0
    assert message in error
    assert "inl_ps" not in figures and "duty_ckd_pct" not in figures


def test_code_missing_at_the_clock_fails(tmp_path):
    print("the clocks never show code 12, as if the retime took a bus change late")
    table = np.array([650.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0,
              latency=lambda c: 6.5 if c == 12 else 2.6)
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code != 0
    assert "the selects show code 13, expected 11 or 12" in error


@pytest.mark.parametrize("missing", ["v(ck)", "v(cke)", "v(ckb)", "v(ckeb)", "v(xedge.xd.trim)",
                                     "v(clk250)", "v(rst_n)", "v(m1)"])
def test_missing_column_fails(tmp_path, missing):
    print(f"waveform without the {missing} column")
    inl_table(tmp_path / "walk.dat", lambda c: 650.0 + c * STEP, lambda c: 900.0 + c * STEP)
    lines = (tmp_path / "walk.dat").read_text().splitlines()
    names = lines[0].split()
    index = names.index(missing)
    kept = [" ".join(f for j, f in enumerate(line.split()) if j != index) for line in lines]
    (tmp_path / "walk.dat").write_text("\n".join(kept) + "\n")
    code, figures, error = run("table", tmp_path / "walk.dat")
    assert code != 0
    assert "inl_ps" not in figures
    assert "half_phase_ckd_ps" not in figures and "half_phase_cke_ps" not in figures


def test_garbled_input_fails(tmp_path):
    print("truncated row, bad number, empty file and missing file")
    inl_table(tmp_path / "walk.dat", lambda c: 650.0 + c * STEP, lambda c: 900.0 + c * STEP)
    text = (tmp_path / "walk.dat").read_text().splitlines()
    short = list(text)
    short[100] = " ".join(short[100].split()[:5])
    (tmp_path / "bad.dat").write_text("\n".join(short) + "\n")
    assert run("inl", tmp_path / "bad.dat")[0] != 0
    garbled = list(text)
    fields = garbled[200].split()
    fields[3] = "1.2x"
    garbled[200] = " ".join(fields)
    (tmp_path / "garbled.dat").write_text("\n".join(garbled) + "\n")
    assert run("inl", tmp_path / "garbled.dat")[0] != 0
    (tmp_path / "empty.dat").write_text("")
    assert run("inl", tmp_path / "empty.dat")[0] != 0
    assert run("shift", tmp_path / "none.dat")[0] != 0


@pytest.mark.parametrize("instance", ["xdut", "xedge"])
def test_select_not_one_hot_fails(tmp_path, instance):
    print(f"two select lines of {instance} high at a clock edge")
    inl_table(tmp_path / "walk.dat", lambda c: 650.0 + c * STEP, lambda c: 900.0 + c * STEP,
              corrupt=(instance, 7))
    code, figures, error = run("inl", tmp_path / "walk.dat")
    assert code != 0
    assert "one-hot" in error


def test_walk_schedule():
    print("walk codes: code 0, then every code once up to code 0 again, within the run")
    codes, stop, latency_max = walk_plan()
    assert codes == [0] + list(range(1, 32)) + [0]
    # reset, up to 4 ns to the first step, 31 steps of 4 ns, the last latency and four edges
    assert 30.0 + 4.0 + 31 * 4.0 + latency_max + 4.0 < stop < 178.0


def run_generator(tmp_path, release):
    """Simulate the walk generator alone on an ideal clk250 of 4 ns, and return the times and
    codes of its state after each change, and whether any bit was between the rails."""
    deck = tmp_path / "generator.sp"
    bits = " ".join(f"v(walk_{pin})" for pin in PINS)
    tcl(f"""set f [open {{{deck}}} w]
puts $f "* walk generator"
puts $f "Vclk clk250 0 pulse(0 1.2 1.3n 50p 50p 1.95n 4n)"
puts $f "Vrst rst_n 0 pwl(0 0 {release}n 0 {release + 0.05}n 1.2)"
puts -nonewline $f [walk_generator clk250 rst_n]
puts $f ".tran 10p 172n uic"
puts $f ".control\nrun\nset wr_vecnames\nset wr_singlescale\nwrdata generator.dat {bits}\n.endc\n.end"
close $f""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "generator.dat", skiprows=1)
    table = {tuple(bus_bits(c)): c for c in range(32)}
    times, levels = data[:, 0] * 1e9, data[:, 1:]
    changes, previous = [], None
    for t, row in zip(times, levels):
        code = table.get(tuple(int(v > 0.6) for v in row))
        if code != previous:
            changes.append((t, code))
            previous = code
    settled = times > 1.0
    mid = np.any((levels[settled] > 0.1) & (levels[settled] < 1.1), axis=1)
    # a bit is between the rails only inside a transition of about 100 ps
    return changes, float(np.sum(np.diff(times[settled])[mid[:-1]]))


@pytest.mark.parametrize("release", [30.05, 32.2])
def test_walk_generator(tmp_path, release):
    print(f"walk generator with the reset released at {release} ns, clk250 high then low")
    changes, between = run_generator(tmp_path, release)
    codes, _, _ = walk_plan()
    walk = [c for t, c in changes if t > release]
    # code 0 from the supply ramp to the release
    assert [c for t, c in changes if t <= release][-1] == 0
    assert max(t for t, c in changes if t <= release) < 1.0
    assert walk == codes[1:]
    # every step 50 to 100 ps after a clk250 fall, the first one after the release
    falls = [3.3 + 4.0 * k for k in range(45)]
    steps = [t for t, c in changes if t > release]
    assert all(any(0.0 < t - f < 0.1 for f in falls) for t in steps)
    assert steps[0] - release < 4.1
    assert np.allclose(np.diff(steps), 4.0, atol=0.01)
    assert between < 33 * 0.15


def bench_shift_codes():
    """Code of each clk250 cycle of the shift walk, from the bench script itself."""
    script = f"set argv0 none; source {{{SCRIPT}}}; puts [shift_codes]"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [int(x) for x in result.stdout.split()]


# ck cycles before the first clk250 rise after reset
LEAD = 5


def shift_table(path, high=500.0, ckb_high=None, sel_move=None, launched=None, cold=0.0, edge_late=None):
    """Shift walk with clk250 on every fourth ck rise, the bench flops' inputs halfway through
    each clk250 cycle, the pins 600 ps after each rise and the selects three ck cycles later.
    launched replaces the schedule that the pins show. CKE and CKEB follow CKD and CKDB by
    250 ps, and edge_late moves both edges of one cycle of either, {(clock, cycle): ps}."""
    schedule = bench_shift_codes()
    shown = launched or schedule
    cycles = LEAD + 4 * len(schedule) + 8
    codes = [shown[min(max((i - LEAD - 3) // 4, 0), len(shown) - 1)] for i in range(cycles)]
    reset = bus_bits(0)
    late = edge_late or {}

    def launch(grid, ck_rise, walk):
        highs = [high(i) if callable(high) else high for i in range(len(ck_rise))]
        cke_rise = [r + 250.0 + late.get(("cke", i), 0.0) for i, r in enumerate(ck_rise)]
        cke_fall = [r + h for r, h in zip(cke_rise, highs)]
        ckeb_rise = [r + 250.0 + h + 3.0 + late.get(("ckeb", i), 0.0)
                     for i, (r, h) in enumerate(zip(ck_rise, highs))]
        ckeb_fall = [r + 1000.0 - h for r, h in zip(ckeb_rise, highs)]
        rises = [ck_rise[LEAD + 4 * k] + 150.0 for k in range((cycles - LEAD) // 4)]
        columns = {
            "v(cke)": square(grid, cke_rise, cke_fall),
            "v(ckeb)": square(grid, ckeb_rise, ckeb_fall),
            "v(clk250)": square(grid, rises, [r + 2000.0 for r in rises]),
            "v(rst_n)": steps(grid, [(rises[0] - 1500.0, 1)], 0),
        }
        for line in range(8):
            d = [(rises[k] + 2000.0, bus_bits(schedule[k + 1])[line] ^ reset[line])
                 for k in range(len(schedule) - 1)]
            columns[f"v(launch_d{line})"] = steps(grid, d, 0)
            pins = [(rises[k] + 600.0, bus_bits(shown[k])[line]) for k in range(1, len(shown))]
            columns[f"v({['g0', 'g1', 'g2', 'g3', 'm0', 'm1', 'm2', 'm3'][line]})"] = steps(grid, pins, reset[line])
        # Supply ramp: no select line is high until cold ps
        for k in range(16):
            columns[f"v(xdut.sel{k})"] = np.where(grid < cold, 0.0, walk[f"v(xdut.sel{k})"])
        return columns

    walk_table(path, codes, lambda c: 650.0 + c * STEP, high=high, ckb_high=ckb_high,
               sel_move=sel_move, with_clocks=True, extra=launch, grid_step=10.0)


@pytest.mark.parametrize("narrow_on", ["ck", "ckb"])
def test_shift_known_answer(tmp_path, narrow_on):
    print(f"shift walk at one code per clk250 cycle with a narrow pulse on {narrow_on}")
    narrow = LEAD + 40

    def high(i):
        return 430.0 if narrow_on == "ck" and i == narrow else 500.0

    def ckb_high(i):
        return 410.0 if narrow_on == "ckb" and i == narrow else 1000.0 - high(i)

    def sel_move(i):
        return {LEAD + 30: 610.0, LEAD + 150: 905.0}.get(i, 700.0)

    shift_table(tmp_path / "walk.dat", high=high, ckb_high=ckb_high, sel_move=sel_move)
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["period_max_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    assert figures["period_min_ps"] == pytest.approx(1000.0 - STEP, abs=0.3)
    assert figures["pulse_min_ps"] == pytest.approx(430.0 if narrow_on == "ck" else 410.0, abs=0.5)
    assert figures["sel_move_min_ps"] == pytest.approx(610.0, abs=0.5)
    assert figures["sel_move_max_ps"] == pytest.approx(905.0, abs=0.5)
    assert figures["mux_move_min_ps"] >= 620.0
    assert figures["codes_seen"] == 32
    assert figures["code_jump_max"] == 1
    assert figures["launch_steps"] == len(bench_shift_codes()) - 3
    # a forced DN cycle is one step short, so its next rise comes that much closer
    assert figures["launch_d_margin_ps"] == pytest.approx(2000.0 - STEP, abs=1.0)
    assert figures["launch_delay_min_ps"] == pytest.approx(600.0, abs=1.0)


def test_shift_every_output_known_answer(tmp_path):
    print("CKE and CKEB 250 ps after CKD and CKDB, every output stepping with the code")
    shift_table(tmp_path / "walk.dat")
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    for output in ("ckd", "ckdb", "cke", "ckeb"):
        assert figures[f"period_max_{output}_ps"] == pytest.approx(1000.0 + STEP, abs=0.3), output
        assert figures[f"period_min_{output}_ps"] == pytest.approx(1000.0 - STEP, abs=0.3), output
        assert figures[f"pulse_min_{output}_ps"] == pytest.approx(500.0 - STEP, abs=0.3), output
    assert figures["period_max_all_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    assert figures["period_min_all_ps"] == pytest.approx(1000.0 - STEP, abs=0.3)
    assert figures["pulse_min_all_ps"] == pytest.approx(500.0 - STEP, abs=0.3)


def test_shift_complement_follows_the_fall(tmp_path):
    print("a CKD high of 430 ps in a held code moves the rises of CKDB and CKEB, not of CKD")
    cycle = LEAD + 3 + 4 * bench_shift_codes().index(4) + 1
    shift_table(tmp_path / "walk.dat", high=lambda i: 430.0 if i == cycle else 500.0)
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["period_max_ckd_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    for output in ("ckdb", "ckeb"):
        assert figures[f"period_max_{output}_ps"] == pytest.approx(1070.0, abs=0.3), output
        assert figures[f"period_min_{output}_ps"] == pytest.approx(930.0, abs=0.3), output
    assert figures["period_max_all_ps"] == pytest.approx(1070.0, abs=0.3)
    assert figures["period_max_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    assert figures["pulse_min_cke_ps"] == pytest.approx(430.0, abs=0.5)


@pytest.mark.parametrize("worse", ["cke", "ckeb"])
def test_shift_worst_output_in_both_orders(tmp_path, worse):
    print(f"one cycle of CKE and of CKEB late, {worse} by more, in a held code")
    other = "ckeb" if worse == "cke" else "cke"
    # The second cycle of the first code 4, whose periods either side are 1000 ps
    cycle = LEAD + 3 + 4 * bench_shift_codes().index(4) + 1
    shift_table(tmp_path / "walk.dat", edge_late={(worse, cycle): 40.0, (other, cycle): 20.0})
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures[f"period_max_{worse}_ps"] == pytest.approx(1040.0, abs=0.3)
    assert figures[f"period_max_{other}_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    assert figures[f"period_min_{worse}_ps"] == pytest.approx(960.0, abs=0.3)
    assert figures["period_max_all_ps"] == pytest.approx(1040.0, abs=0.3)
    assert figures["period_min_all_ps"] == pytest.approx(960.0, abs=0.3)
    # the locked rows' figures stay on CKD
    assert figures["period_max_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    assert figures["period_min_ps"] == pytest.approx(1000.0 - STEP, abs=0.3)


@pytest.mark.parametrize("missing", ["v(cke)", "v(ckeb)", "v(ckb)"])
def test_shift_missing_output_fails(tmp_path, missing):
    print(f"shift waveform without the {missing} column")
    shift_table(tmp_path / "walk.dat")
    lines = (tmp_path / "walk.dat").read_text().splitlines()
    index = lines[0].split().index(missing)
    kept = [" ".join(f for j, f in enumerate(line.split()) if j != index) for line in lines]
    (tmp_path / "walk.dat").write_text("\n".join(kept) + "\n")
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code != 0
    assert "period_max_all_ps" not in figures and "period_max_ps" not in figures


def test_shift_ignores_selects_before_the_reset_acts(tmp_path):
    print("no select line high for the first 3 ns, as while the supply ramps")
    shift_table(tmp_path / "walk.dat", cold=3000.0)
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["period_max_ps"] == pytest.approx(1000.0 + STEP, abs=0.3)
    assert figures["codes_seen"] == 32


def test_shift_bus_that_skips_a_code_fails(tmp_path):
    print("launched bus that jumps from code 9 to 11 on the way up")
    schedule = bench_shift_codes()
    at = schedule.index(10)
    shown = schedule[:at] + [11] + schedule[at + 1:]
    shift_table(tmp_path / "walk.dat", launched=shown)
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code != 0
    assert "took 2 codes" in error
    assert "period_max_ps" not in figures


def test_late_move_is_timed_from_the_next_rise(tmp_path):
    print("select line moving 1010 ps after its clock, just after the clock rose again")
    shift_table(tmp_path / "walk.dat", sel_move=lambda i: 1010.0 if i == LEAD + 10 else 700.0)
    code, figures, error = run("shift", tmp_path / "walk.dat")
    assert code == 0, error
    assert figures["sel_move_min_ps"] == pytest.approx(10.0, abs=0.5)
    assert figures["sel_move_max_ps"] == pytest.approx(700.0, abs=0.5)


def test_shift_schedule_steps_once_per_cycle():
    print("shift schedule: eight window moves up, eight down, eight dither pairs over a boundary")
    codes = bench_shift_codes()
    moves = [((b - a + 16) % 32) - 16 for a, b in zip(codes, codes[1:])]
    assert set(moves) <= {-1, 0, 1}
    assert codes[0] == 0
    windows = [c // 4 for c in codes]
    up = [w for a, b, w in zip(codes, codes[1:], windows[1:]) if (b - a) % 32 == 1 and b % 4 == 0]
    down = [w for a, b, w in zip(codes, codes[1:], windows[1:]) if (a - b) % 32 == 1 and a % 4 == 0]
    assert sorted(set(up)) == list(range(8))
    assert sorted(set(down)) == list(range(8))
    # Dither: alternating steps across one boundary, at least eight pairs
    crossings = [(a, b) for a, b in zip(codes, codes[1:]) if {a, b} == {3, 4}]
    assert len(crossings) >= 16
    # The walk ends on a held code, so the last step's edges are measured
    assert codes[-1] == codes[-2]


def test_repeated_time_point_is_measured(tmp_path):
    print("a time point that ngspice repeats at a breakpoint changes no figure")
    table = np.array([700.0 + c * STEP for c in range(32)])
    inl_table(tmp_path / "walk.dat", lambda c: table[c], lambda c: table[c] + 250.0)
    plain = run("inl", tmp_path / "walk.dat")
    lines = (tmp_path / "walk.dat").read_text().splitlines()
    lines.insert(len(lines) - 5, lines[-6])
    (tmp_path / "repeated.dat").write_text("\n".join(lines) + "\n")
    repeated = run("inl", tmp_path / "repeated.dat")
    assert plain[0] == 0 and repeated[0] == 0, plain[2] + repeated[2]
    for name in ("inl_ps", "duty_ckd_pct", "half_phase_ckd_ps", "dcc_d_trim_v"):
        assert repeated[1][name] == pytest.approx(plain[1][name], abs=1e-3)


RUSAGE = """Total iterations = 812345
Transient iterations = 812001
Circuit Equations = 5123
Transient timepoints = 91234
Accepted timepoints = 91234
Rejected timepoints = 1502
Total analysis time (seconds) = 301.5
Transient analysis time = 298.75
Transient load time = 250.1
Transient iterations for the last time point = 3
"""


def run_cost(tmp_path, text):
    log = tmp_path / "walk.log"
    log.write_text(text)
    script = (f"set argv0 none; source {{{SCRIPT}}}\n"
              f"if {{[catch {{puts [run_cost [read [open {{{log}}}]]]}} message]}} {{ puts stderr $message; exit 1 }}")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    fields = result.stdout.split()
    return result.returncode, dict(zip(fields[::2], fields[1::2])), result.stderr


def test_run_cost_known_answer(tmp_path):
    print("CPU seconds, accepted and rejected time points and Newton iterations from rusage all")
    code, cost, error = run_cost(tmp_path, "Circuit: * walk\n" + RUSAGE + "Note: done\n")
    assert code == 0, error
    assert float(cost["walk_cpu_s"]) == 298.75
    assert int(cost["walk_time_points"]) == 91234
    assert int(cost["walk_rejected_points"]) == 1502
    assert int(cost["walk_newton_iterations"]) == 812001


@pytest.mark.parametrize("damage", ["missing", "garbled", "repeated", "zero"])
def test_run_cost_bad_log_fails(tmp_path, damage):
    print(f"rusage output with its accepted time points {damage}")
    line = "Accepted timepoints = 91234\n"
    text = {"missing": RUSAGE.replace(line, ""),
            "garbled": RUSAGE.replace(line, "Accepted timepoints = 9l234\n"),
            "repeated": RUSAGE + line,
            "zero": RUSAGE.replace(line, "Accepted timepoints = 0\n")}[damage]
    code, cost, error = run_cost(tmp_path, text)
    assert code != 0
    assert "walk_time_points" not in cost
    assert "Accepted timepoints" in error
