import subprocess
import sys

import numpy as np
import pytest

from measure.inl import MeasureError, inl_percent, read_points


def log_of(levels):
    return "\n".join(["ngspice banner", *(f"cds_{index} = {level:.9e}" for index, level in enumerate(levels)), "done"])


def test_straight_line_has_no_inl():
    levels = 0.05 + 0.062 * np.arange(10)
    assert inl_percent(levels) == pytest.approx(0.0, abs=1e-9)


def test_bow_of_known_size():
    # A parabola k*(k-9) deviates from its own fit by a known amount.
    index = np.arange(10)
    bow = index * (index - 9.0)
    slope, offset = np.polyfit(index, bow, 1)
    worst = np.max(np.abs(bow - slope * index - offset))
    levels = 0.5 * index / 9 + 1e-3 * bow / worst
    assert inl_percent(levels) == pytest.approx(0.2, rel=1e-6)


def test_scale_and_sign_of_the_swing():
    index = np.arange(10)
    levels = 0.3 * index / 9 + np.where(index == 4, 0.003, 0.0)
    rising = inl_percent(levels)
    assert inl_percent(-levels) == pytest.approx(rising)
    assert inl_percent(2 * levels) == pytest.approx(rising)
    assert 0.8 < rising < 1.0


def test_worst_point_in_either_order():
    index = np.arange(10)
    base = 0.3 * index / 9
    early = base + np.where(index == 2, 0.004, 0.0) + np.where(index == 7, 0.001, 0.0)
    late = base + np.where(index == 2, 0.001, 0.0) + np.where(index == 7, 0.004, 0.0)
    assert inl_percent(early) == pytest.approx(inl_percent(late), rel=0.05)
    assert inl_percent(early) > inl_percent(base + np.where(index == 7, 0.001, 0.0)) * 2


def test_points_are_read_in_index_order():
    levels = [0.1 * index for index in range(10)]
    text = "\n".join(f"cds_{index} = {levels[index]}" for index in reversed(range(10)))
    assert list(read_points(text)) == pytest.approx(levels)


@pytest.mark.parametrize("text", [
    "",
    log_of(range(9)),
    log_of(range(10)) + "\ncds_3 = 0.3",
    log_of(range(10)).replace("cds_5 = 5", "cds_5 = five"),
    log_of(range(10)) + "\ncds_12 = 1.0",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        read_points(text)


def test_flat_sweep_fails():
    with pytest.raises(MeasureError):
        inl_percent(np.full(10, 0.2))


def test_command_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.inl"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert result.returncode != 0


def test_command_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text(log_of(0.01 + 0.05 * np.arange(10)))
    result = subprocess.run([sys.executable, "-m", "measure.inl"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert result.returncode == 0
    assert "inl_pct = 0.0000" in result.stdout
