import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


def paths(name, corner):
    return run_flow.parse_paths(case(name), name, corner)


# SLACK REPORTS

def test_setup_report_reads_every_group():
    found = paths("flow_setup_slow.rpt", "slow")
    assert [(path.start, path.end, path.slack) for path in found] == [
        ("RST_N", "THERM[18]$_DFF_PN1_", 3.149),
        ("THERM[8]$_DFF_PN1_", "THERM[8]", 1.269),
    ]
    assert {path.corner for path in found} == {"slow"}


def test_negative_slack_keeps_its_sign():
    worst = run_flow.worst_path(paths("flow_hold_violated.rpt", "fast"))
    assert worst.slack == -0.063
    assert (worst.start, worst.end) == ("code[1]$_DFF_PN0_", "LSB[1]$_DFF_PN0_")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_over_corners_in_either_order(order):
    reports = {"slow": "flow_setup_slow.rpt", "fast": "flow_setup_fast.rpt"}
    found = [path for corner in order for path in paths(reports[corner], corner)]
    worst = run_flow.worst_path(found)
    assert (worst.corner, worst.slack, worst.end) == ("slow", 1.269, "THERM[8]")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_hold_over_corners_in_either_order(order):
    reports = {"slow": "flow_hold_slow.rpt", "fast": "flow_hold_violated.rpt"}
    found = [path for corner in order for path in paths(reports[corner], corner)]
    worst = run_flow.worst_path(found)
    assert (worst.corner, worst.slack, worst.start) == ("fast", -0.063, "code[1]$_DFF_PN0_")


def test_met_hold_at_both_corners_picks_the_smaller():
    found = paths("flow_hold_slow.rpt", "slow") + paths("flow_setup_fast.rpt", "fast")
    assert run_flow.worst_path(found).slack == 0.692


@pytest.mark.parametrize("old, new", [
    ("1.269   slack (MET)", "1.2.69   slack (MET)"),
    ("1.269   slack (MET)", "1.269   slack (met)"),
    ("1.269   slack (MET)", "-1.269   slack (MET)"),
    ("3.149   slack (MET)", "3.149   slack (VIOLATED)"),
    ("Endpoint: THERM[8] (output port clocked by CKB)", ""),
    ("Startpoint: THERM[8]$_DFF_PN1_", "Begin: THERM[8]$_DFF_PN1_"),
])
def test_garbled_setup_report_fails(old, new):
    text = case("flow_setup_slow.rpt")
    assert old in text
    with pytest.raises(FlowError):
        run_flow.parse_paths(text.replace(old, new), "garbled")


def test_cut_report_fails():
    text = case("flow_setup_slow.rpt")
    cut = text[:text.index("1.269   slack")]
    with pytest.raises(FlowError, match="no slack"):
        run_flow.parse_paths(cut, "cut")


@pytest.mark.parametrize("text", ["", "\n\n", "No paths found.\n"])
def test_report_without_paths_fails(text):
    with pytest.raises(FlowError):
        run_flow.parse_paths(text, "empty")


def test_no_path_at_any_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst_path([])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        run_flow.read_text(tmp_path / "setup.rpt")


# CONSTRAINT AND PARASITIC CHECKS

def test_clean_check_setup_passes():
    run_flow.parse_check_setup("", "check_setup.rpt")


def test_unconstrained_ports_fail():
    text = "Warning: There are 67 output ports missing set_output_delay.\n  LSB[0]\n"
    with pytest.raises(FlowError, match="67 output ports"):
        run_flow.parse_check_setup(text, "check_setup.rpt")


def test_annotation_count():
    run_flow.parse_unannotated("unannotated_drivers = 0\n", "unannotated.txt")
    with pytest.raises(FlowError, match="2 loaded drivers"):
        run_flow.parse_unannotated("unannotated_drivers = 2\n", "unannotated.txt")


@pytest.mark.parametrize("text", ["", "unannotated_drivers = \n", "unannotated_drivers = -1\n", "drivers 0\n"])
def test_garbled_annotation_count_fails(text):
    with pytest.raises(FlowError):
        run_flow.parse_unannotated(text, "unannotated.txt")


# ROUTER VIOLATIONS

def test_clean_route_counts_zero():
    assert run_flow.parse_route_violations(case("flow_route_clean.json"), "clean") == 0


def test_route_counts_drc_and_antenna_left():
    assert run_flow.parse_route_violations(case("flow_route_left.json"), "left") == 4


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[3]",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0}',
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        run_flow.parse_route_violations(text, "garbled")


# FLOW SET-UP

def test_make_variables():
    text = (
        "CORNERS: slow fast\n"
        "SLOW_LIB_FILES: /kit/ss.lib\n"
        "FAST_LIB_FILES: /kit/ff.lib\n"
    )
    found = run_flow.parse_make_variables(text, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert found == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/kit/ss.lib"], "FAST_LIB_FILES": ["/kit/ff.lib"]}


def test_unset_make_variable_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        run_flow.parse_make_variables("CORNERS: slow fast\nSLOW_LIB_FILES: /kit/ss.lib\nFAST_LIB_FILES: \n",
                                      ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])


def test_platform_view_carries_the_derate(tmp_path, monkeypatch):
    stock = tmp_path / "flow" / "platforms" / run_flow.PLATFORM
    stock.mkdir(parents=True)
    (stock / "config.mk").write_text("export PROCESS = 130\n")
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("create_clock -name CKB -period 10 [get_ports CKB]\n"
                   "set_timing_derate -early -cell_delay 0.95\n"
                   "set_timing_derate -late -cell_delay 1.05\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setattr(run_flow, "SDC", sdc)

    work = tmp_path / "work"
    work.mkdir()
    run_flow.platform_view(work)
    view = work / "platform"
    assert (view / "config.mk").resolve() == (stock / "config.mk").resolve()
    assert (view / "derate.tcl").read_text().splitlines() == [
        "set_timing_derate -early -cell_delay 0.95",
        "set_timing_derate -late -cell_delay 1.05",
    ]


def test_platform_view_without_derate_fails(tmp_path, monkeypatch):
    stock = tmp_path / "flow" / "platforms" / run_flow.PLATFORM
    stock.mkdir(parents=True)
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("create_clock -name CKB -period 10 [get_ports CKB]\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setattr(run_flow, "SDC", sdc)
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(FlowError, match="no derate"):
        run_flow.platform_view(work)
