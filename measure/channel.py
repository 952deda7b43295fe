import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.runlog import NUMBER, MeasureError, read_log, run_folder

FRAME_KEYS = ("clock_ns", "frame_start_us", "ramp_start_us", "ramp_stop_us", "ramp_step_mv", "cds_ideal_v")
TRIM_COLUMNS = tuple(f"v(l_trim{bit})" for bit in range(5, -1, -1))
TRACE_COLUMNS = ("time", "v(vdd)", "v(cal_done)", *TRIM_COLUMNS, "v(ramp)", "v(col)", "v(dout)")
CDS_SHARE = (20.0, 70.0)  # % of the ideal CDS step
TRIP_MARGIN_V = 3e-3  # allowed beyond one ramp step


def read_frame(text):
    """The frame constants that the deck prints, each exactly once, in SI units."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in FRAME_KEYS:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise MeasureError(f"unreadable line: {line.strip()!r}")
        if match[1] in found:
            raise MeasureError(f"{match[1]} is printed twice")
        found[match[1]] = float(match[2])
    missing = [key for key in FRAME_KEYS if key not in found]
    if missing:
        raise MeasureError(f"the run log lacks {', '.join(missing)}")
    frame = {
        "clock": found["clock_ns"] * 1e-9,
        "frame_start": found["frame_start_us"] * 1e-6,
        "ramp_start": found["ramp_start_us"] * 1e-6,
        "ramp_stop": found["ramp_stop_us"] * 1e-6,
        "ramp_step": found["ramp_step_mv"] * 1e-3,
        "cds_ideal": found["cds_ideal_v"],
    }
    if not 0 < frame["frame_start"] < frame["ramp_start"] < frame["ramp_stop"] or frame["clock"] <= 0 or frame["ramp_step"] <= 0:
        raise MeasureError(f"the frame constants are out of order: {found}")
    return frame


def read_trace(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open() as stream:
        names = stream.readline().split()
        try:
            rows = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    missing = [name for name in TRACE_COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    if rows.shape[0] < 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds no usable trace")
    trace = {name: rows[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(trace["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return trace


def crossings(time, values, level):
    """Times at which values pass level, each with +1 for a rising and -1 for a falling pass."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append((time[index] + share * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def mean_over(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear trace between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def judge(trace, frame):
    """The pieces of the channel's verdict and the verdict itself (ok is 1 or 0)."""
    time = trace["time"]
    clock = frame["clock"]
    if time[-1] < frame["ramp_stop"]:
        raise MeasureError("the run ends before the ramp does")
    half = mean_over(time, trace["v(vdd)"], frame["frame_start"], frame["ramp_stop"]) / 2

    rises = [when for when, direction in crossings(time, trace["v(cal_done)"], half) if direction > 0]
    cal_done = rises[0] if rises else math.nan

    bits = [np.interp(frame["frame_start"], time, trace[column]) > half for column in TRIM_COLUMNS]
    code = sum(1 << (5 - index) for index, bit in enumerate(bits) if bit)

    col_reset = mean_over(time, trace["v(col)"], frame["frame_start"] - clock, frame["frame_start"])
    col = mean_over(time, trace["v(col)"], frame["ramp_start"] - clock, frame["ramp_start"])
    step = col - col_reset
    share = 100.0 * step / frame["cds_ideal"]

    during = time >= frame["ramp_start"]
    edges = crossings(time[during], trace["v(dout)"][during], half)
    ramp_trip = float(np.interp(edges[0][0], time, trace["v(ramp)"])) if edges else math.nan
    trip_error = ramp_trip - col

    ok = (cal_done < frame["frame_start"]
          and 0 < code < 63
          and CDS_SHARE[0] <= share <= CDS_SHARE[1]
          and len(edges) == 1 and edges[0][1] < 0
          and abs(trip_error) <= frame["ramp_step"] + TRIP_MARGIN_V)
    return {
        "cal_done_us": cal_done * 1e6,
        "code": code,
        "col_reset_v": col_reset,
        "col_v": col,
        "cds_step_v": step,
        "cds_share_pct": share,
        "dout_edges": len(edges),
        "ramp_trip_v": ramp_trip,
        "trip_error_mv": trip_error * 1e3,
        "ok": int(bool(ok)),
    }


def main(argv):
    folder = run_folder(argv[1] if len(argv) > 1 else None)
    frame = read_frame(read_log(folder))
    figures = judge(read_trace(folder / "channel.data"), frame)
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
