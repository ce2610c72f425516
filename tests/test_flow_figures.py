"""Flow report reader tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_slack_worst_in_first_group():
    print("flow: worst setup and hold in the first groups")
    assert flow_figures.worst_slacks(case("flow_slack_worst_first.rpt")) == (0.4123, 0.1637)


def test_slack_worst_in_last_group():
    print("flow: worst setup and hold in the last groups")
    assert flow_figures.worst_slacks(case("flow_slack_worst_last.rpt")) == (0.3288, 0.0531)


def test_slack_negative_kept():
    print("flow: violated slack keeps its sign")
    assert flow_figures.worst_slacks(case("flow_slack_violated.rpt")) == (-0.25, -0.04)


def test_slack_sign_must_match_verdict():
    print("flow: a negative slack marked MET fails")
    text = case("flow_slack_violated.rpt").replace("(VIOLATED)", "(MET)")
    with pytest.raises(ReportError):
        flow_figures.worst_slacks(text)


@pytest.mark.parametrize("name", ["flow_slack_no_hold.rpt", "flow_slack_garbled.rpt"])
def test_slack_bad_report_fails(name):
    print(f"flow: {name} fails")
    with pytest.raises(ReportError):
        flow_figures.worst_slacks(case(name))


def test_slack_empty_report_fails():
    print("flow: an empty slack report fails")
    with pytest.raises(ReportError):
        flow_figures.worst_slacks("")


def test_drc_markers_counted():
    print("flow: three DRC markers")
    assert flow_figures.drc_markers(case("flow_drc_three.rpt")) == 3


def test_drc_clean_report():
    print("flow: a clean DRC report counts zero")
    assert flow_figures.drc_markers("") == 0


def test_drc_garbled_fails():
    print("flow: a garbled DRC report fails")
    with pytest.raises(ReportError):
        flow_figures.drc_markers(case("flow_drc_garbled.rpt"))


def test_power_total_in_mw():
    print("flow: total power 7.0209 mW")
    assert flow_figures.total_power_mw(case("flow_power_good.rpt")) == pytest.approx(7.0209, abs=1e-4)


@pytest.mark.parametrize("name", ["flow_power_garbled.rpt", "flow_power_no_total.rpt"])
def test_power_bad_report_fails(name):
    print(f"flow: {name} fails")
    with pytest.raises(ReportError):
        flow_figures.total_power_mw(case(name))


def test_missing_report_exits_nonzero(tmp_path):
    print("flow: a missing report exits non-zero")
    status = flow_figures.main(["--drc", str(tmp_path / "none.rpt"),
                                "--slow", str(CASES / "flow_slack_worst_first.rpt"),
                                "--fast", str(CASES / "flow_slack_worst_last.rpt"),
                                "--power", str(CASES / "flow_power_good.rpt")])
    assert status != 0


def test_figures_printed(tmp_path, capsys):
    print("flow: every figure printed from good reports")
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    status = flow_figures.main(["--drc", str(drc),
                                "--slow", str(CASES / "flow_slack_worst_first.rpt"),
                                "--fast", str(CASES / "flow_slack_violated.rpt"),
                                "--power", str(CASES / "flow_power_good.rpt")])
    lines = capsys.readouterr().out.splitlines()[1:]
    assert status == 0
    assert lines == ["violations = 0", "setup_slack_slow_ns = 0.4123", "hold_slack_slow_ns = 0.1637",
                     "setup_slack_fast_ns = -0.2500", "hold_slack_fast_ns = -0.0400", "power_mw = 7.0209"]
