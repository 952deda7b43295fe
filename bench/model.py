import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import model  # noqa: E402
from measure.inl import inl_percent, read_points  # noqa: E402
from measure.rtl import cal_sar_sources  # noqa: E402
from measure.runlog import MeasureError, read_figures  # noqa: E402

VCL = 0.72  # the benches' clamp level, and the reference of both transfers
POINTS = 10
STEP = 0.5e-9

# Pixel frames at currents that are not sweep points, after the dark frame.
FRAME_CURRENTS = (1.25e-9, 2.75e-9, 4.25e-9)

# X's range for the buffer fit, inside the sweep of VCL.
TRANSFER = (0.55, 1.35, 5e-3)
FIT_RANGE = (0.60, 1.30)
X_MARGIN = 0.03  # above the brightest frame's X, which covers the sweep's last point

# Trip points by a DC sweep of the ramp about the column, wide enough for either end code.
RAMP_WINDOW = 70e-3
RAMP_STEP = 1e-3
CODES = (32, 33, 34, 36, 40, 48, 0, 63)

# A failed operating point becomes a transient one without an error, so these words in a log stop
# the bench as an error does.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|singular|failed|timestep too small|no convergence|"
                     r"transient op|aborted|unable to open|no such")

MODEL_SOURCES = ("model/channel.sv", "model/ctia.sv", "model/cds.sv", "model/column.sv", "model/comparator.sv")
CHANNEL_FIGURES = ("cal_clocks", "code", "col_held_v", "ramp_at_flip_v")


class BenchError(Exception):
    pass


def fill(template, fields):
    text = (ROOT / template).read_text()
    for key, value in fields.items():
        if key not in text:
            raise BenchError(f"{template} has no field {key}")
        text = text.replace(key, value)
    if re.search(r"@[A-Z_]+@", text):
        raise BenchError(f"a field of {template} was left unfilled")
    return text


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        found = FAILURE.search(log)
        raise BenchError(f"ngspice failed on {deck}: {found[0].strip() if found else 'exit ' + str(result.returncode)}")
    return log


def transistor_sweep(folder, files):
    """The inl bench's own deck on this bench's netlist."""
    text = (ROOT / "bench/inl.sp").read_text()
    includes = ['.include "circuit/pixel.spice"', '.include "circuit/column.spice"']
    if not all(line in text for line in includes):
        raise BenchError("bench/inl.sp no longer includes the pixel and column as expected")
    text = text.replace(includes[0], f'.include "{files["@HEADER@"]}"').replace(includes[1], f'.include "{files["@NETLIST@"]}"')
    return read_points(run_deck(folder, "sweep", text))


def comparator_cases(column_reset, column_full, vdd):
    cases = [(str(code), column_reset, code, 0) for code in CODES]
    cases += [("round", column_reset, 32, 1), ("full", column_full, 32, 0)]
    lines = []
    for name, column, code, round_in in cases:
        lines += [f"alter vcol dc = {column:.6f}"]
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += [f"alter vround dc = {vdd if round_in else 0}",
                  f"dc vramp {column - RAMP_WINDOW:.6f} {column + RAMP_WINDOW:.6f} {RAMP_STEP}",
                  "let split = v(xcmp.outc) - v(xcmp.outr)",
                  f"wrdata trip_{name}.data split"]
    return cases, "\n".join(lines)


def run_testbench(folder, parameters, testbench, name, arguments=()):
    """One testbench of the channel model with these parameters, and what it printed."""
    model.write_parameters(folder / f"{name}.par", parameters)
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image), *cal_sar_sources(),
                               *(str(ROOT / source) for source in (testbench, *MODEL_SOURCES))], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image.name, f"+parameters={name}.par", *arguments],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)fatal|error", result.stdout + result.stderr):
        raise BenchError(f"the model's testbench {testbench} failed, see {name}.log")
    return result.stdout


def run_model(folder, parameters, points, step, name="model"):
    """The model's CDS output over a sweep of points currents, step apart, from its own testbench."""
    printed = run_testbench(folder, parameters, "model/sweep_tb.sv", name, (f"+points={points}", f"+step={step:.6e}"))
    return model.read_series(printed, "cds", points)


def run_channel(folder, parameters):
    """Power-up calibration by cal_sar, one 3.0 nA frame and the ramp, in the channel model."""
    printed = run_testbench(folder, parameters, "model/channel_tb.sv", "channel")
    return read_figures(printed, CHANNEL_FIGURES)


