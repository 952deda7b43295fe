import argparse
import csv
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.runlog import NUMBER  # noqa: E402

LIMIT_MV = 1.5
SPAN_MIN_MV = 25.0  # the trim_span row
SPARE_MIN_CLOCKS = 1.0  # the first trim decision at least a clock after the last bias settles
FIGURES = ("code", "residual_reset_mv", "residual_fs_mv", "residual_mv", "bias_spare_clocks", "span_mv")
ROW_FIGURE = "offset.residual_mv"
SAMPLE = re.compile(r"^(?P<corner>\w+) sample (?P<seed>\d+)$")
FIGURE_LINE = re.compile(rf"^(?P<name>[a-z_0-9]+) = (?P<value>{NUMBER}|\S+)\s*$")
COMMAND = "signoff sim {config} offset --samples {seeds} --corner {corner} --out {folder}"


class SeedError(Exception):
    pass


def read_rows(folder, corner):
    """Each seed's residual from the residual rows of spec/values.csv, and the netlist they name."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SeedError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SeedError(f"{path} has no row, where, value and netlist columns")
        residuals = {}
        netlists = set()
        for line in reader:
            found = SAMPLE.match(line["where"] or "")
            if not found or found["corner"] != corner:
                continue
            value = _number(line["value"], f"{path}: {line['row']} at {line['where']}")
            seed = int(found["seed"])
            if seed in residuals and residuals[seed] != value:
                raise SeedError(f"{path}: two residuals for seed {seed} ({residuals[seed]} and {value})")
            residuals[seed] = value
            netlists.add(line["netlist"])
    if not residuals:
        raise SeedError(f"{path} holds no seed of {corner}")
    return residuals, netlists


def read_run(folder, names=FIGURES):
    """The figures of names that one offset run printed, or the reason it gave none."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise SeedError(f"{log} is missing")
    figures = {}
    failure = None
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("offset bench failed:"):
            failure = line.removeprefix("offset bench failed:").strip()
        found = FIGURE_LINE.match(line)
        if found and found["name"] in names:
            figures[found["name"]] = _number(found["value"], f"{log}: {found['name']}")
    if failure is not None:
        return None, failure
    missing = [name for name in names if name not in figures]
    if missing:
        raise SeedError(f"{log} gives no {', '.join(missing)} and no failure")
    if "code" in figures and (figures["code"] != int(figures["code"]) or not 0 <= figures["code"] <= 63):
        raise SeedError(f"{log}: code {figures['code']} is no trim code")
    return figures, None


def corner_table(folder, corner, seeds):
    """One line per seed, in seed order, checked against the residual rows."""
    residuals, netlists = read_rows(folder, corner)
    lines = []
    for seed in range(1, seeds + 1):
        figures, failure = read_run(Path(folder) / "spec" / "offset" / f"{corner}_sample_{seed}")
        if figures is not None:
            if seed not in residuals:
                raise SeedError(f"seed {seed} at {corner} printed figures but has no row value")
            if not math.isclose(figures["residual_mv"], residuals[seed], rel_tol=1e-4, abs_tol=1e-6):
                raise SeedError(f"seed {seed} at {corner}: the log gives {figures['residual_mv']} mV, "
                                f"the rows {residuals[seed]} mV")
            if not math.isclose(figures["residual_mv"], worst_magnitude(
                    [figures["residual_reset_mv"], figures["residual_fs_mv"]]), rel_tol=1e-4, abs_tol=1e-6):
                raise SeedError(f"seed {seed} at {corner}: residual_mv is not the larger of the two levels")
        lines.append({"seed": seed, "figures": figures, "failure": failure})
    return lines, netlists


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise SeedError("no residuals to take the worst of")
    return max(abs(value) for value in values)


def summary(lines):
    """Counts and the worst seed of one corner. A failed run counts as a miss."""
    done = [line for line in lines if line["figures"] is not None]
    failed = [line["seed"] for line in lines if line["figures"] is None]
    over = [line["seed"] for line in done if line["figures"]["residual_mv"] > LIMIT_MV]
    worst = max(done, key=lambda line: line["figures"]["residual_mv"]) if done else None
    least_spare = min(done, key=lambda line: line["figures"]["bias_spare_clocks"]) if done else None
    least_span = min(done, key=lambda line: line["figures"]["span_mv"]) if done else None
    short_spare = [line["seed"] for line in done if line["figures"]["bias_spare_clocks"] < SPARE_MIN_CLOCKS]
    short_span = [line["seed"] for line in done if line["figures"]["span_mv"] < SPAN_MIN_MV]
    return {"runs": len(lines), "failed": failed, "over": over, "worst": worst, "least_spare": least_spare,
            "short_spare": short_spare, "least_span": least_span, "short_span": short_span}


def extracted_cells(folder):
    """The cells that the run simulated from their extracted netlists."""
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise SeedError(f"{netlists} is missing")
    return sorted(path.stem for path in netlists.glob("*.spice") if not path.name.endswith(".schematic.spice"))


