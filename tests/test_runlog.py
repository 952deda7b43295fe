import pytest

from bench.plot_trim import read_transfer
from measure.runlog import MeasureError, read_figures


def test_figures_by_name():
    text = "noise tt: banner\nctia_mv = 0.3732\nread_mv = 5.101e-1\nother = 7\n"
    assert read_figures(text, ["ctia_mv", "read_mv"]) == {"ctia_mv": 0.3732, "read_mv": 0.5101}


def test_every_figure_without_names():
    assert read_figures("banner\nlsb_mv = 1.2\nnot = a number\nround_mv = -0.58") == {"lsb_mv": 1.2, "round_mv": -0.58}
    with pytest.raises(MeasureError, match="twice"):
        read_figures("a = 1\nb = 2\na = 3")


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="read_mv"):
        read_figures("ctia_mv = 0.3\n", ["ctia_mv", "read_mv"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        read_figures("ctia_mv = 0.3\nread_mv = nan\n", ["ctia_mv", "read_mv"])


def test_figure_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        read_figures("read_mv = 0.5\nread_mv = 0.6\n", ["read_mv"])


def test_trim_transfer(tmp_path):
    path = tmp_path / "trim_transfer.txt"
    path.write_text(" ".join(f"{1e-7 * (code - 32):.6g}" for code in range(64)) + "\n")
    current = read_transfer(path)
    assert current[0] == pytest.approx(-3.2e-6)
    assert current[63] == pytest.approx(3.1e-6)


def test_short_or_missing_trim_transfer_fails(tmp_path):
    path = tmp_path / "trim_transfer.txt"
    path.write_text("1e-9 2e-9\n")
    with pytest.raises(MeasureError, match="64 numbers"):
        read_transfer(path)
    with pytest.raises(MeasureError, match="missing"):
        read_transfer(tmp_path / "absent.txt")