def parameters(folder, files, vdd):
    """Every model parameter from this corner's block benches, and the figures that describe them."""
    # DC TRANSFERS
    run_deck(folder, "transfer", fill("bench/model_transfer.sp", files | {
        "@START@": f"{TRANSFER[0]}", "@STOP@": f"{TRANSFER[1]}", "@STEP@": f"{TRANSFER[2]}"}))
    table = model.read_table(folder / "transfer.data", ["v(xpix.x)", "v(xpix.y)", "v(xpix.hold)", "v(col)"])
    x, y, hold, column = (table[name] for name in ("v(xpix.x)", "v(xpix.y)", "v(xpix.hold)", "v(col)"))

    # PIXEL FRAMES
    pixel_files = files | {"@LOW@": f"{FRAME_CURRENTS[0]:.4e}", "@MIDDLE@": f"{FRAME_CURRENTS[1]:.4e}",
                           "@HIGH@": f"{FRAME_CURRENTS[2]:.4e}"}
    frames = model.read_frames(run_deck(folder, "pixel", fill("bench/model_pixel.sp", pixel_files)), 4)

    # SH2 is closed, so HOLD must follow Y at every converged point. SH1 clamps X to VCL at the reset
    # level, but at slow_cold it stops conducting above about 1.1 V and X then settles where the
    # switch's leakage balances, which is still a DC point, so Y and COL are taken against X and HOLD.
    at_reference = np.argmin(abs(table["scale"] - VCL))
    if abs(x[at_reference] - VCL) > 1e-3 or abs(hold - y).max() > 1e-3 or np.any(np.diff(x) <= 0):
        raise BenchError("the DC sweep did not converge to the switches' levels")
    inside = (x >= FIT_RANGE[0]) & (x <= FIT_RANGE[1])
    needed = max(frame["x_sample"] for frame in frames) + X_MARGIN
    if x[inside].max() < needed:
        raise BenchError(f"the DC sweep reaches X = {x[inside].max():.3f} V, short of {needed:.3f} V")
    buffer, buffer_fit = model.polynomial(x[inside], y[inside], VCL)
    follower, follower_fit = model.polynomial(hold[inside], column[inside], buffer[0])
    pixel = model.pixel_parameters(frames, buffer, VCL)

    # COMPARATOR AT REST
    # The reset level is the follower's at VCL, and the full-scale level that of the brightest frame.
    column_reset, column_full = follower[0], frames[-1]["col_read"]
    cases, lines = comparator_cases(column_reset, column_full, vdd)
    run_deck(folder, "comparator", fill("bench/model_comparator.sp", files | {"@ROOT@": str(ROOT), "@CASES@": lines}))
    trips = {}
    for name, _, _, _ in cases:
        data = model.read_table(folder / f"trip_{name}.data", ["split"])
        trips[int(name) if name.isdigit() else name] = model.crossing(data["scale"], data["split"])
    comparator, levels = model.comparator_parameters(column_reset, column_full, trips)

    found = pixel | comparator | {"reference": VCL, "noise_v": 0.0}
    found |= dict(zip(("buffer_level", "buffer_gain", "buffer_curvature", "buffer_cubic"), buffer))
    found |= dict(zip(("follower_level", "follower_gain", "follower_curvature", "follower_cubic"), follower))

    figures = {
        "ctia_gain_v_per_pc": 1e-12 * found["ctia_gain"],
        "out_start_mv": 1e3 * found["out_start"],
        "dark_current_pa": 1e12 * found["dark_current"],
        "coupling_gain": found["coupling_gain"],
        "clamp_step_mv": 1e3 * found["clamp_step"],
        "buffer_gain": found["buffer_gain"],
        "buffer_offset_mv": 1e3 * (found["buffer_level"] - VCL),
        "buffer_curvature_per_v": found["buffer_curvature"],
        "buffer_fit_mv": 1e3 * buffer_fit,
        "buffer_lag_ns": 1e9 * found["buffer_lag"],
        "hold_step_mv": 1e3 * found["hold_step"],
        "hold_step_slope_mv_per_v": 1e3 * found["hold_step_slope"],
        "follower_gain": found["follower_gain"],
        "follower_offset_mv": 1e3 * (found["follower_level"] - found["buffer_level"]),
        "follower_curvature_per_v": found["follower_curvature"],
        "follower_fit_mv": 1e3 * follower_fit,
        "col_reset_v": column_reset,
        "offset_reset_mv": 1e3 * levels["offset_reset"],
        "offset_fs_mv": 1e3 * levels["offset_full"],
        "offset_slope": found["offset_slope"],
        "lsb_mv": 1e3 * levels["lsb"],
        "round_mv": 1e3 * found["round_v"],
    }
    figures |= {f"weight_{bit}_mv": 1e3 * found[f"weight_{bit}"] for bit in range(6)}
    return found, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    files = {"@HEADER@": os.environ["SIGNOFF_HEADER"], "@NETLIST@": os.environ["SIGNOFF_NETLIST"]}

    found, figures = parameters(folder, files, vdd)

    # MODEL AGAINST TRANSISTORS
    predicted = run_model(folder, found, POINTS, STEP)
    measured = transistor_sweep(folder, files)
    error, worst = model.worst_error(predicted, measured)
    figures |= {
        "cds_error_mv": 1e3 * error,
        "cds_error_point": worst,
        "cds_dark_mv": 1e3 * predicted[0],
        "cds_dark_transistors_mv": 1e3 * measured[0],
        "cds_fs_mv": 1e3 * predicted[-1],
        "cds_fs_transistors_mv": 1e3 * measured[-1],
        "inl_model_pct": inl_percent(predicted),
        "inl_transistors_pct": inl_percent(measured),
    }
    figures |= {f"channel_{name}": value for name, value in run_channel(folder, found).items()}
    figures |= {f"cds_model_{index}_mv": 1e3 * value for index, value in enumerate(predicted)}
    figures |= {f"cds_transistors_{index}_mv": 1e3 * value for index, value in enumerate(measured)}
    for name, value in figures.items():
        print(model.figure_text(name, value))


