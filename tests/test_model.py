import numpy as np
import pytest

from measure import model
from measure.runlog import MeasureError


def frame_line(index, values):
    return f"frame_{index} = " + " ".join(f"{value:.9e}" for value in values)


def synthetic_frames(gain=80e12, dark=-10e-12, coupling=0.45, clamp=3e-3, lag=10e-9, buffer=(0.73, 0.98, 0.0, 0.0),
                     steps=(-13e-3, 11e-3, 20e-3)):
    """Frames whose nodes follow the model's equations exactly, with the buffer's polynomial about 0.72 V."""
    frames = []
    for current in (0.0, 1.25e-9, 2.75e-9, 4.25e-9):
        out_open = 0.4 + 0.07 + gain * (current + dark) * model.BEFORE_RELEASE
        rise = gain * (current + dark) * model.WINDOW
        x_sample = 0.72 + clamp + coupling * rise
        y_sample = model.evaluate(buffer, x_sample, 0.72) - lag * coupling * gain * (current + dark)
        d = y_sample - buffer[0]
        hold = y_sample + steps[0] + steps[1] * d + steps[2] * d * d
        frames.append(dict(zip(model.FRAME_FIELDS, (current, 0.4, 0.72, out_open, 0.72, out_open + rise, x_sample,
                                                     y_sample, hold, 0.3))))
    return frames


def test_pixel_parameters_recover_known_values():
    buffer = (0.73, 0.98, 0.002, 0.0)
    found = model.pixel_parameters(synthetic_frames(buffer=buffer), buffer, 0.72)
    assert found["ctia_gain"] == pytest.approx(80e12, rel=1e-9)
    assert found["dark_current"] == pytest.approx(-10e-12, rel=1e-6)
    assert found["out_start"] == pytest.approx(0.07, abs=1e-9)
    assert found["coupling_gain"] == pytest.approx(0.45, rel=1e-9)
    assert found["clamp_step"] == pytest.approx(3e-3, rel=1e-6)
    assert found["buffer_lag"] == pytest.approx(10e-9, rel=1e-6)
    assert found["hold_step"] == pytest.approx(-13e-3, rel=1e-6)
    assert found["hold_step_slope"] == pytest.approx(11e-3, rel=1e-6)
    assert found["hold_step_curvature"] == pytest.approx(20e-3, rel=1e-5)


def test_pixel_parameters_keep_signs():
    found = model.pixel_parameters(synthetic_frames(coupling=0.9, clamp=-3e-3, lag=-5e-9), (0.73, 0.98, 0.0, 0.0), 0.72)
    assert found["coupling_gain"] == pytest.approx(0.9, rel=1e-9)
    assert found["clamp_step"] == pytest.approx(-3e-3, rel=1e-6)
    assert found["buffer_lag"] == pytest.approx(-5e-9, rel=1e-6)


def test_pixel_parameters_refuse_a_falling_integrator_and_a_missing_dark_frame():
    frames = synthetic_frames(gain=-80e12)
    with pytest.raises(MeasureError):
        model.pixel_parameters(frames, (0.73, 0.98, 0.0, 0.0), 0.72)
    with pytest.raises(MeasureError):
        model.pixel_parameters(synthetic_frames()[1:], (0.73, 0.98, 0.0, 0.0), 0.72)


def test_polynomial_about_a_reference():
    x = np.linspace(0.6, 1.3, 50)
    y = 0.73 + 0.98 * (x - 0.72) + 0.05 * (x - 0.72) ** 2 - 0.02 * (x - 0.72) ** 3
    coefficients, worst = model.polynomial(x, y, 0.72)
    assert coefficients == pytest.approx([0.73, 0.98, 0.05, -0.02], abs=1e-9)
    assert worst < 1e-12
    assert model.evaluate(coefficients, 1.0, 0.72) == pytest.approx(0.73 + 0.98 * 0.28 + 0.05 * 0.28 ** 2 - 0.02 * 0.28 ** 3)


def test_crossing_interpolates_and_keeps_its_direction():
    level = np.linspace(0.15, 0.30, 151)
    assert model.crossing(level, 5.0 * (level - 0.2234)) == pytest.approx(0.2234, abs=1e-9)
    with pytest.raises(MeasureError):
        model.crossing(level, -5.0 * (level - 0.2234))


@pytest.mark.parametrize("split", [
    np.full(20, -0.1),
    np.full(20, 0.1),
    np.array([-1, 1, -1, 1] * 5, dtype=float),
    np.array([-1.0] * 10 + [np.nan] + [1.0] * 9),
])
def test_crossing_outside_or_repeated_fails(split):
    with pytest.raises(MeasureError):
        model.crossing(np.linspace(0.1, 0.3, len(split)), split)


def trips_for(offset=-0.5e-3, lsb=1.2e-3, round_v=0.6e-3, slope=2e-3, reset=0.23, full=0.48):
    weights = [lsb * (1 << bit) for bit in range(6)]

    def trip(code, column=reset, round_in=0):
        shift = sum(weights[bit] for bit in range(6) if code >> bit & 1) - weights[5]
        return column + offset + slope * (column - reset) - shift + round_in * round_v

    trips = {code: trip(code) for code in (0, 32, 63, 33, 34, 36, 40, 48)}
    trips |= {"round": trip(32, round_in=1), "full": trip(32, column=full)}
    return trips


