# ============================================================================
# technique.py  Dark code under pixel and amplifier offsets
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import convert_post

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "technique"
SHIFT_V = 5e-3
TOLERANCE = 1
COPIED = ("circuit", "bench", "signoff", "tests", "rtl")


def copy_project(name):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part)
    shutil.copytree(ROOT / "build" / "rtl", folder / "build" / "rtl")
    return folder


def shift_reset(folder):
    deck = folder / "bench" / "convert_channel.sp"
    text = deck.read_text()
    text, count = re.subn(r"(?m)^\.param reset_shift\s*=\s*0\s*$", f".param reset_shift  = {SHIFT_V}", text)
    if count != 1:
        raise RuntimeError("convert_channel.sp has no reset_shift parameter to move")
    deck.write_text(text)


def shift_threshold(folder):
    """Move the input device's threshold up by SHIFT_V with a source in series with its gate."""
    netlist = folder / "circuit" / "column_amp.sp"
    text = netlist.read_text()
    pattern = r"(?m)^(xmin\s+\S+\s+)in(\s)"
    text, count = re.subn(pattern, r"\1in_shifted\2", text)
    if count != 1:
        raise RuntimeError("column_amp.sp has no single input device xmin on node in")
    text = text.replace(".ends column_amp", f"vshift  in in_shifted dc {SHIFT_V}\n.ends column_amp")
    netlist.write_text(text)


# The shifted threshold sits in the amplifier's schematic, so every variant
# runs on schematics, the drawn core included.
def dark_code(folder, corner):
    done = subprocess.run(["signoff", "sim", "signoff/column.toml", "convert", "--corner", corner, "--schematic"],
                          cwd=folder, capture_output=True, text=True)
    run = next(folder.glob("build/signoff/column.sim.convert/spec/convert/*/run.log"), None)
    # signoff sim exits non-zero when a row of the convert bench is missed on
    # the schematic. Only the dark code is read here, and a run log without
    # it fails below.
    if run is None:
        raise RuntimeError(f"{folder.name}: no run log\n{done.stdout}{done.stderr}")
    return convert_post.read(run)["dark_code"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    corner = parser.parse_args().corner

    variants = {"nominal": None, "pixel_reset_plus_5mv": shift_reset, "amp_threshold_plus_5mv": shift_threshold}
    folders = {}
    for name, change in variants.items():
        folders[name] = copy_project(name)
        if change:
            change(folders[name])

    with ThreadPoolExecutor(len(folders)) as pool:
        codes = dict(zip(folders, pool.map(lambda folder: dark_code(folder, corner), folders.values())))

    failed = False
    for name, code in codes.items():
        moved = code - codes["nominal"]
        print(f"{name}_dark_code = {code}")
        if name != "nominal":
            print(f"{name}_moved = {moved}")
            failed |= abs(moved) > TOLERANCE
    print("technique: " + ("FAILED, a dark code moved by more than 1" if failed else "dark code held within 1 code"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
