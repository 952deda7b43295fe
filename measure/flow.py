import math
import re

from measure.runlog import NUMBER

# The router's DRC report holds one entry a violation, each a type line with its sources and box.
ENTRY_LINES = (r"violation type: .+", r"\s+srcs: .*", r"\s+bbox = \(.*\) - \(.*\) on Layer \S+")
POWER_ROW = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", re.M)


class FlowError(Exception):
    pass


def make_variables(text, names):
    """The values that the flow's Makefile printed for its print-NAME targets, as "NAME: value" lines."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}: ?(.*?)\s*$", text)
        if len(lines) != 1 or not lines[0]:
            raise FlowError(f"the flow printed {len(lines)} values for {name}, not one")
        found[name] = lines[0]
    return found


def route_violations(report, log):
    """The violations left after detailed routing: the entries of the router's DRC report, which must
    agree with the count in the router's last summary line."""
    if report is None:
        raise FlowError("the router's DRC report is missing")
    entries = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not any(re.fullmatch(form, line) for form in ENTRY_LINES):
            raise FlowError(f"the router's DRC report holds a line that does not parse: {line!r}")
        entries += line.startswith("violation type:")
    if report.strip() and entries == 0:
        raise FlowError("the router's DRC report holds no violation entry and is not empty")

    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log or "")
    if not counts:
        raise FlowError("the router's log has no summary of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the router's log counts {counts[-1]} violations and its DRC report {entries}")
    return entries


def corner_timing(log):
    """Setup and hold slack in ns from one corner's timing session, which must hold every loaded net's
    parasitics and print no warning or error."""
    if not log:
        raise FlowError("the timing session's log is missing or empty")
    for line in log.splitlines():
        if re.match(r"\s*(\[WARNING|\[ERROR|Warning|Error)", line):
            raise FlowError(f"the timing session warned or failed: {line.strip()}")

    bare = re.findall(r"(?m)^loaded nets without parasitics: (\d+)\s*$", log)
    if len(bare) != 1:
        raise FlowError("the timing session did not count the nets without parasitics")
    if int(bare[0]) != 0:
        raise FlowError(f"{bare[0]} loaded nets have no extracted parasitics")

    slacks = {}
    for check, side in (("setup", "max"), ("hold", "min")):
        values = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", log)
        if len(values) != 1:
            raise FlowError(f"the timing session printed {len(values)} worst {check} slacks, not one")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise FlowError(f"the worst {check} slack {values[0]!r} is not a number")
        slacks[check] = float(values[0])
    return slacks


def worst_timing(corners):
    """The worst setup and hold slack over the corners, each with the corner that sets it."""
    if not corners:
        raise FlowError("no corner was timed")
    worst = {}
    for check in ("setup", "hold"):
        corner = min(corners, key=lambda name: corners[name][check])
        worst[check] = (corners[corner][check], corner)
    return worst


def derates(sdc):
    """The early and late derates on every delay in an SDC as a timer wrote it back."""
    found = {}
    for side, value in re.findall(rf"(?m)^set_timing_derate -(early|late) ({NUMBER})\s*$", sdc or ""):
        if side in found:
            raise FlowError(f"the SDC sets the {side} derate twice")
        found[side] = float(value)
    if set(found) != {"early", "late"}:
        raise FlowError("the SDC as read has no early and late derate on every delay")
    return found["early"], found["late"]


def total_power_uw(log):
    """The total of the power report in uW, whose parts must add up to it."""
    rows = POWER_ROW.findall(log or "")
    if len(rows) != 1:
        raise FlowError(f"the power report has {len(rows)} total rows, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power report's parts do not add up to its total {total} W")
    return total * 1e6


def geometry(log):
    """The cells other than fill and taps, and the die's width and height in um."""
    cells = re.findall(r"(?m)^cells: (\d+)\s*$", log or "")
    die = re.findall(rf"(?m)^die: ({NUMBER}) ({NUMBER}) um\s*$", log or "")
    if len(cells) != 1 or len(die) != 1:
        raise FlowError("the session did not print one cell count and one die size")
    width, height = (float(value) for value in die[0])
    if int(cells[0]) == 0 or width <= 0 or height <= 0:
        raise FlowError(f"the routed design has {cells[0]} cells on a die of {width} um x {height} um")
    return int(cells[0]), width, height
