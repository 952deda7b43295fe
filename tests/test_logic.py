import importlib.util
from pathlib import Path

import pytest

from measure.logic import bench_failures, count, unknown_outputs
from measure.runlog import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

BENCH_LOG = """FAIL offset +1.3 LSB: code 32, expected 33
FAIL beyond top, +45 LSB: code 62, expected 63
checks = 1526
failures = 2
bench/cal_sar_tb.sv:254: $finish called at 133301000 (1ps)
"""

RESET_LOG = """UNKNOWN round at the reset edge, clock unknown: x
samples = 59
unknown_outputs = 1
"""


def test_counts_read():
    assert bench_failures(BENCH_LOG) == 2
    assert unknown_outputs(RESET_LOG) == 1
    assert count(BENCH_LOG, "checks") == 1526


def test_clean_logs_read_zero():
    assert bench_failures("checks = 12\nfailures = 0\n") == 0
    assert unknown_outputs("samples = 59\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", [
    "checks = 12\n",                                   # no failures line
    "checks = 12\nfailures = two\n",                   # garbled
    "checks = 12\nfailures = -1\n",                    # not a count
    "checks = 12\nfailures = 0\nfailures = 0\n",       # printed twice
    "checks = 0\nfailures = 0\n",                      # nothing checked
    "checks = 12\nfailures = 1\n",                     # counted but not listed
    "FAIL a: b\nchecks = 12\nfailures = 0\n",          # listed but not counted
])
def test_bad_bench_log_fails(log):
    with pytest.raises(MeasureError):
        bench_failures(log)


@pytest.mark.parametrize("log", [
    "samples = 59\n",
    "samples = 59\nunknown_outputs = x\n",
    "samples = 0\nunknown_outputs = 0\n",
    "UNKNOWN cal at release: x\nsamples = 59\nunknown_outputs = 0\n",
])
def test_bad_reset_log_fails(log):
    with pytest.raises(MeasureError):
        unknown_outputs(log)


def test_failing_tool_stops_the_bench(tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.run(tmp_path, "false", ["false"])
    with pytest.raises(MeasureError):
        logic_bench.run(tmp_path, "missing", ["no-such-simulator-here"])
