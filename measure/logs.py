import math
import re
from pathlib import Path

import numpy as np

from .waves import MeasureError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LEVEL = re.compile(r"^level\s+(\S+)\s+gain_p\s+(\S+)\s+gain_n\s+(\S+)\s*$")


def text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file at {path}")
    return path.read_text(errors="replace")


def number(value, what):
    try:
        found = float(value)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(found):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return found


def printed(log, names):
    """The named figures that a run printed as 'name = value', each once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return found


def gain_levels(log):
    """Output levels of the open_loop bench (V from the operating point) and each inverter's gain (dB) there."""
    rows = []
    for line in log.splitlines():
        if line.split()[:1] == ["level"]:
            match = LEVEL.match(line.strip())
            if not match:
                raise MeasureError(f"open_loop line is not 'level OFFSET gain_p DB gain_n DB': {line.strip()}")
            rows.append([number(value, "open_loop level") for value in match.groups()])
    if len(rows) < 3:
        raise MeasureError(f"open_loop printed {len(rows)} output levels, 3 or more are needed")
    table = np.array(sorted(rows))
    if np.any(np.diff(table[:, 0]) == 0):
        raise MeasureError("open_loop printed one output level twice")
    return table[:, 0], table[:, 1], table[:, 2]


def sample_runs(folder, corner=None):
    """Run folders of a mismatch run (CORNER_sample_N), in sample order, numbered 1 to N with no gap."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"no folder {folder}")
    pattern = re.compile((re.escape(corner) if corner else ".+") + r"_sample_(\d+)")
    found = {int(match.group(1)): run for run in folder.iterdir() if (match := pattern.fullmatch(run.name))}
    if not found:
        raise MeasureError(f"no sample runs in {folder}")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MeasureError(f"the samples in {folder} are not numbered 1 to {len(found)}")
    return [found[number] for number in sorted(found)]
