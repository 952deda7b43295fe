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


def read_figures(text, names=None):
    """The figures printed as 'name = number' in a log, each name once. With names, only those, every
    one of them, and a line of one of them that holds no number fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or (names is not None and match[1] not in names):
            continue
        if not re.fullmatch(NUMBER, match[2]):
            if names is None:
                continue
            raise MeasureError(f"unreadable figure: {line.strip()!r}")
        if match[1] in found:
            raise MeasureError(f"{match[1]} is printed twice")
        found[match[1]] = float(match[2])
    missing = [name for name in names or [] if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found
