# ============================================================================
# spice_log.py  Figures printed by an ngspice run
# ============================================================================

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*(?:$|from=|at=|targ=|trig=)")


class LogError(Exception):
    pass


def figures(text):
    """Every 'name = number' line, the last value of each name kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def need(found, names):
    """The named figures, each a finite number, or LogError."""
    missing = [name for name in names if name not in found]
    if missing:
        raise LogError("missing from the log: " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise LogError("not a finite number: " + ", ".join(bad))
    return [found[name] for name in names]


def read(path, names):
    with open(path, errors="replace") as handle:
        text = handle.read()
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\S*meas\S*\s+\w+\s+(\S+).*failed!)", text)
    failed = {(first or second).lower() for first, second in failed}
    if wanted_failed := failed & set(names):
        raise LogError("measure failed: " + ", ".join(sorted(wanted_failed)))
    return need(figures(text), names)
