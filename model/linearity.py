# ============================================================================
# linearity.py  DNL and INL of a transfer from its code edges
# ============================================================================

import math

import numpy as np


class EdgeError(ValueError):
    pass


def check_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3:
        raise EdgeError("at least three code edges are needed")
    if not np.all(np.isfinite(edges)):
        raise EdgeError("a code edge is missing or not a number")
    if np.any(np.diff(edges) <= 0):
        raise EdgeError("the code edges must rise")
    return edges


def endpoint_lsb(edges):
    """Mean code width between the first and the last edge."""
    edges = check_edges(edges)
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def dnl(edges):
    """Width of each code between two edges against the end-point code width, in LSB."""
    edges = check_edges(edges)
    return np.diff(edges) / endpoint_lsb(edges) - 1


def inl(edges):
    """Distance of each edge from the end-point line, in LSB."""
    edges = check_edges(edges)
    lsb = endpoint_lsb(edges)
    line = edges[0] + lsb * np.arange(len(edges))
    return (edges - line) / lsb


def inl_from_line(edges, first_edge, lsb):
    """Distance of each edge from a given line, in LSB (the ideal line, say)."""
    edges = check_edges(edges)
    if not (math.isfinite(first_edge) and math.isfinite(lsb) and lsb > 0):
        raise EdgeError("the line needs a finite first edge and a positive LSB")
    return (edges - first_edge - lsb * np.arange(len(edges))) / lsb


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise EdgeError("no finite values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])