def test_comparator_parameters_recover_weights_and_signs():
    found, levels = model.comparator_parameters(0.23, 0.48, trips_for())
    assert [found[f"weight_{bit}"] for bit in range(6)] == pytest.approx([1.2e-3 * (1 << bit) for bit in range(6)])
    assert levels["lsb"] == pytest.approx(1.2e-3)
    assert found["round_v"] == pytest.approx(0.6e-3)
    assert found["offset_slope"] == pytest.approx(2e-3)
    assert levels["offset_reset"] == pytest.approx(-0.5e-3)
    assert found["offset_v"] + found["offset_slope"] * 0.23 == pytest.approx(-0.5e-3)
    flipped, _ = model.comparator_parameters(0.23, 0.48, trips_for(offset=0.5e-3, round_v=-0.6e-3))
    assert flipped["round_v"] == pytest.approx(-0.6e-3)
    assert flipped["offset_v"] + flipped["offset_slope"] * 0.23 == pytest.approx(0.5e-3)


def test_comparator_parameters_refuse_a_reversed_trim_or_a_missing_code():
    with pytest.raises(MeasureError):
        model.comparator_parameters(0.23, 0.48, trips_for(lsb=-1.2e-3))
    trips = trips_for()
    del trips[36]
    with pytest.raises(MeasureError):
        model.comparator_parameters(0.23, 0.48, trips)


def test_worst_error_in_either_order():
    transistors = np.linspace(0.0, 0.26, 10)
    early = transistors + np.where(np.arange(10) == 2, -3e-3, 0.0) + np.where(np.arange(10) == 7, 1e-3, 0.0)
    late = transistors + np.where(np.arange(10) == 2, 1e-3, 0.0) + np.where(np.arange(10) == 7, -3e-3, 0.0)
    assert model.worst_error(early, transistors) == (pytest.approx(3e-3), 2)
    assert model.worst_error(late, transistors) == (pytest.approx(3e-3), 7)
    assert model.worst_error(2 * transistors, transistors)[0] == pytest.approx(0.26)


@pytest.mark.parametrize("model_points", [np.zeros(9), np.array([0.0] * 9 + [np.nan])])
def test_worst_error_of_unequal_or_broken_sweeps_fails(model_points):
    with pytest.raises(MeasureError):
        model.worst_error(model_points, np.zeros(10))


def test_residual_of_a_bow():
    currents = np.linspace(0, 4.5e-9, 91)
    bow = 1e-3 * (currents / 4.5e-9) ** 2
    curve = model.residual(currents, 0.05 + 6e7 * currents + bow)
    assert curve == pytest.approx(model.residual(currents, bow), abs=1e-12)
    assert curve[0] > 0 and curve[45] < 0 and curve[-1] > 0
    assert np.max(curve) - np.min(curve) == pytest.approx(1e-3 * (1 / 6 + 1 / 12), rel=0.02)


def test_series_and_frames_are_read_strictly():
    text = "banner\n" + "\n".join(f"cds_{index} = {0.01 * index:.6e}" for index in reversed(range(4)))
    assert list(model.read_series(text, "cds", 4)) == pytest.approx([0.0, 0.01, 0.02, 0.03])
    for broken in (text + "\ncds_2 = 0.5", text.replace("cds_1 = 1.000000e-02", "cds_1 = one"), text + "\ncds_9 = 1"):
        with pytest.raises(MeasureError):
            model.read_series(broken, "cds", 4)
    frames = synthetic_frames()
    lines = "\n".join(frame_line(index, frame.values()) for index, frame in enumerate(frames))
    assert model.read_frames(lines, 4)[2]["current"] == pytest.approx(2.75e-9)
    with pytest.raises(MeasureError):
        model.read_frames(lines.replace(frame_line(1, frames[1].values()), frame_line(1, list(frames[1].values())[:-1])), 4)
    with pytest.raises(MeasureError):
        model.read_frames(lines.replace("frame_3 = 4.25", "frame_3 = nan", 1), 4)
    with pytest.raises(MeasureError):
        model.read_frames(lines, 5)


def test_table_header_and_parameter_file(tmp_path):
    table = tmp_path / "transfer.data"
    table.write_text(" v-sweep v(a) v(b)\n 1 2 3\n 2 4 6\n")
    assert list(model.read_table(table, ["v(a)", "v(b)"])["v(b)"]) == [3, 6]
    with pytest.raises(MeasureError):
        model.read_table(table, ["v(b)", "v(a)"])
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "absent.data", ["v(a)"])
    parameters = {name: 1.0 for name in model.PARAMETERS}
    model.write_parameters(tmp_path / "model.par", parameters)
    assert len((tmp_path / "model.par").read_text().splitlines()) == len(model.PARAMETERS)
    del parameters["round_v"]
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "model.par", parameters)


def test_parameter_file_reads_back_strictly(tmp_path):
    parameters = {name: 0.5 * index - 3 for index, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "model.par"
    model.write_parameters(path, parameters)
    assert model.read_parameters(path) == pytest.approx(parameters)
    text = path.read_text()
    for broken in (text + "round_v = 1\n", text.replace("round_v", "rounding"), text.replace("= -3.0", "= three"),
                   "\n".join(text.splitlines()[1:])):
        path.write_text(broken)
        with pytest.raises(MeasureError):
            model.read_parameters(path)
