"""Lane measurement tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import lane_measure  # noqa: E402
from lane_measure import MeasureError  # noqa: E402
from prbs import prbs7  # noqa: E402

VDD = 1.2
T0 = 1e-9
UI = 500e-12
PIPELINE = 6.5e-9
SLICER_DELAY = 4.321e-9
AMPLITUDE = 0.15
JITTER = 100e-12
RAMP = 60e-12
START = 60e-9
STOP = 250e-9
RUN_END = 290e-9
SENT_BITS = 600
CPU_SECONDS = 1316.0
RUSAGE_LOG = """No. of Data Rows : 15918
Total analysis time (seconds) = 1320.5
Transient iterations = 61234
Transient timepoints = 15918
Transient analysis time = 1316
Transient load time = 1150.2
"""


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt=" %.12e")


def slicer_wave(sent, delay=SLICER_DELAY, amplitude=AMPLITUDE, jitter=JITTER, ramp=RAMP):
    # Alternate early and late crossings separately for each direction
    levels = np.where(np.asarray(sent) == 1, amplitude, -amplitude)
    times, values = [0.0], [levels[0]]
    count = {1: 0, -1: 0}
    for index in range(1, len(sent)):
        if sent[index] == sent[index - 1]:
            continue
        direction = 1 if sent[index] == 1 else -1
        shift = jitter if count[direction] % 2 == 0 else -jitter
        count[direction] += 1
        crossing = T0 + delay + index * UI + shift
        times += [crossing - ramp / 2, crossing + ramp / 2]
        values += [levels[index - 1], levels[index]]
    times.append(T0 + delay + (len(sent) + 2) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def boundary_samples(sent, seed=7):
    # Equal neighbours give their value, a transition gives a random one
    sent = np.asarray(sent)
    random_bits = np.random.default_rng(seed).integers(0, 2, sent.size)
    samples = sent.copy()
    samples[1:] = np.where(sent[1:] == sent[:-1], sent[1:], random_bits[1:])
    return samples


def word_levels(sent, base, count, late_eon=False):
    # Build den, don, een and eon words from the sent bits
    sent = np.asarray(sent)
    boundaries = boundary_samples(sent)
    levels = np.zeros((count, 16), dtype=np.int8)
    for word in range(count):
        first = base + 8 * word
        levels[word, 0:4] = sent[first:first + 8:2]
        levels[word, 4:8] = sent[first + 1:first + 8:2]
        levels[word, 8:12] = boundaries[first + 1:first + 8:2]
        eon_start = first + 1 if late_eon else first
        levels[word, 12:16] = boundaries[eon_start:eon_start + 8:2]
    edges = T0 + (base + 8 * (np.arange(count) + 1)) * UI + PIPELINE
    return edges, levels


def expected_edge_checked(sent, base, count):
    sent = np.asarray(sent)
    indices = np.arange(base, base + 8 * count)
    equal = sent[indices] == sent[indices - 1]
    return int(np.count_nonzero(equal[1:]))


def digital_wave(sent, words, step=25e-12):
    # Run clk250 with rising edges at the captures, words change on falling edges
    time = np.arange(0.0, RUN_END + step / 2, step)
    edges, levels = word_levels(sent, 0, words)
    clock_times, clock_values = [0.0], [0.0]
    for edge in edges:
        clock_times += [edge - 20e-12, edge + 20e-12, edge + 1.98e-9, edge + 2.02e-9]
        clock_values += [0.0, VDD, VDD, 0.0]
    clock = np.interp(time, clock_times, clock_values)
    word = np.clip(np.floor((time - (edges[0] - 2e-9)) / 4e-9).astype(int), 0, words - 1)
    outputs = [levels[word, column] * VDD for column in range(16)]
    return time, [clock] + outputs


def supply_wave():
    time = np.concatenate([np.linspace(0, 50e-9, 11), np.linspace(50.5e-9, RUN_END, 50)])
    settling = time < 50.2e-9
    first = np.where(settling, -50e-3, -3e-3)
    second = np.where(settling, 0.0, -1.5e-3)
    third = np.where(settling, 0.0, -0.5e-3)
    return time, first, second, third


def lane_files(folder):
    sent = prbs7(SENT_BITS)
    paths = {name: folder / f"{name}.txt" for name in ("slicer", "digital", "supply", "sent", "log")}
    write_wrdata(paths["slicer"], *slicer_wave(sent))
    time, vectors = digital_wave(sent, 70)
    write_wrdata(paths["digital"], time, *vectors)
    write_wrdata(paths["supply"], *supply_wave())
    paths["sent"].write_text("".join(f"{bit}\n" for bit in sent))
    paths["log"].write_text(RUSAGE_LOG)
    return paths


def arguments(paths):
    return ["--slicer", str(paths["slicer"]), "--digital", str(paths["digital"]),
            "--supply", str(paths["supply"]), "--sent", str(paths["sent"]), "--log", str(paths["log"]),
            "--vdd", str(VDD), "--t0", str(T0), "--ui", str(UI),
            "--start", str(START), "--stop", str(STOP)]


def figures_from(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return figures


@pytest.fixture(scope="module")
def lane_case(tmp_path_factory):
    return lane_files(tmp_path_factory.mktemp("lane"))


def corrupted(lane_case, tmp_path, name, edit):
    paths = {key: tmp_path / path.name for key, path in lane_case.items()}
    for key, path in lane_case.items():
        shutil.copy(path, paths[key])
    lines = paths[name].read_text().splitlines(keepends=True)
    paths[name].write_text("".join(edit(lines)))
    return paths


def run_failing(paths, capsys):
    assert lane_measure.main(arguments(paths)) == 1
    return capsys.readouterr().err


# Whole run

def test_lane_figures(lane_case, capsys):
    print("measuring a synthetic lane run")
    assert lane_measure.main(arguments(lane_case)) == 0
    figures = figures_from(capsys.readouterr().out)
    assert figures["latency_bits"] == 104
    assert figures["bits_compared"] == 47 * 8
    assert figures["bit_errors"] == 0
    assert figures["first_error_bit"] == -1
    sent = prbs7(SENT_BITS)
    assert figures["edge_checked"] == expected_edge_checked(sent, 104, 47)
    assert figures["edge_order_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(300, rel=0.02)
    assert figures["eye_width_ui"] == pytest.approx(0.6, abs=0.01)
    assert figures["eye_phase_ps"] == pytest.approx(250, abs=8)
    assert figures["eye_delay_ps"] == pytest.approx(4321, abs=8)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(3.0, rel=1e-6)
    assert figures["energy_front_end_pj_per_bit"] == pytest.approx(1.8, rel=1e-6)
    assert figures["energy_clock_pj_per_bit"] == pytest.approx(0.9, rel=1e-6)
    assert figures["energy_sampler_pj_per_bit"] == pytest.approx(0.3, rel=1e-6)
    assert figures["lane_cpu_s"] == pytest.approx(CPU_SECONDS, rel=1e-9)
    assert figures["lane_cpu_s_per_bit"] == pytest.approx(CPU_SECONDS / (47 * 8), rel=1e-9)


def test_command_line(lane_case):
    print("running lane_measure.py as a command")
    result = subprocess.run([sys.executable, str(SCRIPTS / "lane_measure.py")]
                            + arguments(lane_case), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures_from(result.stdout)["bit_errors"] == 0

    missing = dict(lane_case, slicer=lane_case["slicer"].with_name("absent.txt"))
    result = subprocess.run([sys.executable, str(SCRIPTS / "lane_measure.py")]
                            + arguments(missing), capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.txt: no such file" in result.stderr
    assert " = " not in result.stdout


# Bit compare

def test_clean_stream():
    sent = np.array(prbs7(400), dtype=np.int8)
    edges, levels = word_levels(sent, 37, 30)
    figures = lane_measure.compare_bits(edges, levels, sent, T0, UI, 40e-9)
    assert figures == {"bits_compared": 240, "bit_errors": 0, "latency_bits": 37,
                       "first_error_bit": -1}


@pytest.mark.parametrize("word, column", [(20, 5), (3, 2)])
def test_one_flipped_bit(word, column):
    sent = np.array(prbs7(400), dtype=np.int8)
    edges, levels = word_levels(sent, 37, 30)
    levels[word, column] ^= 1
    figures = lane_measure.compare_bits(edges, levels, sent, T0, UI, 40e-9)
    position = 2 * column + 1 - 8 if column >= 4 else 2 * column
    assert figures["bit_errors"] == 1
    assert figures["latency_bits"] == 37
    assert figures["first_error_bit"] == 37 + 8 * word + position


def test_latency_found_with_errors_in_one_path():
    print("every odd bit 2 flipped in the first 12 words, as a failing odd slicer path would")
    sent = np.array(prbs7(400), dtype=np.int8)
    edges, levels = word_levels(sent, 37, 30)
    levels[:12, 6] ^= 1
    figures = lane_measure.compare_bits(edges, levels, sent, T0, UI, 40e-9)
    assert figures["latency_bits"] == 37
    assert figures["bit_errors"] == 12
    assert figures["first_error_bit"] == 37 + 5

    print("17 errors in the 16 searched words are too many")
    levels[12:16, 6] ^= 1
    levels[0, 7] ^= 1
    with pytest.raises(MeasureError, match="latency not found"):
        lane_measure.compare_bits(edges, levels, sent, T0, UI, 40e-9)


def test_swapped_data_fails():
    sent = np.array(prbs7(400), dtype=np.int8)
    edges, levels = word_levels(sent, 37, 30)
    swapped = levels.copy()
    swapped[:, 0:4], swapped[:, 4:8] = levels[:, 4:8], levels[:, 0:4]
    with pytest.raises(MeasureError, match="latency not found"):
        lane_measure.compare_bits(edges, swapped, sent, T0, UI, 40e-9)

    late = levels.copy()
    late[16:, 0:4], late[16:, 4:8] = levels[16:, 4:8], levels[16:, 0:4]
    unequal = np.count_nonzero(levels[16:, 0:4] != levels[16:, 4:8])
    figures = lane_measure.compare_bits(edges, late, sent, T0, UI, 40e-9)
    assert figures["bit_errors"] == 2 * unequal > 0


def test_latency_ambiguity_and_causality():
    # Repeat the pattern every 127 bits so that two offsets match
    sent = np.array(prbs7(700), dtype=np.int8)
    edges, levels = word_levels(sent, 200, 20)
    figures = lane_measure.compare_bits(edges, levels, sent, T0, UI, 40e-9)
    assert figures["latency_bits"] == 200
    with pytest.raises(MeasureError, match="not unique"):
        lane_measure.compare_bits(edges, levels, sent, T0, UI, 80e-9)

    # Reject a capture earlier than the word it holds
    with pytest.raises(MeasureError, match="latency not found"):
        lane_measure.compare_bits(edges - 6.6e-9, levels, sent, T0, UI, 40e-9)


def test_short_window_fails():
    sent = np.array(prbs7(400), dtype=np.int8)
    edges, levels = word_levels(sent, 37, 15)
    with pytest.raises(MeasureError, match="16 are needed"):
        lane_measure.compare_bits(edges, levels, sent, T0, UI, 40e-9)


def test_best_offset_in_both_orders():
    candidates = np.array([5, 9, 14])
    assert lane_measure.pick_unique_best(candidates, np.array([1, 2, 4]), 2) == 5
    assert lane_measure.pick_unique_best(candidates, np.array([4, 2, 1]), 2) == 14
    assert lane_measure.pick_unique_best(candidates, np.array([3, 0, 1]), 2) == 9
    with pytest.raises(MeasureError, match="not unique"):
        lane_measure.pick_unique_best(candidates, np.array([1, 3, 1]), 2)
    with pytest.raises(MeasureError, match="latency not found"):
        lane_measure.pick_unique_best(candidates, np.array([3, 5, 4]), 2)


# Edge order

def test_edge_order():
    sent = np.array(prbs7(400), dtype=np.int8)
    _, levels = word_levels(sent, 37, 30)
    figures = lane_measure.check_edge_order(levels)
    assert figures["edge_checked"] == expected_edge_checked(sent, 37, 30)
    assert figures["edge_order_errors"] == 0

    _, late = word_levels(sent, 37, 30, late_eon=True)
    assert lane_measure.check_edge_order(late)["edge_order_errors"] > 5

    swapped = levels.copy()
    swapped[:, 8:12], swapped[:, 12:16] = levels[:, 12:16], levels[:, 8:12]
    assert lane_measure.check_edge_order(swapped)["edge_order_errors"] > 5


# Eye

def eye_of(sent, time, slicer, max_delay=20e-9):
    return lane_measure.measure_eye(time, slicer, np.array(sent, dtype=np.int8), T0, UI,
                                    START, STOP, max_delay)


@pytest.mark.parametrize("jitter, width", [(100e-12, 0.6), (50e-12, 0.8)])
def test_eye_height_and_width(jitter, width):
    sent = prbs7(SENT_BITS)
    figures = eye_of(sent, *slicer_wave(sent, jitter=jitter))
    print(f"eye with {jitter * 1e12:.0f} ps crossings: {figures}")
    assert figures["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=0.02)
    assert figures["eye_width_ui"] == pytest.approx(width, abs=0.01)
    assert figures["eye_phase_ps"] == pytest.approx(250, abs=8)
    assert figures["eye_delay_ps"] == pytest.approx(SLICER_DELAY * 1e12, abs=8)


def test_eye_scales_with_amplitude_and_delay():
    sent = prbs7(SENT_BITS)
    figures = eye_of(sent, *slicer_wave(sent, delay=2.1e-9, amplitude=0.04))
    assert figures["eye_height_mv"] == pytest.approx(80, rel=0.02)
    assert figures["eye_delay_ps"] == pytest.approx(2100, abs=8)


def test_eye_inverted_polarity_is_closed():
    sent = prbs7(SENT_BITS)
    time, slicer = slicer_wave(sent)
    figures = eye_of(sent, time, -slicer)
    assert figures["eye_height_mv"] < 0
    assert figures["eye_width_ui"] == 0


def test_eye_never_crossing_fails():
    sent = prbs7(SENT_BITS)
    time = np.array([0.0, RUN_END])
    with pytest.raises(MeasureError, match="does not cross zero"):
        eye_of(sent, time, np.array([0.1, 0.1]))


def test_widest_run_in_both_orders():
    heights = np.array([-1, 2, 2, 2, -1, 3, 3, -1, -1, -1], dtype=float)
    assert lane_measure.widest_open_run(heights) == (1, 3)
    assert lane_measure.widest_open_run(heights[::-1]) == (6, 3)
    wrapped = np.array([2, 2, -1, 1, -1, -1, 2, 2], dtype=float)
    assert lane_measure.widest_open_run(wrapped) == (6, 4)
    assert lane_measure.widest_open_run(-np.ones(8)) == (None, 0)
    assert lane_measure.widest_open_run(np.ones(8)) == (0, 8)


def test_eye_edges_are_interpolated():
    # Open from 3.0 to 6.0 bins of 8, then rolled to wrap around
    heights = np.array([-1, -1, -0.5, 0.5, 1, 0.5, -0.5, -1])
    figures = lane_measure.eye_figures(heights, 800e-12)
    assert figures["eye_width_ui"] == pytest.approx(3 / 8)
    assert figures["eye_phase_s"] == pytest.approx(450e-12)
    figures = lane_measure.eye_figures(np.roll(heights, 4), 800e-12)
    assert figures["eye_width_ui"] == pytest.approx(3 / 8)
    assert figures["eye_phase_s"] == pytest.approx(50e-12)


# Energy

def test_energy_of_constant_current():
    time = np.linspace(0, 100e-9, 11)
    currents = np.column_stack([np.full(11, -4e-3), np.full(11, -1e-3)])
    figures = lane_measure.measure_energy(time, currents, 1.2, UI, 10e-9, 90e-9)
    assert figures["power_mw"] == pytest.approx(6.0)
    assert figures["energy_pj_per_bit"] == pytest.approx(3.0)


def test_energy_weights_time():
    # Crowd the samples into the high-current half of the window
    time = np.concatenate([np.linspace(0, 50e-9, 1001), [50.001e-9, 100e-9]])
    current = np.where(time <= 50e-9, -10e-3, -2e-3)
    figures = lane_measure.measure_energy(time, current[:, None], 1.2, UI, 0, 100e-9)
    assert figures["power_mw"] == pytest.approx(7.2, rel=1e-3)


def test_energy_split_by_supply():
    time = np.linspace(0, 100e-9, 11)
    currents = np.column_stack([np.full(11, -4e-3), np.full(11, -1e-3), np.full(11, -0.5e-3)])
    names = ("front_end", "clock", "sampler")
    figures = lane_measure.measure_energy(time, currents, 1.2, UI, 10e-9, 90e-9, names)
    assert figures["energy_front_end_pj_per_bit"] == pytest.approx(2.4)
    assert figures["energy_clock_pj_per_bit"] == pytest.approx(0.6)
    assert figures["energy_sampler_pj_per_bit"] == pytest.approx(0.3)
    assert figures["energy_pj_per_bit"] == pytest.approx(3.3)

    # Swapped columns swap the parts
    swapped = lane_measure.measure_energy(time, currents[:, ::-1], 1.2, UI, 10e-9, 90e-9, names)
    assert swapped["energy_front_end_pj_per_bit"] == pytest.approx(0.3)
    assert swapped["energy_sampler_pj_per_bit"] == pytest.approx(2.4)


def test_energy_split_needs_every_supply():
    time = np.linspace(0, 100e-9, 11)
    currents = np.column_stack([np.full(11, -4e-3), np.full(11, -1e-3)])
    with pytest.raises(MeasureError, match="2 supply currents for 3 supplies"):
        lane_measure.measure_energy(time, currents, 1.2, UI, 0, 100e-9,
                                    ("front_end", "clock", "sampler"))


def test_energy_of_one_sinking_supply_fails():
    time = np.linspace(0, 100e-9, 11)
    currents = np.column_stack([np.full(11, -4e-3), np.full(11, 1e-3)])
    with pytest.raises(MeasureError, match="clock supply sinks"):
        lane_measure.measure_energy(time, currents, 1.2, UI, 0, 100e-9, ("front_end", "clock"))


def test_energy_of_sinking_supply_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError, match="orientation"):
        lane_measure.measure_energy(time, np.full((11, 1), 5e-3), 1.2, UI, 0, 100e-9)


# CPU time per bit

def test_cpu_seconds_from_the_transient_line(tmp_path):
    print("reading the transient's CPU time, not the total")
    log = tmp_path / "lane.log"
    log.write_text(RUSAGE_LOG)
    assert lane_measure.read_cpu_seconds(log) == pytest.approx(1316.0)
    log.write_text(RUSAGE_LOG.replace("= 1316", "= 2.5e3"))
    assert lane_measure.read_cpu_seconds(log) == pytest.approx(2500.0)


def test_cpu_per_bit():
    figures = lane_measure.measure_cpu(600.0, 300)
    assert figures == {"lane_cpu_s": 600.0, "lane_cpu_s_per_bit": 2.0}
    with pytest.raises(MeasureError, match="no bits compared"):
        lane_measure.measure_cpu(600.0, 0)


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 1320.5\n", "0 'Transient analysis time' lines"),
    (RUSAGE_LOG + "Transient analysis time = 17\n", "2 'Transient analysis time' lines"),
    (RUSAGE_LOG.replace("= 1316", "= 13.1.6"), "garbled"),
    (RUSAGE_LOG.replace("= 1316", "= n/a"), "garbled"),
    (RUSAGE_LOG.replace("= 1316", "= 0"), "took 0.0 s"),
])
def test_bad_cpu_log_fails(tmp_path, text, message):
    print(f"refusing a log that gives {message}")
    log = tmp_path / "lane.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=message):
        lane_measure.read_cpu_seconds(log)


def test_missing_log_fails(lane_case, tmp_path, capsys):
    paths = dict(lane_case, log=tmp_path / "absent.log")
    assert "absent.log: no such file" in run_failing(paths, capsys)


def test_lane_needs_log(lane_case):
    print("refusing a lane measurement without its ngspice log")
    args = arguments(lane_case)
    index = args.index("--log")
    with pytest.raises(SystemExit):
        lane_measure.main(args[:index] + args[index + 2:])


# Missing and garbled inputs

def test_missing_file_fails(lane_case, tmp_path, capsys):
    paths = dict(lane_case, supply=tmp_path / "absent.txt")
    assert "absent.txt: no such file" in run_failing(paths, capsys)


def test_empty_file_fails(lane_case, tmp_path, capsys):
    paths = corrupted(lane_case, tmp_path, "digital", lambda lines: [])
    assert "empty file" in run_failing(paths, capsys)


def test_non_numeric_field_fails(lane_case, tmp_path, capsys):
    edit = lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]  # noqa: E731
    paths = corrupted(lane_case, tmp_path, "supply", edit)
    assert "garbled" in run_failing(paths, capsys)


def test_ragged_line_fails(lane_case, tmp_path, capsys):
    edit = lambda lines: lines[:9] + [" ".join(lines[9].split()[:-1]) + "\n"] + lines[10:]  # noqa: E731
    paths = corrupted(lane_case, tmp_path, "slicer", edit)
    assert "garbled" in run_failing(paths, capsys)


def test_wrong_column_count_fails(lane_case, tmp_path, capsys):
    edit = lambda lines: [" ".join(line.split()[:-2]) + "\n" for line in lines]  # noqa: E731
    paths = corrupted(lane_case, tmp_path, "digital", edit)
    assert "32 columns, expected 34" in run_failing(paths, capsys)


def test_supply_file_short_of_a_supply_fails(lane_case, tmp_path, capsys):
    edit = lambda lines: [" ".join(line.split()[:-2]) + "\n" for line in lines]  # noqa: E731
    paths = corrupted(lane_case, tmp_path, "supply", edit)
    assert "2 supply currents for 3 supplies" in run_failing(paths, capsys)


def test_time_columns_disagree_fails(lane_case, tmp_path, capsys):
    def edit(lines):
        fields = lines[3].split()
        fields[2] = "1.0e-3"
        return lines[:3] + [" ".join(fields) + "\n"] + lines[4:]
    paths = corrupted(lane_case, tmp_path, "digital", edit)
    assert "time columns disagree" in run_failing(paths, capsys)


def test_bad_sent_bit_fails(lane_case, tmp_path, capsys):
    paths = corrupted(lane_case, tmp_path, "sent", lambda lines: lines[:3] + ["2\n"] + lines[4:])
    assert "line 4" in run_failing(paths, capsys)


def test_short_waveform_fails(lane_case, tmp_path, capsys):
    paths = corrupted(lane_case, tmp_path, "supply", lambda lines: lines[:30])
    assert "the window is" in run_failing(paths, capsys)


def test_inverted_sent_bits_fail(lane_case, tmp_path, capsys):
    edit = lambda lines: [f"{1 - int(line)}\n" for line in lines]  # noqa: E731
    paths = corrupted(lane_case, tmp_path, "sent", edit)
    assert "latency not found" in run_failing(paths, capsys)


def test_no_clock_edge_fails():
    time = np.linspace(0, 100e-9, 101)
    digital = np.zeros((101, 17))
    digital[:, 0] = np.where(time < 79.5e-9, 0.0, VDD)
    with pytest.raises(MeasureError, match="no clk250 rising edge"):
        lane_measure.sample_words(time, digital, VDD, 10e-9, 70e-9)
    edges, _ = lane_measure.sample_words(time, digital, VDD, 10e-9, 90e-9)
    assert edges == pytest.approx([79.5e-9])


# Eye pass alone

def eye_arguments(paths, max_delay="20e-9"):
    return ["--eye-only", "--max-delay", max_delay, "--slicer", str(paths["slicer"]),
            "--sent", str(paths["sent"]), "--t0", str(T0), "--ui", str(UI),
            "--start", str(START), "--stop", str(STOP)]


def test_eye_only_figures(lane_case, capsys):
    print("folding the slicer eye without the digital outputs")
    assert lane_measure.main(eye_arguments(lane_case)) == 0
    figures = figures_from(capsys.readouterr().out)
    assert set(figures) == {"eye_height_mv", "eye_width_ui", "eye_phase_ps", "eye_delay_ps"}
    assert figures["eye_height_mv"] == pytest.approx(300, rel=0.02)
    assert figures["eye_width_ui"] == pytest.approx(0.6, abs=0.01)
    assert figures["eye_delay_ps"] == pytest.approx(4321, abs=8)


def test_eye_only_needs_max_delay(lane_case):
    print("refusing an eye pass without a delay bound")
    with pytest.raises(SystemExit):
        lane_measure.main([arg for arg in eye_arguments(lane_case)
                           if arg not in ("--max-delay", "20e-9")])


def test_lane_needs_digital_and_supply(lane_case):
    print("refusing a lane measurement without its digital file")
    args = arguments(lane_case)
    index = args.index("--digital")
    with pytest.raises(SystemExit):
        lane_measure.main(args[:index] + args[index + 2:])


def test_eye_only_garbled_slicer_fails(lane_case, tmp_path, capsys):
    print("failing on a garbled slicer file in the eye pass")
    paths = corrupted(lane_case, tmp_path, "slicer", lambda lines: lines[:5] + ["1e-9 x\n"] + lines[6:])
    assert lane_measure.main(eye_arguments(paths)) == 1
    assert "lane_measure: error" in capsys.readouterr().err


# Model agreement

def test_model_agreement_in_a_whole_run(lane_case, tmp_path, capsys):
    print("folding a model wave 10% taller and 0.1 UI wider than the lane's")
    model = tmp_path / "model.txt"
    write_wrdata(model, *slicer_wave(prbs7(SENT_BITS), amplitude=1.1 * AMPLITUDE, jitter=75e-12))
    assert lane_measure.main(arguments(lane_case) + ["--model-slicer", str(model)]) == 0
    figures = figures_from(capsys.readouterr().out)
    assert figures["model_eye_height_mv"] == pytest.approx(330, rel=0.02)
    assert figures["height_error_pct"] == pytest.approx(10, abs=0.5)
    assert figures["model_eye_width_ui"] == pytest.approx(0.7, abs=0.01)
    assert figures["width_error_pct"] == pytest.approx(100 / 6, abs=1.5)


def test_agreement_in_both_orders():
    lane = {"eye_height_mv": 200.0, "eye_width_ui": 0.8}
    model = {"eye_height_mv": 150.0, "eye_width_ui": 0.88}
    forward = lane_measure.agreement(lane, model)
    assert forward["height_error_pct"] == pytest.approx(25)
    assert forward["width_error_pct"] == pytest.approx(10)
    backward = lane_measure.agreement(model, lane)
    assert backward["height_error_pct"] == pytest.approx(100 / 3)
    assert backward["width_error_pct"] == pytest.approx(100 * 0.08 / 0.88)
    assert backward["model_eye_height_mv"] == 200.0


def test_agreement_with_a_closed_lane_eye_fails():
    with pytest.raises(MeasureError, match="nothing to match"):
        lane_measure.agreement({"eye_height_mv": 0.0, "eye_width_ui": 0.0},
                               {"eye_height_mv": 100.0, "eye_width_ui": 0.5})


def test_garbled_model_wave_fails(lane_case, tmp_path, capsys):
    model = tmp_path / "model.txt"
    model.write_text("1e-9 0.1\n2e-9 oops\n")
    assert lane_measure.main(arguments(lane_case) + ["--model-slicer", str(model)]) == 1
    assert "garbled" in capsys.readouterr().err
    assert lane_measure.main(arguments(lane_case) + ["--model-slicer", str(tmp_path / "absent.txt")]) == 1


# Vote direction

LOGIC_BENCH = SCRIPTS.parent / "build" / "logic" / "bench" / "logic_bench"


def alternating_words(count, early):
    # Data 1 on even and 0 on odd bits; an early clock takes each edge before its transition
    row = np.zeros(16, dtype=np.int8)
    row[0:4] = 1
    row[8:12] = 1 if early else 0
    row[12:16] = 0 if early else 1
    return np.tile(row, (count, 1))


def test_vote_lines_bit_order():
    levels = np.zeros((2, 16), dtype=np.int8)
    levels[0, 0] = 1
    levels[0, 7] = 1
    levels[1, 9] = 1
    levels[1, 12:16] = 1
    assert lane_measure.vote_lines(levels) == ["1 8 0 0", "0 0 2 f"]


@pytest.mark.parametrize("early, toward, errors", [(True, 1, 0), (True, -1, 1), (False, -1, 0), (False, 1, 1)])
def test_vote_direction_on_the_rtl(tmp_path, early, toward, errors):
    print(f"voting {'early' if early else 'late'} words toward {toward:+d} on the RTL")
    words = tmp_path / "words.txt"
    figures = lane_measure.vote_direction(alternating_words(6, early), toward, LOGIC_BENCH, words)
    assert figures["vote_words_checked"] == 6
    assert figures["vote_net"] == (6 if early else -6)
    assert figures["vote_direction_errors"] == errors
    assert words.read_text().splitlines()[1] == ("f 0 f 0" if early else "f 0 0 f")


def test_vote_without_words_fails(tmp_path):
    figures = lane_measure.vote_direction(np.zeros((0, 16), dtype=np.int8), 1, LOGIC_BENCH, tmp_path / "w.txt")
    assert figures["vote_words_checked"] == 0
    assert figures["vote_direction_errors"] == 1
    figures = lane_measure.vote_direction(alternating_words(3, True), 0, LOGIC_BENCH, tmp_path / "w.txt")
    assert figures["vote_direction_errors"] == 1


def test_vote_bench_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="no vote bench"):
        lane_measure.vote_direction(alternating_words(2, True), 1, tmp_path / "absent", tmp_path / "w.txt")
    with pytest.raises(MeasureError, match="net_vote"):
        lane_measure.parse_votes("cycles = 2\nvotes_up = 2\nvotes_dn = 0\n")
    with pytest.raises(MeasureError, match="less its DN"):
        lane_measure.parse_votes("cycles = 2\nvotes_up = 2\nvotes_dn = 0\nnet_vote = -2\n")


def test_vote_words_from_a_whole_run(lane_case, tmp_path, capsys):
    print("voting the synthetic lane's words between 20 and 60 ns")
    words = tmp_path / "words.txt"
    extra = ["--vote-bench", str(LOGIC_BENCH), "--vote-from", "20e-9", "--vote-until", "60e-9",
             "--vote-toward", "1", "--vote-words", str(words)]
    assert lane_measure.main(arguments(lane_case) + extra) == 0
    figures = figures_from(capsys.readouterr().out)
    assert figures["vote_words_checked"] == 10
    assert len(words.read_text().splitlines()) == 11
    assert figures["vote_direction_errors"] in (0, 1)
    with pytest.raises(SystemExit):
        lane_measure.parse_arguments(arguments(lane_case) + extra[:4])
