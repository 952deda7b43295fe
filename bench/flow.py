import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402
from measure.runlog import MeasureError, run_folder  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"

THREADS = 2  # for each tool of the flow

# The typical Liberty is the flow's own LIB_FILES. Power is taken after calibration, when only the
# clock toggles.
SESSION = """read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
write_sdc {folder}/read_{corner}.sdc
check_setup -verbose

# LOADED NETS WITHOUT PARASITICS
# A driver that reaches no other pin needs none. A port in the list always counts.
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set bare 0
foreach line [lrange [split $annotation "\\n"] 1 end] {{
    set name [string trim $line]
    if {{$name eq "" || [string match "Found *" $name]}} continue
    set pin [get_pins -quiet $name]
    if {{$pin eq ""}} {{
        incr bare
        continue
    }}
    set net [$pin net]
    if {{$net ne "NULL" && [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1}} {{
        incr bare
    }}
}}
puts "loaded nets without parasitics: $bare"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

if {{"{corner}" eq "typical"}} {{
    set_power_activity -input_ports [all_inputs -no_clocks] -activity 0
    report_power -digits 6

    set block [ord::get_db_block]
    set cells 0
    foreach inst [$block getInsts] {{
        if {{[[$inst getMaster] getType] ni {{CORE_SPACER CORE_WELLTAP}}}} {{ incr cells }}
    }}
    set die [$block getDieArea]
    set unit [$block getDbUnitsPerMicron]
    puts "cells: $cells"
    puts "die: [expr {{double([$die dx]) / $unit}}] [expr {{double([$die dy]) / $unit}}] um"
}}
"""


def run(command, folder, name, environment):
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise flow.FlowError(f"{name} failed (exit {result.returncode}), see {folder / name}.log:\n{tail}")
    return text


def read(path):
    return path.read_text(errors="replace") if path.is_file() else None


def main():
    folder = run_folder().resolve()
    home = folder / "home"
    runtime = folder / "runtime"
    home.mkdir(exist_ok=True)
    runtime.mkdir(mode=0o700, exist_ok=True)

    # The flow runs in the run folder, so that it writes nothing under FLOW_HOME, and with a home of its
    # own, so that no user's tool settings reach it.
    if not os.environ.get("FLOW_HOME"):
        raise flow.FlowError("FLOW_HOME is not set")
    environment = dict(os.environ, HOME=str(home), XDG_RUNTIME_DIR=str(runtime))
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder / 'orfs'}", f"NUM_CORES={THREADS}"]

    run(make, folder, "flow", environment)
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    paths = flow.make_variables(run(make + [f"print-{name}" for name in names], folder, "variables", environment), names)
    results, reports, flow_logs = (Path(paths[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # ROUTING
    violations = flow.route_violations(read(reports / "5_route_drc.rpt"), read(flow_logs / "5_2_route.log"))

    # TIMING AND POWER, ONE CORNER A SESSION
    for part in ("6_final.odb", "6_final.spef"):
        if not (results / part).is_file():
            raise flow.FlowError(f"the flow wrote no {part}")
    liberty = {"slow": paths["SLOW_LIB_FILES"], "fast": paths["FAST_LIB_FILES"], "typical": paths["LIB_FILES"]}
    logs = {}
    for corner, files in liberty.items():
        if len(files.split()) != 1:
            raise flow.FlowError(f"the {corner} corner has {len(files.split())} Liberty files, not one")
        script = folder / f"sta_{corner}.tcl"
        script.write_text(SESSION.format(odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
                                         liberty=files, folder=folder, corner=corner))
        logs[corner] = run(["openroad", "-no_init", "-threads", "1", "-exit", script.name], folder, f"sta_{corner}",
                           environment)
        flow.derates(read(folder / f"read_{corner}.sdc"))

    timing = {corner: flow.corner_timing(logs[corner]) for corner in ("slow", "fast")}
    flow.corner_timing(logs["typical"])
    worst = flow.worst_timing(timing)
    power = flow.total_power_uw(logs["typical"])
    cells, width, height = flow.geometry(logs["typical"])

    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"power_uw = {power:.3f}")
    print(f"cells = {cells}")
    print(f"die_width_um = {width:.3f}")
    print(f"die_height_um = {height:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, MeasureError) as error:
        sys.exit(f"flow: {error}")
