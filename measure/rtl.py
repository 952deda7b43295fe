import os
from pathlib import Path

from measure.runlog import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# cal_sar instantiates the kit's clock gate, which Icarus takes from the kit's own functional models,
# read as libraries so that only the cells used are elaborated, and with no unit delay.
KIT_VERILOG = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")


def cal_sar_sources():
    """The iverilog options and files that cal_sar needs, as absolute paths."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set, so the kit's Verilog models can't be found")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [kit / name for name in KIT_VERILOG]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MeasureError(f"the kit's Verilog models are missing: {', '.join(missing)}")
    return [*DEFINES, str(ROOT / "rtl/cal_sar.sv"), *(option for path in files for option in ("-l", str(path)))]


if __name__ == "__main__":
    try:
        print(" ".join(cal_sar_sources()))
    except MeasureError as error:
        raise SystemExit(f"rtl: {error}")
