# ============================================================================
# test_gray.py  Gray conversion and bit slicing
# ============================================================================

import pytest

from bench import gray


def test_known_words():
    assert gray.to_gray(8) == 0b0000001100
    assert gray.from_gray(0b0000001100) == 8
    assert gray.from_gray(gray.to_gray(648)) == 648
    assert gray.to_gray(1023) == 0b1000000000


def test_round_trip_and_single_bit_steps():
    for value in range(1024):
        assert gray.from_gray(gray.to_gray(value)) == value
    for value in range(1023):
        changed = gray.to_gray(value) ^ gray.to_gray(value + 1)
        assert changed and changed & (changed - 1) == 0


def test_decoder_is_not_identity_or_halved():
    assert gray.from_gray(0b11) == 2
    assert gray.from_gray(0b10) == 3


def test_out_of_range_fails():
    with pytest.raises(ValueError):
        gray.from_gray(1024)
    with pytest.raises(ValueError):
        gray.to_gray(-1)
