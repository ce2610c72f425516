"""Tests of the table of specification rows."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spec_rows  # noqa: E402

CONFIG = """
name = "lane"
[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 11
unit = "dB"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 5
samples = 2

[[spec]]
name = "gain_hot"
figure = "amp.gain_db"
min = 11
unit = "dB"
corners = ["ff"]
at = {temp = 105}
"""


def write_run(root, logs):
    for folder, text in logs.items():
        path = root / "lane" / "spec" / "amp" / folder
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)


@pytest.fixture
def case(tmp_path):
    (tmp_path / "lane.toml").write_text(CONFIG)
    write_run(tmp_path / "run", {
        "tt": "Doing analysis\ngain_db = 1.25e+01\n",
        "ss": "gain_db      =  1.1e+01 at=  1.0e+09\n",
        "ff": "gain_db = 14\n",
        "ff_temp_105": "gain_db = 13\n",
        "tt_sample_1": "offset_mv = 4\n",
        "tt_sample_2": "offset_mv = -3\noffset_mv = 2\n",
    })
    (tmp_path / "pending").write_text("lane:spec:off*  missed\nown_item  not a row\n")
    return tmp_path


def run_table(case):
    pending = spec_rows.read_pending(case / "pending")
    return spec_rows.table(case / "run", [case / "lane.toml"], pending, "test run")


def cells(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"   * - {name}"))
    return [line[7:] for line in lines[start + 1:start + 7]]


def test_values_at_each_corner(case):
    print("spec_rows: one value a corner, a meas line and a crossing")
    text = run_table(case)
    assert cells(text, "gain") == [">= 11 dB", "12.50", "11.00", "14.00", "schematics", "passed"]
    assert cells(text, "gain_hot, temp 105") == [">= 11 dB", "", "", "13.00", "schematics", "passed"]


def test_samples_give_their_range_and_pending_rows_are_open(case):
    text = run_table(case)
    assert cells(text, "offset, 2 samples") == ["<= 5", "-3 to 4", "", "", "schematics",
                                                "open, pending"]


def test_span_in_both_orders():
    assert spec_rows.span([4.0, -3.0]) == spec_rows.span([-3.0, 4.0]) == "-3 to 4"
    assert spec_rows.span([264.0]) == "264.0"


def test_missing_figure_fails(case):
    (case / "run" / "lane" / "spec" / "amp" / "ss" / "run.log").write_text("peak_db = 3\n")
    with pytest.raises(spec_rows.RowsError, match="no 'gain_db = number' line"):
        run_table(case)


def test_garbled_figure_fails(case):
    (case / "run" / "lane" / "spec" / "amp" / "ff" / "run.log").write_text("gain_db = 1x4\n")
    with pytest.raises(spec_rows.RowsError, match="no 'gain_db = number' line"):
        run_table(case)


def test_missing_sample_fails(case):
    log = case / "run" / "lane" / "spec" / "amp" / "tt_sample_2" / "run.log"
    log.unlink()
    log.parent.rmdir()
    with pytest.raises(spec_rows.RowsError, match="1 samples at tt"):
        run_table(case)


def test_missing_log_fails(case):
    (case / "run" / "lane" / "spec" / "amp" / "tt" / "run.log").unlink()
    with pytest.raises(spec_rows.RowsError, match="no run log"):
        run_table(case)


def test_garbled_config_fails(case, tmp_path):
    (case / "lane.toml").write_text("[[spec]\nname = ")
    with pytest.raises(spec_rows.RowsError, match="cannot read"):
        run_table(case)
