import math
import re

import numpy as np

from measure.runlog import NUMBER, MeasureError

# From SH1 opening (0.6 us) to the last sample before SH2 opens (2.599 us), and from FB closing
# (0.505 us) to SH1 opening.
WINDOW = 1.999e-6
BEFORE_RELEASE = 95e-9

FRAME_FIELDS = ("current", "vref", "vcl", "out_open", "x_open", "out_sample", "x_sample", "y_sample", "hold_read",
                "col_read")

# The model's parameters, in the order of the parameter file, with the unit each is written in.
PARAMETERS = ("ctia_gain", "out_start", "dark_current", "coupling_gain", "clamp_step", "reference", "buffer_level",
              "buffer_gain", "buffer_curvature", "buffer_cubic", "buffer_lag", "hold_step", "hold_step_slope",
              "hold_step_curvature", "follower_level", "follower_gain", "follower_curvature", "follower_cubic",
              "offset_v", "offset_slope", "weight_0", "weight_1", "weight_2", "weight_3", "weight_4", "weight_5",
              "round_v", "noise_v")


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} is empty or not finite")
    return values


def read_series(text, name, count):
    """The values NAME_0..NAME_{count-1} of a log, each printed exactly once, in index order."""
    line = re.compile(rf"^\s*{name}_(\d+)\s*=\s*({NUMBER})\s*$")
    found = {}
    for text_line in text.splitlines():
        if not text_line.lstrip().startswith(f"{name}_"):
            continue
        match = line.match(text_line)
        if not match:
            raise MeasureError(f"unreadable line: {text_line.strip()!r}")
        index = int(match[1])
        if index in found:
            raise MeasureError(f"{name}_{index} is printed twice")
        found[index] = float(match[2])
    if sorted(found) != list(range(count)):
        raise MeasureError(f"expected {name}_0..{name}_{count - 1}, found {sorted(found)}")
    return _finite([found[index] for index in range(count)], name)


def read_frames(text, count):
    """The pixel frames frame_0..frame_{count-1}, each a dict of FRAME_FIELDS."""
    line = re.compile(r"^\s*frame_(\d+)\s*=\s*(.*)$")
    found = {}
    for text_line in text.splitlines():
        match = line.match(text_line)
        if not match:
            continue
        values = match[2].split()
        if len(values) != len(FRAME_FIELDS) or not all(re.fullmatch(NUMBER, value) for value in values):
            raise MeasureError(f"unreadable frame line: {text_line.strip()!r}")
        index = int(match[1])
        if index in found:
            raise MeasureError(f"frame_{index} is printed twice")
        found[index] = dict(zip(FRAME_FIELDS, _finite([float(value) for value in values], f"frame_{index}")))
    if sorted(found) != list(range(count)):
        raise MeasureError(f"expected frame_0..frame_{count - 1}, found {sorted(found)}")
    return [found[index] for index in range(count)]


def read_table(path, names):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name. The
    first column is the scale, and the others must be exactly names."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if header[1:] != list(names) or rows.shape[1] != len(names) + 1 or rows.shape[0] < 2:
        raise MeasureError(f"{path} holds {header} with {rows.shape}, not the scale and {list(names)}")
    _finite(rows, str(path))
    return {"scale": rows[:, 0], **{name: rows[:, index + 1] for index, name in enumerate(names)}}


def polynomial(x, y, reference, order=3):
    """Least-squares coefficients of y in powers of (x - reference), from the constant term up, and
    the largest residual of the fit."""
    x, y = _finite(x, "x"), _finite(y, "y")
    if len(x) != len(y) or len(x) < order + 2:
        raise MeasureError(f"{len(x)} and {len(y)} points are too few for order {order}")
    coefficients = np.polyfit(x - reference, y, order)[::-1]
    residual = np.max(np.abs(np.polyval(coefficients[::-1], x - reference) - y))
    return coefficients, residual


def evaluate(coefficients, x, reference):
    return np.polyval(np.asarray(coefficients)[::-1], np.asarray(x, dtype=float) - reference)


def pixel_parameters(frames, buffer, reference):
    """The CTIA, C1 and SH1, buffer lag and SH2 parameters from pixel frames, the first of them dark.

    OUT rises by gain * (I + dark current) * WINDOW, X moves from VCL by the clamp step plus the
    coupling times OUT's rise, Y lags the buffer's static transfer (coefficients about reference) by
    its time constant times X's slope, and HOLD is Y plus a step that depends on Y."""
    if len(frames) < 4 or frames[0]["current"] != 0:
        raise MeasureError("need a dark frame first and at least three lit frames")
    field = {name: np.array([frame[name] for frame in frames]) for name in FRAME_FIELDS}
    current = field["current"]
    if len(set(current)) != len(current):
        raise MeasureError("the frames' currents must differ")

    # CTIA
    rise = field["out_sample"] - field["out_open"]
    slope, intercept = np.polyfit(current, rise, 1)
    if slope <= 0:
        raise MeasureError(f"OUT falls with the photocurrent ({slope:.4g} V/A)")
    gain = slope / WINDOW
    dark_current = intercept / slope
    out_start = field["out_open"][0] - field["vref"][0] - gain * dark_current * BEFORE_RELEASE

    # C1, CATT AND SH1
    coupling, clamp_step = np.polyfit(rise, field["x_sample"] - field["vcl"], 1)

    # BUFFER LAG
    x_slope = coupling * gain * (current + dark_current)
    lag_error = evaluate(buffer, field["x_sample"], reference) - field["y_sample"]
    lit = current > 0
    lag = float(np.sum(x_slope[lit] * lag_error[lit]) / np.sum(x_slope[lit] ** 2))

    # SH2 STEP
    level = evaluate(buffer, reference, reference)
    step = field["hold_read"] - field["y_sample"]
    hold_step, hold_step_slope, hold_step_curvature = np.polyfit(field["y_sample"] - level, step, 2)[::-1]

    return {"ctia_gain": gain, "dark_current": dark_current, "out_start": out_start, "coupling_gain": coupling,
            "clamp_step": clamp_step, "buffer_lag": lag, "hold_step": hold_step, "hold_step_slope": hold_step_slope,
            "hold_step_curvature": hold_step_curvature}


