import re
import sys

import numpy as np

from measure.runlog import NUMBER, MeasureError, read_log, run_folder

POINTS = 10
STEP_NA = 0.5
LINE = re.compile(rf"^\s*cds_(\d+)\s*=\s*({NUMBER})\s*$")


def read_points(text):
    """The column CDS levels cds_0..cds_9 (V), each printed exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("cds_"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"unreadable line: {line.strip()!r}")
        index = int(match[1])
        if index in found:
            raise MeasureError(f"cds_{index} is printed twice")
        found[index] = float(match[2])
    missing = [index for index in range(POINTS) if index not in found]
    if missing or len(found) != POINTS:
        raise MeasureError(f"expected cds_0..cds_{POINTS - 1}, missing {missing}, extra {sorted(set(found) - set(range(POINTS)))}")
    return np.array([found[index] for index in range(POINTS)])


def inl_percent(levels, currents=None):
    """Largest deviation from the least-squares line, as a share of the first-to-last swing."""
    levels = np.asarray(levels, dtype=float)
    currents = STEP_NA * np.arange(len(levels)) if currents is None else np.asarray(currents, dtype=float)
    if len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise MeasureError("need at least three finite levels")
    swing = levels[-1] - levels[0]
    if swing == 0:
        raise MeasureError("the sweep has no swing")
    slope, offset = np.polyfit(currents, levels, 1)
    deviation = levels - (slope * currents + offset)
    return 100.0 * np.max(np.abs(deviation)) / abs(swing)


def main():
    levels = read_points(read_log(run_folder()))
    print(f"inl_pct = {inl_percent(levels):.4f}")
    print(f"swing_v = {levels[-1] - levels[0]:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"inl: {error}", file=sys.stderr)
        sys.exit(1)