# RECORDS
# The fine sweep runs the model alone, with the parameters that the model bench wrote at each corner.
FINE_POINTS = 91
FINE_STEP = 0.05e-9


def corner_record(name, folder):
    """The figures, parameters and fine sweep of one corner's model run, or the reason it has none."""
    run = Path(folder) / "spec/model" / name
    log = run / "command.log"
    try:
        figures = read_figures(log.read_text())
        parameters = model.read_parameters(run / "model.par")
        if "cds_error_mv" not in figures:
            raise MeasureError(f"{log} has no cds_error_mv, so the bench did not finish")
        work = Path(folder) / "fine"
        work.mkdir(parents=True, exist_ok=True)
        fine = run_model(work, parameters, FINE_POINTS, FINE_STEP, name="fine")
    except (MeasureError, BenchError, OSError) as error:
        return {"corner": name, "failure": str(error)}
    currents = FINE_STEP * np.arange(FINE_POINTS)
    curve = model.residual(currents, fine)
    stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    return {"corner": name, "run": str(run), "time": stamp, "figures": figures, "currents": currents, "fine": fine,
            "residual": curve, "inl": inl_percent(fine, currents * 1e9)}


def plots(records, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    done = [record for record in records if "failure" not in record]
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for record in done:
        axes.plot(1e9 * record["currents"], 1e3 * record["residual"], label=f"{record['corner']}, INL {record['inl']:.3f} %")
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("residual (mV)")
    axes.set_title("Model CDS output less its least-squares line")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "model_inl.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    index = np.arange(POINTS)
    for record in done:
        figures = record["figures"]
        currents = STEP * 1e9 * index
        modelled = [figures[f"cds_model_{k}_mv"] for k in index]
        measured = [figures[f"cds_transistors_{k}_mv"] for k in index]
        line = axes.plot(currents, modelled, label=f"{record['corner']}, model")[0]
        axes.plot(currents, measured, "o", color=line.get_color(), markersize=4,
                  label=f"{record['corner']}, transistors (extracted)")
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("CDS output (mV)")
    axes.set_title("CDS transfer, 2 us onto 12 fF")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "cds_transfer.png")
    plt.close(figure)


RECORD_FIGURES = (("cds_error_mv", "model less transistors, worst of 10 points", "mV"),
                  ("inl_model_pct", "INL of the model, 10 points", "% FS"),
                  ("inl_transistors_pct", "INL of the transistors, 10 points", "% FS"),
                  ("cds_dark_mv", "dark CDS output, model", "mV"),
                  ("cds_fs_mv", "full-scale CDS output, model", "mV"),
                  ("ctia_gain_v_per_pc", "CTIA integration gain", "V/pC"),
                  ("out_start_mv", "OUT's start less VREF", "mV"),
                  ("dark_current_pa", "dark current", "pA"),
                  ("coupling_gain", "OUT to X coupling gain", ""),
                  ("clamp_step_mv", "SH1 release step", "mV"),
                  ("buffer_gain", "buffer gain at VCL", ""),
                  ("buffer_offset_mv", "buffer offset at VCL", "mV"),
                  ("buffer_curvature_per_v", "buffer curvature", "1/V"),
                  ("buffer_lag_ns", "buffer lag", "ns"),
                  ("hold_step_mv", "SH2 step at the reset level", "mV"),
                  ("hold_step_slope_mv_per_v", "SH2 step slope", "mV/V"),
                  ("follower_gain", "follower gain at the reset level", ""),
                  ("follower_offset_mv", "follower offset at the reset level", "mV"),
                  ("follower_curvature_per_v", "follower curvature", "1/V"),
                  ("offset_reset_mv", "comparator offset at code 32, reset level", "mV"),
                  ("offset_slope", "comparator offset slope", "V/V"),
                  ("lsb_mv", "trim LSB", "mV"),
                  ("round_mv", "rounding unit", "mV"))


