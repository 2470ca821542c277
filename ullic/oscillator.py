"""Oscillator figures"""

from typing import NamedTuple

import numpy as np


class Worst(NamedTuple):
    value: float
    index: int


def worst(values, sense):
    """Largest value for sense "max", smallest for "min", with its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("worst needs a non-empty list of values")
    if np.any(np.isnan(values)):
        raise ValueError(f"value {int(np.argmax(np.isnan(values)))} is not a number")
    if sense == "max":
        index = int(np.argmax(values))
    elif sense == "min":
        index = int(np.argmin(values))
    else:
        raise ValueError(f"sense must be max or min, not {sense!r}")
    return Worst(float(values[index]), index)


def supply_sensitivity(points):
    """Worst |(df/f)/(dV/V)| of (vdd, frequency) points against the middle supply."""
    points = sorted((float(vdd), float(frequency)) for vdd, frequency in points)
    if len(points) < 3:
        raise ValueError("supply sensitivity needs three or more supplies")
    if len(points) % 2 == 0:
        raise ValueError(
            f"{len(points)} supplies have no middle one, use an odd count")
    supplies = np.array([vdd for vdd, _ in points])
    frequencies = np.array([frequency for _, frequency in points])
    if np.any(np.diff(supplies) <= 0):
        raise ValueError("two points share a supply")
    if np.any(supplies <= 0) or np.any(frequencies <= 0):
        raise ValueError("supplies and frequencies must be positive")

    # Take each point against the middle supply
    middle = len(points) // 2
    vdd0, f0 = supplies[middle], frequencies[middle]
    others = np.arange(len(points)) != middle
    relative_frequency = (frequencies[others] - f0) / f0
    relative_supply = (supplies[others] - vdd0) / vdd0
    return float(np.max(np.abs(relative_frequency / relative_supply)))


def band_overlap(ranges):
    """Smallest overlap of adjacent bands in percent of the lower band's top."""
    ranges = np.asarray(ranges, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2 or ranges.shape[0] < 2:
        raise ValueError("band overlap needs two or more (f_bottom, f_top) pairs")
    bottoms, tops = ranges[:, 0], ranges[:, 1]
    if np.any(bottoms <= 0) or np.any(tops <= bottoms):
        index = int(np.argmax((bottoms <= 0) | (tops <= bottoms)))
        raise ValueError(f"band {index} has bottom {bottoms[index]!r} "
                         f"not below top {tops[index]!r}")

    # Reject bands out of order
    # A list in falling order would otherwise report every band as a large overlap.
    if np.any(np.diff(bottoms) <= 0) or np.any(np.diff(tops) <= 0):
        raise ValueError("band frequencies must rise with the band index")

    overlaps = (tops[:-1] - bottoms[1:]) / tops[:-1] * 100.0
    return float(np.min(overlaps))


class Ripple(NamedTuple):
    sensitivity: float
    in_phase: float
    quadrature: float
    ring_frequency: float


def ripple_sensitivity(edges, ripple_frequency, relative_ripple, start=None, cycles=1):
    """Dynamic (df/f)/(dV/V) of an edge train under a supply ripple of sin(2 pi f t).

    in_phase lies along the ripple and quadrature a quarter period ahead of it.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("ripple sensitivity needs a non-empty list of edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges contain a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if not ripple_frequency > 0 or not relative_ripple > 0:
        raise ValueError("ripple frequency and amplitude must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of ripple periods, not {cycles!r}")

    # Cut whole ripple periods
    if start is None:
        start = edges[0]
    stop = start + cycles / ripple_frequency
    if edges[0] > start or edges[-1] < stop:
        raise ValueError(
            f"edges span {edges[0]:.4e} to {edges[-1]:.4e} s, short of the window "
            f"{start:.4e} to {stop:.4e} s")
    window = edges[(edges >= start) & (edges <= stop)]
    if window.size < 20 * cycles:
        raise ValueError(f"only {window.size} edges in {cycles} ripple periods")

    # Fit the edge count against time
    # The square term takes up what is left of the start-up drift. Over a single ripple
    # period it trades some accuracy on the cosine for that, which simulated edges can afford.
    count = np.arange(window.size, dtype=float)
    middle = 0.5 * (start + stop)
    scale = stop - start
    relative = (window - middle) / scale
    angle = 2 * np.pi * ripple_frequency * window
    basis = np.column_stack((np.ones_like(window), relative, relative ** 2,
                             np.sin(angle), np.cos(angle)))
    solution, *_ = np.linalg.lstsq(basis, count, rcond=None)
    residual = count - basis @ solution

    # A lost or doubled edge leaves a whole-cycle step
    if np.max(np.abs(residual)) > 0.1:
        raise ValueError(
            f"edge count departs {np.max(np.abs(residual)):.3f} cycles from the fit, "
            "an edge is missing or doubled")

    # Differentiate the phase into frequency
    mean_frequency = solution[1] / scale
    if not mean_frequency > 0:
        raise ValueError("edges give no positive mean frequency")
    omega = 2 * np.pi * ripple_frequency
    sine, cosine = solution[3], solution[4]
    in_phase = -omega * cosine / mean_frequency / relative_ripple
    quadrature = omega * sine / mean_frequency / relative_ripple
    return Ripple(float(np.hypot(in_phase, quadrature)), float(in_phase), float(quadrature),
                  float(mean_frequency))
