# ============================================================================
# test_area.py  Device area estimate of a netlist block
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "doc" / "area.py"
CASE = ROOT / "tests" / "cases" / "area_block.sp"


def run(netlist, block="area_block"):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), block], capture_output=True, text=True)


def figures(output):
    rows = {}
    for line in output.splitlines()[2:]:
        *label, count, figure, _unit = line.split()
        rows[" ".join(label)] = (int(count), float(figure))
    return rows


def garbled(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    netlist = tmp_path / "garbled.sp"
    netlist.write_text(text.replace(old, new))
    return run(netlist)


def test_known_block():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    rows = figures(done.stdout)
    assert rows["cap_cmim"] == (3, pytest.approx(250.0, rel=1e-3))
    assert rows["rhigh, rppd"] == (2, pytest.approx(60.0, rel=1e-3))
    assert rows["transistor gates"] == (2, pytest.approx(9.0, rel=1e-3))
    assert rows["transistor active"] == (2, pytest.approx(21.48, abs=0.05))
    assert rows["cap_cmim capacitance"] == (3, pytest.approx(0.379, abs=1e-3))


@pytest.mark.parametrize("old, new", [
    ("l=20u", "l=twenty"),
    ("w=4u l=1u ng=2", "w=4u ng=2"),
    ("l = 0.5u", "l = "),
    ("rppd w=1u", "rppd_typo w=1u"),
    ("xr2  a b vss", "r2  a b"),
    (".ends area_block\n", ""),
])
def test_garbled_line_fails(tmp_path, old, new):
    done = garbled(tmp_path, old, new)
    assert done.returncode != 0
    assert "area:" in done.stderr
    assert "cap_cmim" not in done.stdout


def test_missing_block_fails():
    done = run(CASE, "no_such_block")
    assert done.returncode != 0
    assert "no complete .subckt no_such_block" in done.stderr
