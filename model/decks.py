# ============================================================================
# decks.py  Bench decks on the corner's header and netlist
# ============================================================================

import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*(?:error\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)", re.IGNORECASE | re.MULTILINE)


class DeckError(Exception):
    pass


def netlist_cells(netlist):
    return {name.lower() for name in SUBCKT.findall(Path(netlist).read_text(errors="replace"))}


def inlined(path, cells, chain=()):
    """Lines of a deck file with its own includes in place.

    A block schematic under circuit/ is left out when the netlist holds that
    block, because the netlist carries the corner's view of it (extracted
    for a drawn block). The channel top is no block and comes in as written.
    """
    path = Path(path).resolve()
    if path in chain:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match[1]).resolve()
        if target.parent.name == "circuit" and target.stem.lower() in cells:
            continue
        lines.extend(inlined(target, cells, chain + (path,)))
    return lines


def assemble(deck, header, netlist, root, needed):
    """Header, netlist and the deck's body. The deck's title line gives way to the header's."""
    cells = netlist_cells(netlist)
    missing = sorted(set(needed) - cells)
    if missing:
        raise DeckError("the netlist lacks " + ", ".join(missing))
    body = "\n".join(inlined(deck, cells)[1:]).replace("$ROOT", str(root))
    return Path(header).read_text() + f".include {netlist}\n" + body + "\n"


def failure(output):
    """The first line of a log that voids the run, or None."""
    found = FAILURE.search(output)
    return found[0].strip() if found else None


def simulate(text, folder):
    """Run one deck in its own folder with ngspice. The log is returned, or DeckError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode} in {folder}")
    if reported := failure(output):
        raise DeckError(f"ngspice reported '{reported}' in {folder}")
    return output
