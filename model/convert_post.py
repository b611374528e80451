# ============================================================================
# convert_post.py  Codes of the convert bench from its latched bits
# ============================================================================

import os
import sys
from pathlib import Path

from model import gray, spice_log

LINES = ("dark", "step")
THRESHOLD = 0.5


def line_code(found, line):
    names = [f"{line}_g{bit}" for bit in range(gray.BITS)]
    word = gray.word_from_bits(spice_log.need(found, names), THRESHOLD)
    (valid,) = spice_log.need(found, [f"{line}_valid"])
    return gray.from_gray(word), int(gray.word_from_bits([valid], THRESHOLD))


def codes(found):
    result = {}
    for line in LINES:
        result[f"{line}_code"], result[f"{line}_flag"] = line_code(found, line)
    result["step_codes"] = result["step_code"] - result["dark_code"]
    return result


def main(folder):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    names = [f"{line}_{suffix}" for line in LINES for suffix in [f"g{bit}" for bit in range(gray.BITS)] + ["valid"]]
    spice_log.read(Path(folder) / "run.log", names)
    for name, value in codes(spice_log.figures(text)).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except (spice_log.LogError, ValueError, OSError) as error:
        print(f"Error: convert codes unreadable: {error}")
        sys.exit(1)
