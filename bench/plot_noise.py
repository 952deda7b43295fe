import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.runlog import MeasureError, read_figures  # noqa: E402

# The high end of the bracket on the first sample's filtering, as the noise row takes it.
TERMS = {"ctia_mv": "CTIA, twice sampled", "shunt_leak_mv": "detector shunt and IN leakage",
         "sh1_ktc_mv": "SH1 kT/C on X", "buffer_sh2_mv": "buffer and SH2 kT/C",
         "follower_column_mv": "follower and column source", "hold_leak_mv": "C2 leakage"}
TOTAL = "read_mv"


def main():
    parser = argparse.ArgumentParser(description="The noise bench's terms at each corner as a PNG")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the noise bench's run folder at that corner")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args()

    corners = {}
    for run in options.runs:
        corner, _, folder = run.partition("=")
        log = Path(folder) / "command.log"
        if not folder or not log.is_file():
            raise MeasureError(f"{log} is missing")
        corners[corner] = read_figures(log.read_text(errors="replace"), [*TERMS, TOTAL])

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    positions = np.arange(len(TERMS) + 1)
    width = 0.8 / len(corners)
    for index, (corner, figures) in enumerate(corners.items()):
        values = [figures[name] for name in TERMS] + [figures[TOTAL]]
        axis.barh(positions + index * width, values, height=width, label=f"{corner} ({figures[TOTAL]:.3f} mV)")
    axis.set_yticks(positions + width * (len(corners) - 1) / 2, [*TERMS.values(), "read noise, root sum square"], fontsize=8)
    axis.invert_yaxis()
    axis.set_xlabel("mV rms on the column, 85 C")
    axis.legend(fontsize=8)
    axis.grid(axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
