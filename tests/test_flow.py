import pytest

from measure.flow import (FlowError, corner_timing, derates, geometry, make_variables, route_violations,
                          total_power_uw, worst_timing)

# The router's report and summary from a detailed route of cal_sar stopped after its first iterations.
REPORT = """violation type: Short
\tsrcs: net:_035_ net:_041_
\tbbox = (28.6800, 42.6000) - (28.8200, 42.7400) on Layer met1
violation type: Short
\tsrcs: net:_035_ net:_041_
\tbbox = (28.6800, 42.6000) - (29.2800, 42.7400) on Layer met1
violation type: Short
\tsrcs: net:_035_ net:_041_
\tbbox = (29.1400, 42.6000) - (29.2800, 42.7400) on Layer met1
"""
ROUTE_LOG = """    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
"""
CLEAN_LOG = """[INFO DRT-0199]   Number of violations = 6.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
"""

SESSION = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
loaded nets without parasitics: 0
worst slack max 2.6485
worst slack min -0.3834
Startpoint: rst_n (input port clocked by clk)
"""

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.647700e-06 0.000000e+00 1.559013e-10 5.647856e-06  54.2%
Clock                2.803862e-06 1.959612e-06 2.275070e-11 4.763497e-06  45.8%
------------------------------------------------------------------------
Total                8.451562e-06 1.959612e-06 3.840448e-10 1.041156e-05 100.0%
                            81.2%        18.8%         0.0%
cells: 79
die: 52.065 52.065 um
"""


# ROUTING
def test_violations_are_counted():
    assert route_violations(REPORT, ROUTE_LOG) == 3


def test_empty_report_after_a_clean_route():
    assert route_violations("", CLEAN_LOG) == 0


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        route_violations("", ROUTE_LOG)
    with pytest.raises(FlowError):
        route_violations(REPORT, CLEAN_LOG)


def test_missing_report_or_summary_fails():
    with pytest.raises(FlowError):
        route_violations(None, CLEAN_LOG)
    with pytest.raises(FlowError):
        route_violations("", "Completing 100% with 0 violations.\n")
    with pytest.raises(FlowError):
        route_violations("", None)


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        route_violations(REPORT + "3 more violations were not written\n", ROUTE_LOG)
    with pytest.raises(FlowError):
        route_violations("\tsrcs: net:_035_ net:_041_\n", CLEAN_LOG)


# TIMING
def test_slack_of_one_corner():
    assert corner_timing(SESSION) == {"setup": 2.6485, "hold": -0.3834}


@pytest.mark.parametrize("line", ["[WARNING STA-0101] object 'NULL' not found.", "[ERROR STA-0340] cannot open 'x.sdc'.",
                                  "Warning: There is 1 unconstrained endpoint."])
def test_warning_in_the_session_fails(line):
    with pytest.raises(FlowError):
        corner_timing(SESSION + line + "\n")


@pytest.mark.parametrize("session", [
    "",
    None,
    SESSION.replace("worst slack min -0.3834\n", ""),
    SESSION.replace("-0.3834", "INF"),
    SESSION.replace("2.6485", "2.6x85"),
    SESSION + "worst slack max 1.0\n",
    SESSION.replace("parasitics: 0", "parasitics: 2"),
    SESSION.replace("loaded nets without parasitics: 0\n", ""),
])
def test_garbled_or_incomplete_session_fails(session):
    with pytest.raises(FlowError):
        corner_timing(session)


def test_worst_corner_in_either_order():
    slow = {"setup": 2.65, "hold": 0.38}
    fast = {"setup": 4.10, "hold": 0.24}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = worst_timing(corners)
        assert worst["setup"] == (2.65, "slow")
        assert worst["hold"] == (0.24, "fast")


def test_negative_slack_is_the_worst():
    worst = worst_timing({"slow": {"setup": -0.5, "hold": 0.1}, "fast": {"setup": 0.5, "hold": -0.1}})
    assert worst["setup"] == (-0.5, "slow")
    assert worst["hold"] == (-0.1, "fast")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_timing({})


# CONSTRAINTS AS READ
def test_derates_as_written_back():
    assert derates("create_clock -name clk\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == (0.95, 1.05)


@pytest.mark.parametrize("sdc", [None, "", "set_timing_derate -early 0.9500\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\nset_timing_derate -late 1.1\n"])
def test_missing_or_doubled_derate_fails(sdc):
    with pytest.raises(FlowError):
        derates(sdc)


# POWER AND SIZE
def test_total_power_in_microwatts():
    assert total_power_uw(POWER) == pytest.approx(10.41156, rel=1e-6)


@pytest.mark.parametrize("log", [None, "", POWER.replace("1.041156e-05", "2.082312e-05"), POWER + POWER])
def test_garbled_power_report_fails(log):
    with pytest.raises(FlowError):
        total_power_uw(log)


def test_cells_and_die():
    assert geometry(POWER) == (79, 52.065, 52.065)


@pytest.mark.parametrize("log", [None, "cells: 79\n", "die: 52.065 52.065 um\n", POWER.replace("cells: 79", "cells: 0")])
def test_missing_size_fails(log):
    with pytest.raises(FlowError):
        geometry(log)


# MAKE VARIABLES
def test_variables_printed_by_make():
    text = "RESULTS_DIR: /tmp/run/orfs/results/sky130hd/cal_sar/base\nLIB_FILES: /lib/tt.lib \n"
    assert make_variables(text, ["RESULTS_DIR", "LIB_FILES"]) == {
        "RESULTS_DIR": "/tmp/run/orfs/results/sky130hd/cal_sar/base", "LIB_FILES": "/lib/tt.lib"}


@pytest.mark.parametrize("text", ["", "RESULTS_DIR: \n", "RESULTS_DIR: /a\nRESULTS_DIR: /b\n"])
def test_missing_variable_fails(text):
    with pytest.raises(FlowError):
        make_variables(text, ["RESULTS_DIR"])
