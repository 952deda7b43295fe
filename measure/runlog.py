import os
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
