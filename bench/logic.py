import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import logic  # noqa: E402
from measure.rtl import cal_sar_sources  # noqa: E402
from measure.runlog import MeasureError, run_folder  # noqa: E402

TIMEOUT_S = 300

BENCHES = {
    "cal_sar_tb": ["model/comparator.sv", "bench/cal_sar_tb.sv"],
    "cal_sar_reset_tb": ["bench/cal_sar_reset_tb.sv"],
}


def run(folder, name, command):
    """Runs one tool, keeps its output as NAME.log in the run folder, and stops on any failure."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise MeasureError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{' '.join(command)} ran past {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}, see {name}.log")
    return log


def main():
    folder = run_folder().resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logs = {}
    for name, sources in BENCHES.items():
        image = folder / f"{name}.vvp"
        run(folder, f"{name}_compile", ["iverilog", "-g2012", "-Wall", "-o", str(image), *cal_sar_sources(), *sources])
        logs[name] = run(folder, name, ["vvp", "-n", str(image)])

    failures = logic.bench_failures(logs["cal_sar_tb"])
    unknown = logic.unknown_outputs(logs["cal_sar_reset_tb"])
    for line in logs["cal_sar_tb"].splitlines() + logs["cal_sar_reset_tb"].splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line, file=sys.stderr)
    print(f"checks = {logic.count(logs['cal_sar_tb'], 'checks')}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
