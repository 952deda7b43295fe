import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.channel import MeasureError, read_trace  # noqa: E402

RUN = "build/signoff/teapix.sim.channel/spec/channel/tt/channel.data"
PHASES = ("rst", "fb", "sh1", "sh2", "rsel")
PIXEL = ("v(xdut.xpixel.out)", "v(xdut.xpixel.x)")


def trim_code(trace):
    half = np.max(trace["v(vdd)"]) / 2
    return sum((trace[f"v(l_trim{bit})"] > half).astype(int) << bit for bit in range(6))


def plot(trace, path):
    time = trace["time"] * 1e6
    vdd = np.max(trace["v(vdd)"])
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(9, 6), dpi=100,
                                gridspec_kw={"height_ratios": [1.2, 1.2, 1.3, 1.6, 0.6]})

    # POWER-UP AND CALIBRATION
    axes[0].plot(time, trace["v(vdd)"], label="VDD")
    axes[0].plot(time, trace["v(rst_n)"], label="rst_n")
    axes[0].plot(time, trace["v(cal_done)"], label="CAL_DONE")
    axes[0].set_ylabel("V")
    code = axes[0].twinx()
    code.step(time, trim_code(trace), where="post", color="black", linewidth=0.8, label="trim code")
    code.set_ylim(0, 64)
    code.set_ylabel("code")
    axes[0].legend(loc="lower right", fontsize=7, ncol=3)
    code.legend(loc="center right", fontsize=7)

    # PIXEL PHASES
    for offset, name in enumerate(reversed(PHASES)):
        axes[1].plot(time, trace[f"v({name})"] / vdd * 0.8 + offset, linewidth=0.9)
    axes[1].set_yticks(np.arange(len(PHASES)) + 0.4, [name.upper() for name in reversed(PHASES)], fontsize=7)

    # CTIA OUTPUT AND CDS NODE
    axes[2].plot(time, trace[PIXEL[0]], label="OUT")
    axes[2].plot(time, trace[PIXEL[1]], label="X")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=7)

    # COLUMN AND RAMP
    axes[3].plot(time, trace["v(col)"], label="COL")
    axes[3].plot(time, trace["v(ramp)"], label="RAMP")
    axes[3].set_ylim(np.min(trace["v(ramp)"]) - 0.1, np.max(trace["v(ramp)"]) + 0.1)
    axes[3].set_ylabel("V")
    axes[3].legend(loc="upper left", fontsize=7)

    # DECISION
    axes[4].plot(time, trace["v(dout)"], color="tab:red")
    axes[4].set_ylabel("DOUT")
    axes[4].set_xlabel("time (us)")

    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("teapix channel at tt: power-up calibration and a 3.0 nA frame", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the channel bench's main waveforms.")
    parser.add_argument("data", nargs="?", default=RUN, help="wrdata file of the channel bench")
    parser.add_argument("-o", "--output", default="doc/channel_tt.png")
    arguments = parser.parse_args()
    try:
        trace = read_trace(arguments.data)
        for name in ("v(rst_n)", *(f"v({phase})" for phase in PHASES), *PIXEL):
            if name not in trace:
                raise MeasureError(f"{arguments.data} lacks the column {name}")
    except MeasureError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        sys.exit(1)
    plot(trace, arguments.output)


if __name__ == "__main__":
    main()
