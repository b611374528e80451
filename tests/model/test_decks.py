# ============================================================================
# test_decks.py  Decks built on a corner's header and netlist
# ============================================================================

import pytest

from model import decks


@pytest.fixture
def project(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "circuit" / "amp.sp").write_text(".subckt amp a b\nr1 a b 1k\n.ends amp\n")
    (tmp_path / "circuit" / "top.sp").write_text(".subckt top a\nx1 a 0 amp\n.ends top\n")
    (tmp_path / "bench" / "parts.sp").write_text("* parts\nvsrc a 0 1\n")
    (tmp_path / "bench" / "deck.sp").write_text(
        "Title of the deck\n.include ../circuit/amp.sp\n.include ../circuit/top.sp\n"
        ".include parts.sp\n.model image d_cosim sim_args=[\"$ROOT/build/image.vvp\"]\nx1 a top\n.end\n")
    (tmp_path / "header.spice").write_text("* typical\n.temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt amp a b\nr1 a b 2k\n.ends amp\n")
    return tmp_path


def build(project, needed=("amp",)):
    return decks.assemble(project / "bench" / "deck.sp", project / "header.spice", project / "cells.spice",
                          project, needed)


def test_cells_come_from_the_netlist_and_the_top_from_its_schematic(project):
    text = build(project)
    lines = text.splitlines()
    assert lines[0] == "* typical"
    assert lines[2] == f".include {project / 'cells.spice'}"
    assert "r1 a b 1k" not in text
    assert ".subckt top a" in text
    assert "vsrc a 0 1" in text
    assert "Title of the deck" not in text
    assert f"{project}/build/image.vvp" in text and "$ROOT" not in text


def test_cell_missing_from_the_netlist_fails(project):
    with pytest.raises(decks.DeckError, match="comparator"):
        build(project, needed=("amp", "comparator"))


def test_missing_include_fails(project):
    (project / "bench" / "parts.sp").unlink()
    with pytest.raises(decks.DeckError, match="missing"):
        build(project)


def test_include_loop_fails(project):
    (project / "bench" / "parts.sp").write_text(".include deck.sp\n")
    with pytest.raises(decks.DeckError, match="includes itself"):
        build(project)


@pytest.mark.parametrize("line", ["Error: a measure of the front copies failed", "error: no such vector",
                                  "doAnalyses: TRAN:  Timestep too small", "Error: no such vector as v(xf0.col)."])
def test_failed_run_is_seen(line):
    assert decks.failure(f"division = 0.96\n{line}\nother = 1\n")


def test_clean_log_passes():
    assert decks.failure("error_mv = 0.01\nsettle_error_mv_0 = -0.002\nNote: run done\n") is None
