# ----------------------------------------------------------------------------
# test_flow.py   Parsing of the OpenROAD flow's reports and timing logs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow                                        # noqa: E402
from flow import FlowError                         # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_drc_report_counts_each_violation():
    assert flow.drc_violations(case("flow_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.drc_violations(case("flow_drc_garbled.rpt"))


def test_antenna_count_is_the_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == 1


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FlowError):
        flow.antenna_violations(case("flow_report.log"))


def test_corner_libraries_from_the_flow_log():
    libraries = flow.corner_libraries(case("flow_report.log"))
    assert Path(libraries["slow"]).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert Path(libraries["fast"]).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def test_log_without_corners_fails():
    with pytest.raises(FlowError):
        flow.corner_libraries(case("flow_route.log"))


def test_session_figures():
    figures = flow.session_figures(case("flow_timing_fast.log"))
    assert figures == {"setup": pytest.approx(9.2938), "hold": pytest.approx(0.1945), "unrouted": 2}


@pytest.mark.parametrize("slow_log, fast_log", [
    ("flow_timing_slow.log", "flow_timing_fast.log"),
    ("flow_timing_fast.log", "flow_timing_slow.log"),
])
def test_worst_of_both_corners(slow_log, fast_log):
    sessions = {"slow": flow.session_figures(case(slow_log)), "fast": flow.session_figures(case(fast_log))}
    worst = flow.worst_over_corners(sessions)
    assert worst == {"setup": pytest.approx(7.5280), "hold": pytest.approx(0.1945), "unrouted": 2}


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_over_corners({"slow": flow.session_figures(case("flow_timing_slow.log"))})


def test_untimed_session_fails():
    with pytest.raises(FlowError):
        flow.session_figures(case("flow_timing_unclocked.log"))


def test_garbled_session_fails():
    with pytest.raises(FlowError):
        flow.session_figures(case("flow_drc.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")
