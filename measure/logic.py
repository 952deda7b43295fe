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


def bench_failures(log):
    """Failures of the self-checking bench. The count must agree with the FAIL lines listed, and at
    least one check must have run."""
    if count(log, "checks") == 0:
        raise MeasureError("the bench ran no check")
    failures = count(log, "failures")
    listed = len(re.findall(r"(?m)^FAIL ", log))
    if listed != failures:
        raise MeasureError(f"the bench counts {failures} failures but lists {listed}")
    return failures


def unknown_outputs(log):
    """Outputs seen unknown by the reset test. The count must agree with the UNKNOWN lines listed, and
    at least one sample must have been taken."""
    if count(log, "samples") == 0:
        raise MeasureError("the reset test took no sample")
    unknown = count(log, "unknown_outputs")
    listed = len(re.findall(r"(?m)^UNKNOWN ", log))
    if listed != unknown:
        raise MeasureError(f"the reset test counts {unknown} unknown outputs but lists {listed}")
    return unknown
