import subprocess
import sys

import numpy as np
import pytest

from measure.channel import MeasureError, crossings, judge, main, mean_over, read_frame, read_trace

VDD = 1.8
FRAME = {"clock": 100e-9, "frame_start": 1.2e-6, "ramp_start": 4.4e-6, "ramp_stop": 16.0e-6, "ramp_step": 5e-3, "cds_ideal": 0.5}
LOG = """ngspice banner
power_uw = 5.5e+01
clock_ns = 1.0000000000e+02
frame_start_us = 1.2000000000e+00
ramp_start_us = 4.4000000000e+00
ramp_stop_us = 1.6000000000e+01
ramp_step_mv = 5.0000000000e+00
cds_ideal_v = 5.0000000000e-01
done"""


def channel_trace(code=37, cal_done=1.0e-6, col_reset=0.25, col=0.455, falling=True, glitch=False, late=0.0):
    """A channel run with known answers: the comparator decides at each falling clock edge on the ramp."""
    time = np.arange(0, 16.2e-6, 1e-9)
    trace = {"time": time, "v(vdd)": np.clip(time / 0.3e-6, 0, 1) * VDD}
    trace["v(cal_done)"] = np.where(time > cal_done, VDD, 0.0)
    for bit in range(6):
        trace[f"v(l_trim{bit})"] = np.full(time.shape, VDD if code >> bit & 1 else 0.0)
    ramp = 0.05 + np.clip(time - FRAME["ramp_start"], 0, None) * FRAME["ramp_step"] / FRAME["clock"]
    trace["v(ramp)"] = ramp
    level = np.where(time < FRAME["frame_start"] + 10e-9, col_reset, np.where(time < 3.0e-6, 0.02, col))
    trace["v(col)"] = level
    decision = np.floor((time - 50e-9) / 100e-9) * 100e-9 + 50e-9
    high = np.interp(decision - late, time, level) > np.interp(decision - late, time, ramp)
    if glitch:
        high = high | ((time > 14.0e-6) & (time < 14.1e-6))
    trace["v(dout)"] = np.where(high == falling, VDD, 0.0)
    return trace


def test_good_run_is_ok():
    figures = judge(channel_trace(), FRAME)
    assert figures["ok"] == 1
    assert figures["cal_done_us"] == pytest.approx(1.0, abs=2e-3)
    assert figures["cds_step_v"] == pytest.approx(0.205, abs=1e-6)
    assert figures["cds_share_pct"] == pytest.approx(41.0, abs=1e-3)
    assert figures["dout_edges"] == 1
    assert 0 <= figures["trip_error_mv"] <= 5.0


def test_code_reads_trim5_as_the_top_bit():
    assert judge(channel_trace(code=0b110100), FRAME)["code"] == 52


@pytest.mark.parametrize("code", [0, 63])
def test_rail_codes_fail(code):
    assert judge(channel_trace(code=code), FRAME)["ok"] == 0


def test_calibration_after_the_frame_start_fails():
    figures = judge(channel_trace(cal_done=1.3e-6), FRAME)
    assert figures["cal_done_us"] == pytest.approx(1.3, abs=2e-3)
    assert figures["ok"] == 0


def test_no_calibration_done_fails():
    figures = judge(channel_trace(cal_done=20e-6), FRAME)
    assert np.isnan(figures["cal_done_us"])
    assert figures["ok"] == 0


@pytest.mark.parametrize("col, ok", [(0.25 + 0.09, 0), (0.25 + 0.11, 1), (0.25 + 0.34, 1), (0.25 + 0.36, 0), (0.20, 0)])
def test_cds_share_bounds_and_sign(col, ok):
    assert judge(channel_trace(col=col), FRAME)["ok"] == ok


def test_rising_decision_fails():
    figures = judge(channel_trace(falling=False), FRAME)
    assert figures["dout_edges"] == 1
    assert figures["ok"] == 0


def test_extra_edges_fail():
    figures = judge(channel_trace(glitch=True), FRAME)
    assert figures["dout_edges"] == 3
    assert figures["ok"] == 0


@pytest.mark.parametrize("late, ok", [(0.0, 1), (300e-9, 0)])
def test_trip_away_from_the_column_fails(late, ok):
    figures = judge(channel_trace(late=late), FRAME)
    assert figures["ok"] == ok
    assert figures["trip_error_mv"] == pytest.approx(1e3 * late * 5e4 + 2.5, abs=2.6)


def test_crossings_give_time_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = crossings(time, np.array([0.0, 2.0, 2.0, 0.0]), 1.0)
    assert found == [(pytest.approx(0.5), 1), (pytest.approx(2.5), -1)]


def test_mean_over_weights_by_time():
    time = np.array([0.0, 1.0, 10.0])
    values = np.array([0.0, 1.0, 1.0])
    assert mean_over(time, values, 0.0, 2.0) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        mean_over(time, values, 5.0, 11.0)


def test_frame_is_read_in_si_units():
    assert read_frame(LOG) == pytest.approx(FRAME)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("ramp_step_mv = 5.0000000000e+00\n", ""),
    LOG + "\nclock_ns = 100",
    LOG.replace("cds_ideal_v = 5.0000000000e-01", "cds_ideal_v = half"),
    LOG.replace("ramp_start_us = 4.4", "ramp_start_us = 19.4"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        read_frame(text)


def write_trace(path, trace):
    names = list(trace)
    rows = np.column_stack([trace[name] for name in names])
    with path.open("w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.10e")


def test_trace_round_trip(tmp_path):
    trace = channel_trace()
    write_trace(tmp_path / "channel.data", trace)
    read = read_trace(tmp_path / "channel.data")
    assert read["v(col)"] == pytest.approx(trace["v(col)"])


def test_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_trace(tmp_path / "channel.data")
    trace = channel_trace()
    del trace["v(dout)"]
    write_trace(tmp_path / "channel.data", trace)
    with pytest.raises(MeasureError):
        read_trace(tmp_path / "channel.data")
    write_trace(tmp_path / "channel.data", channel_trace())
    with (tmp_path / "channel.data").open("a") as stream:
        stream.write("1.0e-5 0.5 garbled\n")
    with pytest.raises(MeasureError):
        read_trace(tmp_path / "channel.data")


def test_main_prints_the_verdict(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    write_trace(tmp_path / "channel.data", channel_trace())
    main(["channel", str(tmp_path)])
    assert "ok = 1" in capsys.readouterr().out.splitlines()


def test_missing_run_folder_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.channel", str(tmp_path / "absent")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "ok =" not in done.stdout
