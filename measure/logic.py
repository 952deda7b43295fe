import re

from measure.runlog import MeasureError


def count(log, name):
    """The one count printed as 'name = N' in a testbench log."""
    found = re.findall(rf"(?m)^{name} = (.*)$", log)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times, where once was expected")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise MeasureError(f"{name} = {found[0].strip()} is not a count")
    return int(found[0])


def listed_count(log, name, marker, runs):
    """The count printed as 'name = N', which must agree with the lines that start with marker, in
    a log where the count runs is not zero."""
    if count(log, runs) == 0:
        raise MeasureError(f"the log counts no {runs}")
    found = count(log, name)
    listed = len(re.findall(rf"(?m)^{marker} ", log))
    if listed != found:
        raise MeasureError(f"the log counts {found} {name} but lists {listed}")
    return found


def bench_failures(log):
    """Failures of the self-checking bench, each listed on a FAIL line, after at least one check."""
    return listed_count(log, "failures", "FAIL", "checks")


def unknown_outputs(log):
    """Outputs seen unknown by the reset test, each listed on an UNKNOWN line, after at least one sample."""
    return listed_count(log, "unknown_outputs", "UNKNOWN", "samples")
