import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.runlog import NUMBER, MeasureError  # noqa: E402

CODES = 64


def read_transfer(path):
    """The trim array's current difference at each code (A), as the trim bench echoes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    fields = path.read_text().split()
    if len(fields) != CODES or not all(re.fullmatch(NUMBER, field) for field in fields):
        raise MeasureError(f"{path} does not hold {CODES} numbers")
    return np.array([float(field) for field in fields])


def main():
    parser = argparse.ArgumentParser(description="The trim array's transfer and code steps at each corner as a PNG")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the trim bench's run folder at that corner")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args()

    figure, (transfer, steps) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    codes = np.arange(CODES)
    for run in options.runs:
        corner, _, folder = run.partition("=")
        current = read_transfer(Path(folder) / "trim_transfer.txt")
        lsb = (current[-1] - current[0]) / (CODES - 1)
        transfer.plot(codes, 1e9 * (current - current[32]), label=f"{corner} (LSB {1e9 * lsb:.1f} nA)")
        steps.plot(codes[1:], np.diff(current) / lsb - 1, marker=".", linewidth=0.6, label=corner)
    transfer.set_xlabel("trim code")
    transfer.set_ylabel("current into OUTC less OUTR,\nfrom code 32 (nA)", fontsize=8)
    transfer.legend(fontsize=7)
    steps.set_xlabel("upper code of the step")
    steps.set_ylabel("step less one LSB (LSB)", fontsize=8)
    steps.legend(fontsize=7)
    for axis in (transfer, steps):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_trim: {error}", file=sys.stderr)
        sys.exit(1)