def write_record(records, path, command):
    lines = [".. This file is generated by `make model-records` (python3 bench/model.py records). Do not edit it;",
             ".. rerun the target instead.", "", "Model records", "=============", "",
             "The real-number model of the channel takes its parameters from the block benches of the model bench "
             "at each locked corner, on the extracted pixel, column, comparator core and trim array. "
             "The fine sweep below runs the model alone, from 0 to 4.5 nA in steps of 0.05 nA, 2 us onto 12 fF, "
             "in the inl bench's frame. INL is the largest deviation from the least-squares line as a share of "
             "the first-to-last swing. The model's row, model_agreement, is held at tt only.", "",
             f"The runs were made by `{command}`.", "", "Runs", "----", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - run folder", "     - finished"]
    for record in records:
        lines += [f"   * - {record['corner']}", f"     - {record.get('run', 'none')}",
                  f"     - {record.get('time', 'failed: ' + record.get('failure', ''))}"]
    lines += ["", "Fine linearity sweep", "--------------------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - points", "     - INL (% FS)", "     - worst residual (mV)", "     - swing (mV)"]
    for record in records:
        if "failure" in record:
            lines += [f"   * - {record['corner']}", "     - failed", "     -", "     -", "     -"]
            continue
        lines += [f"   * - {record['corner']}", f"     - {FINE_POINTS}", f"     - {record['inl']:.3f}",
                  f"     - {1e3 * np.max(np.abs(record['residual'])):.3f}",
                  f"     - {1e3 * (record['fine'][-1] - record['fine'][0]):.1f}"]
    # The fine sweep's INL stands for the transistors only where the model's ten-point INL follows
    # theirs, so every corner where the two part by more than a quarter is named.
    lines += [""]
    for record in records:
        if "failure" in record:
            continue
        own, theirs = record["figures"]["inl_model_pct"], record["figures"]["inl_transistors_pct"]
        if abs(own - theirs) > 0.25 * abs(theirs):
            lines += [f"At {record['corner']} the model does not follow the transistors' curvature: over the same ten "
                      f"points its INL is {own:.3f} % against {theirs:.3f} % on the extracted pixel and column, so the "
                      f"fine sweep's INL there is the model's figure and not an estimate of the transistors'.", ""]
        else:
            lines += [f"At {record['corner']} the model's ten-point INL is {own:.3f} % against {theirs:.3f} % on the "
                      f"extracted pixel and column.", ""]
    lines += [".. image:: model_inl.png", "", ".. image:: cds_transfer.png", "", "Parameters and agreement", "------------------------", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - unit",
              *(f"     - {record['corner']}" for record in records)]
    for name, about, unit in RECORD_FIGURES:
        values = [f"{record['figures'][name]:.4g}" if "failure" not in record and name in record["figures"] else "none"
                  for record in records]
        lines += [f"   * - {about}", f"     - {unit}", *(f"     - {value}" for value in values)]
    failures = [record for record in records if "failure" in record]
    lines += ["", "Failures", "--------", ""]
    lines += [f"- {record['corner']}: {record['failure']}" for record in failures] or ["None of the runs failed."]
    Path(path).write_text("\n".join(lines) + "\n")


def records(arguments):
    parser = argparse.ArgumentParser(prog="bench/model.py records")
    parser.add_argument("--output", required=True)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, a signoff sim folder of the model bench")
    options = parser.parse_args(arguments)
    found = []
    for run in options.runs:
        corner, _, folder = run.partition("=")
        if not folder:
            raise BenchError(f"give CORNER=FOLDER, not {run!r}")
        found.append(corner_record(corner, folder))
    output = Path(options.output)
    command = "make model-records"
    write_record(found, output, command)
    plots(found, output.parent)
    for record in found:
        state = record.get("failure") or f"fine INL {record['inl']:.3f} %, cds_error_mv {record['figures']['cds_error_mv']:.3f}"
        print(f"{record['corner']}: {state}")
    if any("failure" in record for record in found):
        sys.exit(1)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["records"]:
            records(sys.argv[2:])
            sys.exit(0)
        main()
    except (BenchError, MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