def crossing(level, split):
    """The level at which split = OUTC - OUTR rises through zero, by linear interpolation. The sweep must
    start below and end above, and cross exactly once."""
    level, split = _finite(level, "level"), _finite(split, "split")
    if len(level) != len(split) or len(level) < 2 or np.any(np.diff(level) <= 0):
        raise MeasureError("the sweep's levels must rise, one split for each")
    above = split >= 0
    if above[0] or not above[-1]:
        raise MeasureError(f"OUTC - OUTR runs from {split[0]:.4g} to {split[-1]:.4g} V, so the trip is not inside the sweep")
    changes = np.flatnonzero(np.diff(above.astype(int)) != 0)
    if len(changes) != 1:
        raise MeasureError(f"OUTC - OUTR changes sign {len(changes)} times")
    index = changes[0]
    return float(level[index] - split[index] * (level[index + 1] - level[index]) / (split[index + 1] - split[index]))


def comparator_parameters(column_reset, column_full, trips):
    """Offset, slope, trim weights and rounding unit from trip points of the ramp (V). trips holds the
    codes 0, 32 + 2**b (b below 5), 32 and 63 at the reset level by code, "round" for code 32 with the
    rounding unit in, and "full" for code 32 at the full-scale level.

    The trip is the ramp level at which the decision turns, COL + offset - (trim shift) + round, and
    a set bit moves the comparator towards DOUT low, so its weight is the trip's fall."""
    needed = [0, 32, 63, 33, 34, 36, 40, 48, "round", "full"]
    missing = [key for key in needed if key not in trips]
    if missing:
        raise MeasureError(f"no trip point for {missing}")
    _finite(list(trips.values()), "trips")
    if not column_full > column_reset:
        raise MeasureError("the full-scale column must lie above the reset level")
    offset_reset = trips[32] - column_reset
    offset_full = trips["full"] - column_full
    slope = (offset_full - offset_reset) / (column_full - column_reset)
    weights = [trips[32] - trips[32 + (1 << bit)] for bit in range(5)] + [trips[0] - trips[32]]
    lsb = (trips[0] - trips[63]) / 63
    if lsb <= 0:
        raise MeasureError(f"code 0 trips at {trips[0]:.6g} V, not above code 63 at {trips[63]:.6g} V")
    figures = {"offset_v": offset_reset - slope * column_reset, "offset_slope": slope, "round_v": trips["round"] - trips[32]}
    figures |= {f"weight_{bit}": weight for bit, weight in enumerate(weights)}
    return figures, {"offset_reset": offset_reset, "offset_full": offset_full, "lsb": lsb}


def write_parameters(path, parameters):
    """The parameter file that the model's testbenches read, one "name = value" line each."""
    missing = [name for name in PARAMETERS if name not in parameters]
    extra = sorted(set(parameters) - set(PARAMETERS))
    if missing or extra:
        raise MeasureError(f"parameters missing {missing}, unknown {extra}")
    values = _finite([parameters[name] for name in PARAMETERS], "parameters")
    with open(path, "w") as stream:
        for name, value in zip(PARAMETERS, values):
            stream.write(f"{name} = {value:.12e}\n")


def read_parameters(path):
    """A parameter file written by write_parameters, every name exactly once."""
    found = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    for text_line in lines:
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", text_line)
        if not match or match[1] not in PARAMETERS or match[1] in found:
            raise MeasureError(f"{path}: unreadable, unknown or repeated line {text_line!r}")
        found[match[1]] = float(match[2])
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {missing}")
    return found


def worst_error(model, transistors):
    """The largest magnitude of model less transistors over the points, and its index."""
    model, transistors = _finite(model, "model"), _finite(transistors, "transistors")
    if model.shape != transistors.shape:
        raise MeasureError(f"{model.size} model points against {transistors.size} transistor points")
    error = np.abs(model - transistors)
    index = int(np.argmax(error))
    return float(error[index]), index


def residual(currents, levels):
    """Levels less their least-squares line over the currents."""
    currents, levels = _finite(currents, "currents"), _finite(levels, "levels")
    if currents.shape != levels.shape or len(levels) < 3:
        raise MeasureError("need at least three levels, one for each current")
    slope, offset = np.polyfit(currents, levels, 1)
    return levels - (slope * currents + offset)


def figure_text(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}"
