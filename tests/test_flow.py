# Flow report reading

import shutil
from pathlib import Path

import pytest

from tac import flow
from tac.waves import MeasurementError

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "flow_sta_slow.rpt"
FAST = CASES / "flow_sta_fast.rpt"


def run_folder(tmp_path, slow=SLOW, fast=FAST):
    shutil.copy(slow, tmp_path / "sta_slow.rpt")
    shutil.copy(fast, tmp_path / "sta_fast.rpt")
    return tmp_path


def edited(tmp_path, source, name, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_known_reports():
    assert flow.read_slacks(SLOW, "slow") == {"setup_slack_ns": 0.5038, "hold_slack_ns": 0.6920}
    assert flow.read_slacks(FAST, "fast") == {"setup_slack_ns": 2.5744, "hold_slack_ns": 0.2077}
    assert flow.count_violations(CASES / "flow_drc.rpt") == 3
    assert flow.count_violations(CASES / "flow_drc_clean.rpt") == 0


def test_figures(tmp_path):
    folder = run_folder(tmp_path)
    messages = []
    figures = flow.figures(folder, CASES / "flow_drc.rpt", messages.append)
    assert figures == [("setup_slack_ns", 0.5038), ("hold_slack_ns", 0.2077), ("drc_violations", 3)]
    assert len(messages) == 3


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_either_order(order):
    first, second = order
    reports = {
        first: {"setup_slack_ns": 0.8, "hold_slack_ns": 0.05},
        second: {"setup_slack_ns": 2.1, "hold_slack_ns": -0.02},
    }
    assert flow.worst_slacks(reports) == {"setup_slack_ns": 0.8, "hold_slack_ns": -0.02}


def test_worst_picked_from_either_corner(tmp_path):
    # Swap the two setup slacks, so the worst setup and hold come from one corner
    slow = edited(tmp_path, SLOW, "slow.rpt", "0.5038", "2.9000")
    fast = edited(tmp_path, FAST, "fast.rpt", "2.5744", "1.2000")
    folder = run_folder(tmp_path, slow, fast)
    figures = dict(flow.figures(folder, CASES / "flow_drc_clean.rpt", lambda message: None))
    assert figures == {"setup_slack_ns": 1.2, "hold_slack_ns": 0.2077, "drc_violations": 0}


def test_missing_reports_raise(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        flow.read_slacks(tmp_path / "sta_slow.rpt", "slow")
    with pytest.raises(MeasurementError, match="not found"):
        flow.count_violations(tmp_path / "5_route_drc.rpt")
    shutil.copy(SLOW, tmp_path / "sta_slow.rpt")
    with pytest.raises(MeasurementError, match="not found"):
        flow.figures(tmp_path, CASES / "flow_drc_clean.rpt", lambda message: None)
    with pytest.raises(MeasurementError):
        flow.worst_slacks({})


@pytest.mark.parametrize("old, new, message", [
    ("hold_slack_ns = 0.6920\n", "", "no hold_slack_ns"),
    ("hold_slack_ns = 0.6920", "hold_slack_ns = 0.69.20", "not 'name = number'"),
    ("hold_slack_ns = 0.6920", "hold_slack_ns = INF", "no path was timed"),
    ("setup_slack_ns = 0.5038", "setup_slack_ns = 1000000000000000019884624838656.0000", "no path was timed"),
    ("hold_slack_ns = 0.6920", "hold_slack_ns = 0.6920\nhold_slack_ns = 0.6920", "twice"),
    ("setup_slack_ns = 0.5038", "setup_slack_ns = 0.6038", "worst max path"),
    ("Path Type: min", "Path Type: typ", "unknown path type"),
    (" time 1ns", " time 1ps", "time unit"),
    ("corner slow:", "corner fast:", "slow corner"),
])
def test_garbled_slack_report_raises(tmp_path, old, new, message):
    path = edited(tmp_path, SLOW, "sta_slow.rpt", old, new)
    with pytest.raises(MeasurementError, match=message):
        flow.read_slacks(path, "slow")


def test_report_without_hold_paths_raises(tmp_path):
    text = SLOW.read_text()
    start = text.index("Startpoint: trip_sync")
    summary = text.index("setup_slack_ns")
    path = tmp_path / "sta_slow.rpt"
    path.write_text(text[:start] + text[summary:])
    with pytest.raises(MeasurementError, match="no min path"):
        flow.read_slacks(path, "slow")


@pytest.mark.parametrize("text", [
    "Number of violations = 0\n",
    "\tsrcs: net:_002_ net:_056_\n",
    "violation type: Short\n\tsrcs: net:_002_ net:_056_\nbbox = (19.4, 11.6) - (19.6, 11.8) on Layer met1\n",
])
def test_garbled_drc_report_raises(tmp_path, text):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="not part of a violation"):
        flow.count_violations(path)


def test_main_prints_figures(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert flow.main([str(folder), str(CASES / "flow_drc.rpt")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.5038",
        "hold_slack_ns = 0.2077",
        "drc_violations = 3",
    ]


def test_main_fails_without_reports(tmp_path, capsys):
    assert flow.main([str(tmp_path), str(tmp_path / "5_route_drc.rpt")]) == 1
    assert capsys.readouterr().out == ""
    assert flow.main([str(tmp_path)]) == 2


def library_report(tmp_path, library, setup="0.5038"):
    # The slow report, relabelled as a further library, with its worst setup path moved to setup
    text = SLOW.read_text().replace("corner slow:", f"corner {library}:")
    text = text.replace("0.5038   slack (MET)", f"{setup}   slack ({'MET' if float(setup) >= 0 else 'VIOLATED'})")
    text = text.replace("setup_slack_ns = 0.5038", f"setup_slack_ns = {setup}")
    (tmp_path / f"sta_{library}.rpt").write_text(text)


def test_further_library_is_logged_and_gives_no_figure(tmp_path):
    folder = run_folder(tmp_path)
    library_report(tmp_path, "ss_100C_1v60", "0.1000")
    messages = []
    figures = flow.figures(folder, CASES / "flow_drc.rpt", messages.append, ["ss_100C_1v60"])
    assert figures == [("setup_slack_ns", 0.5038), ("hold_slack_ns", 0.2077), ("drc_violations", 3)]
    assert "ss_100C_1v60: setup 0.1000 ns, hold 0.6920 ns" in messages


def test_negative_slack_at_further_library_raises(tmp_path, capsys):
    folder = run_folder(tmp_path)
    library_report(tmp_path, "ss_100C_1v60")
    library_report(tmp_path, "ff_100C_1v65", "-0.0200")
    with pytest.raises(MeasurementError, match="ff_100C_1v65 setup_slack_ns -0.0200"):
        flow.figures(folder, CASES / "flow_drc.rpt", lambda message: None, ["ss_100C_1v60", "ff_100C_1v65"])
    assert flow.main([str(folder), str(CASES / "flow_drc.rpt"), "ss_100C_1v60", "ff_100C_1v65"]) == 1
    assert capsys.readouterr().out == ""


def test_further_library_must_be_its_own_report(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(MeasurementError, match="not found"):
        flow.figures(folder, CASES / "flow_drc.rpt", lambda message: None, ["tt_100C_1v80"])
    with pytest.raises(MeasurementError, match="flow's own corners"):
        flow.figures(folder, CASES / "flow_drc.rpt", lambda message: None, ["slow"])
    # a report of another library under this library's name
    library_report(tmp_path, "ss_100C_1v60")
    (tmp_path / "sta_tt_100C_1v80.rpt").write_text((tmp_path / "sta_ss_100C_1v60.rpt").read_text())
    with pytest.raises(MeasurementError, match="not a report of the tt_100C_1v80 corner"):
        flow.figures(folder, CASES / "flow_drc.rpt", lambda message: None, ["tt_100C_1v80"])
