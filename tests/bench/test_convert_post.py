# ============================================================================
# test_convert_post.py  Codes read back from the convert log
# ============================================================================

import pytest

from bench import convert_post, gray


def write(tmp_path, dark, step, valid=1.0, dark_word=None):
    word = gray.to_gray(dark) if dark_word is None else dark_word
    lines = [f"dark_gray = {word}", "dark_valid = 1.0", f"step_gray = {gray.to_gray(step)}", f"step_valid = {valid}"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")


def run(tmp_path, capsys):
    convert_post.main(tmp_path)
    return capsys.readouterr().out


def test_codes_and_difference(tmp_path, capsys):
    write(tmp_path, 9, 649)
    out = run(tmp_path, capsys)
    assert "dark_code = 9" in out
    assert "step_code = 649" in out
    assert "step_codes = 640" in out


def test_gray_word_is_decoded_not_taken_as_binary(tmp_path, capsys):
    write(tmp_path, 2, 3)
    out = run(tmp_path, capsys)
    assert "dark_code = 2" in out and "step_code = 3" in out


def test_difference_keeps_its_sign(tmp_path, capsys):
    write(tmp_path, 649, 9)
    assert "step_codes = -640" in run(tmp_path, capsys)


def test_flag_is_reported(tmp_path, capsys):
    write(tmp_path, 8, 1023, valid=0.0)
    assert "step_flag = 0" in run(tmp_path, capsys)


@pytest.mark.parametrize("word", [12.5, 1024.0, -1.0])
def test_word_between_levels_fails(tmp_path, word):
    write(tmp_path, 8, 648, dark_word=word)
    with pytest.raises(ValueError):
        convert_post.main(tmp_path)


def test_missing_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("dark_gray = 12\ndark_valid = 1\n")
    with pytest.raises(Exception):
        convert_post.main(tmp_path)


def test_failed_measure_fails(tmp_path):
    write(tmp_path, 8, 648)
    with open(tmp_path / "run.log", "a") as handle:
        handle.write("meas tran step_gray find v(gray_code) at=37.5u failed!\n")
    with pytest.raises(Exception):
        convert_post.main(tmp_path)
