import math
import re
from pathlib import Path

import numpy as np

from measure.runlog import NUMBER
from measure.seeds import SeedError, read_run

LIMIT_MV = 1.5
SEED_FIGURES = ("code", "pretrim_mv", "span_low_mv", "span_high_mv", "lsb_mv", "residual_reset_mv",
                "residual_fs_mv", "col_reset_v", "col_fs_v")
# The per-column parameters drawn together, so that their correlations over the seeds are kept.
DRAWN = ("pretrim_v", "slope", "span_low_v", "span_high_v")
COLUMN_LINE = re.compile(rf"^column (?P<index>\d+) code (?P<code>\d+) done (?P<done>\d+) round (?P<round>[01xz]) "
                         rf"cal (?P<cal>[01xz]) residual_reset (?P<reset>{NUMBER}) residual_fs (?P<full>{NUMBER})\s*$")
COLUMN_FAILED = re.compile(r"^column (?P<index>\d+) failed: (?P<reason>.+)$")


class SpreadError(Exception):
    pass


# SEED RUNS
def read_seed(folder):
    """The figures that one offset run printed, or the reason it gave none."""
    try:
        return read_run(folder, SEED_FIGURES)
    except SeedError as error:
        raise SpreadError(str(error)) from None


def read_corner(folder, corner, seeds):
    """Each seed's figures, in seed order, and the seeds that stopped with their reasons."""
    runs = Path(folder) / "spec" / "offset"
    if not runs.is_dir():
        raise SpreadError(f"{runs} is missing: the {seeds}-seed offset runs of `make offset-seeds` at {corner} "
                          "must be there first")
    found = {}
    failed = {}
    for seed in range(1, seeds + 1):
        figures, failure = read_seed(runs / f"{corner}_sample_{seed}")
        if failure is None:
            found[seed] = figures
        else:
            failed[seed] = failure
    if len(found) < 2:
        raise SpreadError(f"{runs} holds {len(found)} finished seeds of {corner}, too few for a spread")
    return found, failed


def seed_parameters(figures):
    """One seed's comparator as the model takes it: the offset at code 32 at the reset level, its change
    per volt of column level, the shift of bit 5 and the shift of bits 0 to 4 together, in V."""
    rise = figures["col_fs_v"] - figures["col_reset_v"]
    if not rise > 0.05:
        raise SpreadError(f"the full-scale column lies {rise:.3f} V above the reset level, too close for a slope")
    if not (figures["span_low_mv"] > 0 and figures["span_high_mv"] > 0):
        raise SpreadError("a trim excursion is not positive")
    return {
        "pretrim_v": 1e-3 * figures["pretrim_mv"],
        "slope": 1e-3 * (figures["residual_fs_mv"] - figures["residual_reset_mv"]) / rise,
        "span_low_v": 1e-3 * figures["span_low_mv"],
        "span_high_v": 1e-3 * figures["span_high_mv"],
    }


def fit(seeds):
    """Mean and covariance of the drawn parameters over the seeds, and the mean column levels."""
    rows = np.array([[seed_parameters(figures)[name] for name in DRAWN] for figures in seeds.values()])
    return {
        "mean": rows.mean(axis=0),
        "covariance": np.cov(rows, rowvar=False),
        "col_reset_v": float(np.mean([figures["col_reset_v"] for figures in seeds.values()])),
        "col_fs_v": float(np.mean([figures["col_fs_v"] for figures in seeds.values()])),
        "seeds": len(rows),
    }


def draw(spread, columns, rng):
    """Columns drawn from a normal distribution with the seeds' mean and covariance."""
    rows = rng.multivariate_normal(spread["mean"], spread["covariance"], size=columns, method="eigh")
    return [dict(zip(DRAWN, row), col_reset_v=spread["col_reset_v"], col_fs_v=spread["col_fs_v"]) for row in rows]


