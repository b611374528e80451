# ============================================================================
# test_linearity.py  DNL, INL and worst values from code edges
# ============================================================================

import numpy as np
import pytest

from model import linearity

LSB = 0.0625


def ideal(count=101, first=0.5):
    return first + LSB * np.arange(count)


def test_ideal_edges_give_zero_dnl_and_inl():
    edges = ideal()
    assert np.allclose(linearity.dnl(edges), 0, atol=1e-12)
    assert np.allclose(linearity.inl(edges), 0, atol=1e-12)
    assert linearity.endpoint_lsb(edges) == pytest.approx(LSB)


def test_one_wide_code_gives_its_dnl():
    edges = ideal()
    edges[51:] += 0.5 * LSB
    widths = linearity.dnl(edges)
    lsb = linearity.endpoint_lsb(edges)
    assert widths[50] == pytest.approx(1.5 * LSB / lsb - 1)
    assert widths[50] == pytest.approx(1.5 / 1.005 - 1)
    assert widths[10] == pytest.approx(LSB / lsb - 1)
    assert linearity.worst(widths) == pytest.approx(widths[50])


def test_narrow_code_is_negative():
    edges = ideal()
    edges[31:] -= 0.25 * LSB
    assert linearity.dnl(edges)[30] < -0.24


def test_gain_error_gives_its_inl_against_the_ideal_line():
    codes = np.arange(1024)
    edges = 0.5 + LSB * 1.01 * codes
    distance = linearity.inl_from_line(edges, 0.5, LSB)
    assert distance[-1] == pytest.approx(0.01 * 1023)
    assert distance[512] == pytest.approx(5.12)
    assert np.allclose(linearity.inl(edges), 0, atol=1e-9)


def test_bow_gives_its_end_point_inl():
    codes = np.arange(1024)
    bow = 2.0 * (codes / 1023) * (1 - codes / 1023) * 4
    edges = LSB * (codes + bow)
    distance = linearity.inl(edges)
    assert distance[0] == pytest.approx(0)
    assert distance[-1] == pytest.approx(0)
    assert linearity.worst(distance) == pytest.approx(2.0, rel=1e-3)


def test_swapped_sign_and_factor_of_two_are_caught():
    codes = np.arange(1024)
    bow = (codes / 1023) * (1 - codes / 1023) * 4
    worst = linearity.worst(linearity.inl(LSB * (codes + bow)))
    assert worst == pytest.approx(1.0, rel=1e-3)
    assert linearity.worst(linearity.inl(LSB * (codes - bow))) == pytest.approx(-1.0, rel=1e-3)
    assert linearity.worst(linearity.inl(LSB * (codes + 2 * bow))) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("values, expected", [([0.2, -0.7, 0.5], -0.7), ([-0.2, 0.7, -0.5], 0.7),
                                              ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_in_both_orders(values, expected):
    assert linearity.worst(values) == expected
    assert linearity.worst(values[::-1]) == expected


@pytest.mark.parametrize("edges", [[0.0, 0.1], [0.0, np.nan, 0.2], [0.0, 0.2, 0.1], [0.0, 0.1, 0.1], []])
def test_garbled_edges_fail(edges):
    with pytest.raises(linearity.EdgeError):
        linearity.dnl(edges)


def test_worst_of_nothing_fails():
    with pytest.raises(linearity.EdgeError):
        linearity.worst([])
    with pytest.raises(linearity.EdgeError):
        linearity.worst([0.1, np.inf])
