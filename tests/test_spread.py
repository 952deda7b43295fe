import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.spread import (SpreadError, agreement, draw, fit, model_line, read_columns, read_corner, read_seed,
                            seed_parameters, summary)

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "offset_spread.py"
spec = importlib.util.spec_from_file_location("offset_spread", SCRIPT)
offset_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_spread)

SEED = {"code": 26, "pretrim_mv": 2.0, "span_low_mv": 38.4, "span_high_mv": 37.2, "lsb_mv": 1.2,
        "residual_reset_mv": 0.1, "residual_fs_mv": 0.4, "col_reset_v": 0.2, "col_fs_v": 0.5}


def write_seed(root, corner, seed, figures=None, text=None):
    folder = root / "spec" / "offset" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    if text is None:
        text = "".join(f"{name} = {value:.6g}\n" for name, value in (figures or SEED).items())
    (folder / "command.log").write_text("settled_tail_us = 0.41\n" + text)


def column(pretrim_v, index=0):
    return {"pretrim_v": pretrim_v, "slope": 0.0, "span_low_v": 0.0384, "span_high_v": 0.0372,
            "col_reset_v": 0.2, "col_fs_v": 0.5}


# SEED RUNS
def test_seed_read(tmp_path):
    write_seed(tmp_path, "tt", 1)
    figures, failure = read_seed(tmp_path / "spec" / "offset" / "tt_sample_1")
    assert failure is None
    assert figures["pretrim_mv"] == pytest.approx(2.0)
    assert figures["code"] == 26


@pytest.mark.parametrize("text", ["code = 26\n", "".join(f"{name} = {'nan' if name == 'lsb_mv' else value}\n"
                                                         for name, value in SEED.items()),
                                  "".join(f"{name} = {'1.2.3' if name == 'code' else value}\n"
                                          for name, value in SEED.items())])
def test_garbled_seed_fails(tmp_path, text):
    write_seed(tmp_path, "tt", 1, text=text)
    with pytest.raises(SpreadError):
        read_seed(tmp_path / "spec" / "offset" / "tt_sample_1")


def test_stopped_seed_is_kept_as_failed(tmp_path):
    write_seed(tmp_path, "tt", 1)
    write_seed(tmp_path, "tt", 2, text="offset bench failed: CAL_DONE is still low at 1.50 us\n")
    write_seed(tmp_path, "tt", 3, SEED | {"pretrim_mv": -3.0})
    found, failed = read_corner(tmp_path, "tt", 3)
    assert sorted(found) == [1, 3]
    assert failed == {2: "CAL_DONE is still low at 1.50 us"}


def test_missing_runs_fail_plainly(tmp_path):
    with pytest.raises(SpreadError, match="make offset-seeds"):
        read_corner(tmp_path, "tt", 40)
    write_seed(tmp_path, "tt", 1)
    with pytest.raises(SpreadError, match="command.log is missing"):
        read_corner(tmp_path, "tt", 2)


def test_seed_parameters_and_sign():
    found = seed_parameters(SEED)
    assert found["pretrim_v"] == pytest.approx(2.0e-3)
    assert found["slope"] == pytest.approx(1.0e-3)
    assert found["span_low_v"] == pytest.approx(38.4e-3)
    swapped = seed_parameters(SEED | {"residual_reset_mv": 0.4, "residual_fs_mv": 0.1})
    assert swapped["slope"] == pytest.approx(-1.0e-3)
    with pytest.raises(SpreadError):
        seed_parameters(SEED | {"col_fs_v": 0.2})


def test_fit_and_draw_follow_the_seeds():
    rng = np.random.default_rng(1)
    seeds = {seed: SEED | {"pretrim_mv": value, "span_low_mv": 38.4 + 0.1 * value}
             for seed, value in enumerate(rng.normal(1.0, 4.0, 400), 1)}
    fitted = fit(seeds)
    assert fitted["mean"][0] == pytest.approx(1.0e-3, abs=0.5e-3)
    drawn = draw(fitted, 4000, np.random.default_rng(2))
    pretrim = np.array([item["pretrim_v"] for item in drawn])
    low = np.array([item["span_low_v"] for item in drawn])
    assert np.std(pretrim) == pytest.approx(4.0e-3, rel=0.1)
    assert np.corrcoef(pretrim, low)[0, 1] == pytest.approx(1.0, abs=0.01)
    again = draw(fitted, 4000, np.random.default_rng(2))
    assert again[17]["pretrim_v"] == drawn[17]["pretrim_v"]