# MODEL COLUMNS
def model_line(column):
    """One column of the model bench: levels, offset_v at column 0, slope, the six weights and the
    rounding unit. Bits 0 to 4 share their measured excursion in binary ratio, and the rounding unit
    is half the mean step, as one full unit moved between the loads."""
    offset_v = column["pretrim_v"] - column["slope"] * column["col_reset_v"]
    weights = [column["span_high_v"] * 2**bit / 31 for bit in range(5)] + [column["span_low_v"]]
    round_v = (column["span_low_v"] + column["span_high_v"]) / 126
    values = [column["col_reset_v"], column["col_fs_v"], offset_v, column["slope"], *weights, round_v]
    return " ".join(f"{value:.9e}" for value in values)


def read_columns(log, columns):
    """Each column's code and residuals (V) from the model bench's log. A column that printed a failure
    or nothing is returned with its reason, and a garbled column line stops the reading."""
    found = {}
    total = None
    for line in log.splitlines():
        if not line.startswith("column"):
            continue
        ended = re.fullmatch(r"columns = (\d+)\s*", line)
        if ended:
            total = int(ended[1])
            continue
        match = COLUMN_LINE.match(line)
        failed = COLUMN_FAILED.match(line)
        if match:
            index = int(match["index"])
            if match["round"] != "0" or match["cal"] != "0":
                result = {"failure": f"ROUND {match['round']} and CAL {match['cal']} after CAL_DONE"}
            else:
                result = {"code": int(match["code"]), "done": int(match["done"]),
                          "reset_v": float(match["reset"]), "full_v": float(match["full"])}
        elif failed:
            index = int(failed["index"])
            result = {"failure": failed["reason"]}
        else:
            raise SpreadError(f"the model bench printed a line that cannot be read: {line!r}")
        if index in found or index >= columns:
            raise SpreadError(f"the model bench printed column {index} twice or out of range")
        found[index] = result
    if total != columns:
        raise SpreadError(f"the model bench did not end with columns = {columns}")
    for index in range(columns):
        found.setdefault(index, {"failure": "no result printed"})
    return [found[index] for index in range(columns)]


# SUMMARY
def worst_residual_v(result):
    return max(abs(result["reset_v"]), abs(result["full_v"]))


def summary(columns, results):
    """Counts, the worst column and the share over the limit. A failed column counts as over."""
    if not results or len(columns) != len(results):
        raise SpreadError("the columns and their results do not match")
    finished = [index for index, result in enumerate(results) if "failure" not in result]
    failed = [index for index, result in enumerate(results) if "failure" in result]
    over = [index for index in finished if 1e3 * worst_residual_v(results[index]) > LIMIT_MV] + failed
    worst = max(finished, key=lambda index: worst_residual_v(results[index])) if finished else None
    pretrim = np.array([column["pretrim_v"] for column in columns])
    return {
        "columns": len(results),
        "failed": failed,
        "over": sorted(over),
        "share_over": len(over) / len(results),
        "worst": worst,
        "worst_mv": 1e3 * worst_residual_v(results[worst]) if worst is not None else math.nan,
        "pretrim_sigma_mv": 1e3 * float(np.std(pretrim, ddof=1)) if len(pretrim) > 1 else math.nan,
        "codes_at_ends": sum(1 for index in finished if results[index]["code"] in (0, 63)),
        "latest_done": max((results[index]["done"] for index in finished), default=-1),
    }


def agreement(seeds, results):
    """The model on each seed's own parameters against that seed's transistor run: codes that agree,
    the largest residual difference (mV) at either level and the largest code difference."""
    if len(seeds) != len(results):
        raise SpreadError("the seeds and their model results do not match")
    same = 0
    difference = 0.0
    code_difference = 0
    for figures, result in zip(seeds.values(), results):
        if "failure" in result:
            raise SpreadError(f"the model column of a seed failed: {result['failure']}")
        same += result["code"] == int(figures["code"])
        code_difference = max(code_difference, abs(result["code"] - int(figures["code"])))
        difference = max(difference, abs(1e3 * result["reset_v"] - figures["residual_reset_mv"]),
                         abs(1e3 * result["full_v"] - figures["residual_fs_mv"]))
    return same, difference, code_difference
