import os
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def run_folder(given=None):
    """The run folder given, else signoff's $SIGNOFF_DIR."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give the run folder, or set SIGNOFF_DIR")
    return Path(folder)


def read_log(folder):
    """The text of the deck's run.log in a run folder."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return log.read_text(errors="replace")


def read_figures(text, names):
    """The figures printed as 'name = number' in a log, each exactly once, for every name asked."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise MeasureError(f"unreadable figure: {line.strip()!r}")
        if match[1] in found:
            raise MeasureError(f"{match[1]} is printed twice")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found
