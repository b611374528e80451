# ============================================================================
# test_spice_log.py  Reading figures from an ngspice log
# ============================================================================

import pytest

from bench import spice_log

LOG = """
No. of Data Rows : 653
tdark               =  8.282781e-08 from=  1.0e-07 to=  2.0e-07
dark_b0 = 1.0000000000e+00
column_step_mv = 4.0001e+01
column_step_mv = 3.9990e+01
"""


def test_last_value_wins():
    found = spice_log.figures(LOG)
    assert found["column_step_mv"] == pytest.approx(39.99)
    assert found["tdark"] == pytest.approx(8.282781e-08)


def test_missing_figure_fails():
    with pytest.raises(spice_log.LogError):
        spice_log.need(spice_log.figures(LOG), ["dark_b1"])


def test_garbled_figure_is_not_read():
    found = spice_log.figures("dark_b0 = 1.0x5\nsink_ua = nan\n")
    assert "dark_b0" not in found
    with pytest.raises(spice_log.LogError):
        spice_log.need(found, ["dark_b0"])


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("meas tran dark_b0 when v(x)=0.5 failed!\ndark_b0 = 1.0\n")
    with pytest.raises(spice_log.LogError):
        spice_log.read(log, ["dark_b0"])


def test_absent_file_fails(tmp_path):
    with pytest.raises(OSError):
        spice_log.read(tmp_path / "none.log", ["x"])
