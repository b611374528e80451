# ============================================================================
# test_convert_post.py  Codes read back from the convert log
# ============================================================================

import pytest

from model import convert_post, gray


def log_lines(line, code, valid=True):
    word = gray.to_gray(code)
    text = [f"{line}_g{bit} = {1.0 if word >> bit & 1 else 0.0}" for bit in range(10)]
    return text + [f"{line}_valid = {1.0 if valid else 0.0}"]


def write(tmp_path, dark, step, valid=True):
    (tmp_path / "run.log").write_text("\n".join(log_lines("dark", dark) + log_lines("step", step, valid)) + "\n")


def test_codes_and_difference(tmp_path, capsys):
    write(tmp_path, 9, 649)
    convert_post.main(tmp_path)
    out = capsys.readouterr().out
    assert "dark_code = 9" in out
    assert "step_code = 649" in out
    assert "step_codes = 640" in out


def test_difference_keeps_its_sign(tmp_path, capsys):
    write(tmp_path, 649, 9)
    convert_post.main(tmp_path)
    assert "step_codes = -640" in capsys.readouterr().out


def test_flag_is_reported(tmp_path, capsys):
    write(tmp_path, 8, 1023, valid=False)
    convert_post.main(tmp_path)
    assert "step_flag = 0" in capsys.readouterr().out


def test_missing_bit_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(log_lines("dark", 8)[1:] + log_lines("step", 648)))
    with pytest.raises(Exception):
        convert_post.main(tmp_path)