def finished(folder):
    stamp = (Path(folder) / "spec" / "values.csv").stat().st_mtime
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def render(results, seeds, config="signoff/teapix.toml", configs=None):
    """The table. configs names the configuration of a corner that is not one of config's own."""
    configs = configs or {}
    title = f"Offset over {seeds} mismatch seeds"
    out = [title, "=" * len(title), "",
           ".. This file is generated by measure/seeds.py from the runs of `make offset-seeds`. Do not edit it.", "",
           f"Each corner below was run with {seeds} mismatch seeds of the offset bench. The residual is the larger "
           f"magnitude of the offsets left after calibration at the column reset and full-scale levels, against "
           f"{LIMIT_MV} mV. A run that stopped counts as a miss. The bias spare is the time from the last comparator "
           f"bias settling to the first trim decision, which must be at least {SPARE_MIN_CLOCKS:g} clock. The span is the "
           f"smaller trim excursion from mid-code, input-referred, against the {SPAN_MIN_MV:g} mV of the trim_span row.",
           ""]

    out += ["Runs", "----", ""]
    for corner, folder, _, netlists in results:
        command = COMMAND.format(config=configs.get(corner, config), seeds=seeds, corner=corner, folder=folder)
        cells = extracted_cells(folder)
        drawn = f", extracted: {', '.join(cells)}" if cells else ", no cell extracted"
        out.append(f"- ``{command}``, finished {finished(folder)}, rows marked {', '.join(sorted(netlists))}{drawn}")
    out.append("")

    out += ["Summary", "-------", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - Corner", "     - Runs", "     - Failed", "     - Over 1.5 mV", "     - Worst residual (mV)",
            "     - Worst seed", "     - Its code"]
    summaries = {corner: summary(lines) for corner, _, lines, _ in results}
    for corner, found in summaries.items():
        worst = found["worst"]
        out += [f"   * - {corner}", f"     - {found['runs']}",
                _count(found["failed"]),
                _count(found["over"]),
                f"     - {worst['figures']['residual_mv']:.3f}" if worst else "     - none",
                f"     - {worst['seed']}" if worst else "     - none",
                f"     - {int(worst['figures']['code'])}" if worst else "     - none"]
    out.append("")

    out += [".. list-table::", "   :header-rows: 1", "",
            "   * - Corner", "     - Least bias spare (clocks)", "     - Its seed",
            f"     - Under {SPARE_MIN_CLOCKS:g} clock", "     - Least span (mV)", "     - Its seed",
            f"     - Under {SPAN_MIN_MV:g} mV"]
    for corner, found in summaries.items():
        spare, span = found["least_spare"], found["least_span"]
        out += [f"   * - {corner}",
                f"     - {spare['figures']['bias_spare_clocks']:.2f}" if spare else "     - none",
                f"     - {spare['seed']}" if spare else "     - none",
                _count(found["short_spare"]),
                f"     - {span['figures']['span_mv']:.2f}" if span else "     - none",
                f"     - {span['seed']}" if span else "     - none",
                _count(found["short_span"])]
    out.append("")

    for corner, _, lines, _ in results:
        title = f"Seeds at {corner}"
        out += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                "   * - Seed", "     - Code", "     - Reset (mV)", "     - Full scale (mV)", "     - Residual (mV)",
                "     - Status", "     - Bias spare (clocks)", "     - Span (mV)"]
        for line in lines:
            figures = line["figures"]
            if figures is None:
                out += [f"   * - {line['seed']}", "     - none", "     - none", "     - none", "     - none",
                        f"     - failed: {line['failure']}", "     - none", "     - none"]
                continue
            status = "met" if figures["residual_mv"] <= LIMIT_MV else "missed"
            out += [f"   * - {line['seed']}", f"     - {int(figures['code'])}",
                    f"     - {figures['residual_reset_mv']:+.3f}", f"     - {figures['residual_fs_mv']:+.3f}",
                    f"     - {figures['residual_mv']:.3f}", f"     - {status}",
                    f"     - {figures['bias_spare_clocks']:.2f}", f"     - {figures['span_mv']:.2f}"]
        out.append("")
    return "\n".join(out)


def _count(seeds):
    """A table cell: how many seeds, and which."""
    listed = f" (seeds {', '.join(str(seed) for seed in seeds)})" if seeds else ""
    return f"     - {len(seeds)}{listed}"


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SeedError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SeedError(f"{where}: {text!r} is not finite")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Table of the 40-seed offset runs")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--output", default="doc/offset_seeds.rst")
    parser.add_argument("--config", default="signoff/teapix.toml")
    parser.add_argument("runs", nargs="+", metavar="[CONFIG:]CORNER=FOLDER")
    options = parser.parse_args(arguments)
    results, configs = [], {}
    for run in options.runs:
        name, _, folder = run.partition("=")
        own, _, corner = name.rpartition(":")
        if not corner or not folder:
            raise SeedError(f"{run!r} is not [CONFIG:]CORNER=FOLDER")
        if own:
            configs[corner] = own
        lines, netlists = corner_table(folder, corner, options.seeds)
        results.append((corner, folder, lines, netlists))
    Path(options.output).write_text(render(results, options.seeds, options.config, configs) + "\n")


if __name__ == "__main__":
    try:
        main()
    except SeedError as error:
        print(f"offset seed table failed: {error}", file=sys.stderr)
        sys.exit(1)
