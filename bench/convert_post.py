# ============================================================================
# convert_post.py  Codes of the convert bench from its latched Gray word
# ============================================================================

import os
import sys
from pathlib import Path

from bench import gray, spice_log

LINES = ("dark", "step")


def whole(value, name, allowed):
    nearest = round(value)
    if abs(value - nearest) > 0.1 or nearest not in allowed:
        raise ValueError(f"{name} reads {value:.3f}, which is no valid level")
    return nearest


def codes(found):
    result = {}
    for line in LINES:
        word, flag = spice_log.need(found, [f"{line}_gray", f"{line}_valid"])
        result[f"{line}_code"] = gray.from_gray(whole(word, f"{line}_gray", range(1 << gray.BITS)))
        result[f"{line}_flag"] = whole(flag, f"{line}_valid", (0, 1))
    result["step_codes"] = result["step_code"] - result["dark_code"]
    return result


def read(log):
    """Codes of a convert run's log, after its measures are checked."""
    names = [f"{line}_{suffix}" for line in LINES for suffix in ("gray", "valid")]
    spice_log.read(log, names)
    return codes(spice_log.figures(Path(log).read_text(errors="replace")))


def main(folder):
    for name, value in read(Path(folder) / "run.log").items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except (spice_log.LogError, ValueError, OSError) as error:
        print(f"Error: convert codes unreadable: {error}")
        sys.exit(1)