def test_model_line():
    values = [float(word) for word in model_line(column(2.0e-3) | {"slope": 1.0e-3}).split()]
    assert values[:2] == [0.2, 0.5]
    assert values[2] == pytest.approx(2.0e-3 - 0.2e-3)
    assert values[3] == pytest.approx(1.0e-3)
    assert values[4] == pytest.approx(37.2e-3 / 31)
    assert values[8] == pytest.approx(16 * 37.2e-3 / 31)
    assert values[9] == pytest.approx(38.4e-3)
    assert values[10] == pytest.approx(75.6e-3 / 126)


# MODEL BENCH LOG
LOG = """column 0 code 33 done 14 round 0 cal 0 residual_reset -4.0e-04 residual_fs 1.2e-04
column 2 failed: CAL_DONE not high within 40 clocks
column 1 code 0 done 14 round 0 cal 0 residual_reset -9.16e-03 residual_fs -8.64e-03
columns = 3
"""


def test_columns_read():
    found = read_columns(LOG, 3)
    assert found[0] == {"code": 33, "done": 14, "reset_v": pytest.approx(-4.0e-4), "full_v": pytest.approx(1.2e-4)}
    assert found[1]["code"] == 0
    assert found[2] == {"failure": "CAL_DONE not high within 40 clocks"}
    assert read_columns(LOG.replace("column 2 failed: CAL_DONE not high within 40 clocks\n", ""), 3)[2] == \
        {"failure": "no result printed"}
    assert "failure" in read_columns(LOG.replace("round 0 cal 0 residual_reset -9", "round 1 cal 0 residual_reset -9"), 3)[1]


@pytest.mark.parametrize("log", [LOG.replace("columns = 3\n", ""), LOG.replace("code 33", "code thirty"),
                                 LOG + "column 0 code 33 done 14 round 0 cal 0 residual_reset 0 residual_fs 0\n"])
def test_garbled_columns_fail(log):
    with pytest.raises(SpreadError):
        read_columns(log, 3)


# SUMMARY
def result(reset_mv, full_mv, code=32):
    return {"code": code, "done": 14, "reset_v": 1e-3 * reset_mv, "full_v": 1e-3 * full_mv}


def test_worst_and_share_in_both_orders():
    columns = [column(1e-3), column(-9e-3), column(2e-3), column(0.0)]
    results = [result(0.3, -0.2), result(-0.4, -1.7, code=24), result(1.2, 0.1), {"failure": "no result printed"}]
    found = summary(columns, results)
    assert found["worst"] == 1 and found["worst_mv"] == pytest.approx(1.7)
    assert found["over"] == [1, 3] and found["share_over"] == pytest.approx(0.5)
    assert found["failed"] == [3]
    reversed_found = summary(columns[::-1], results[::-1])
    assert reversed_found["worst"] == 2 and reversed_found["worst_mv"] == pytest.approx(1.7)
    flipped = summary(columns[:3], [result(1.6, 0.2), result(0.1, 0.1), result(-0.2, 1.55)])
    assert flipped["worst"] == 0 and flipped["over"] == [0, 2]


def test_agreement():
    seeds = {1: SEED, 2: SEED | {"code": 30, "residual_reset_mv": -0.5, "residual_fs_mv": -0.2}}
    same, difference, code_difference = agreement(seeds, [result(0.1, 0.4, code=26), result(0.3, 0.1, code=28)])
    assert same == 1
    assert difference == pytest.approx(0.8)
    assert code_difference == 2
    with pytest.raises(SpreadError):
        agreement(seeds, [result(0.1, 0.4), {"failure": "no result printed"}])


# MODEL BENCH IN ICARUS
def test_model_columns_calibrate(tmp_path):
    """0.8 mV of offset at the reset level with a 1.2 mV step lands on code 33 and leaves -0.4 mV,
    and the offset's rise of 2 mV/V over 0.3 V adds 0.6 mV at full scale. Offsets beyond the range
    saturate at 0 and 63."""
    lines = []
    for pretrim in (0.8e-3, -0.8e-3, 60e-3, -60e-3):
        lines.append(model_line({"pretrim_v": pretrim, "slope": 2e-3, "span_low_v": 32 * 1.2e-3,
                                 "span_high_v": 31 * 1.2e-3, "col_reset_v": 0.2, "col_fs_v": 0.5}))
    found = offset_spread.simulate(tmp_path, "known", lines)
    assert [item["code"] for item in found] == [33, 31, 63, 0]
    assert found[0]["reset_v"] == pytest.approx(-0.4e-3, abs=1e-6)
    assert found[0]["full_v"] == pytest.approx(0.2e-3, abs=1e-6)
    assert found[1]["reset_v"] == pytest.approx(0.4e-3, abs=1e-6)
    assert found[2]["reset_v"] == pytest.approx(60e-3 - 31 * 1.2e-3, abs=1e-6)
