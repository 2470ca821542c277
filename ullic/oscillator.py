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


def ripple_sensitivities(edges, tones, start, span, opposite=None):
    """Dynamic (df/f)/(dV/V) of an edge train at each tone of a supply ripple.

    tones maps each ripple frequency to its relative amplitude, the ripple being the sum of
    amplitude * sin(2 pi f t). The window runs from start for span seconds, which must hold a
    whole number of periods of every tone. in_phase lies along a tone and quadrature a quarter
    period ahead of it.

    opposite takes the edges of a second run from the same start with every tone inverted.
    Half the difference of the two fits is then kept, which removes the drift that both runs
    share and the even-order products of the tones.
    """
    results = _tone_fit(edges, tones, start, span)
    if opposite is None:
        return results
    inverted = _tone_fit(opposite, tones, start, span)
    paired = {}
    for frequency, result in results.items():
        in_phase = 0.5 * (result.in_phase - inverted[frequency].in_phase)
        quadrature = 0.5 * (result.quadrature - inverted[frequency].quadrature)
        paired[frequency] = Ripple(float(np.hypot(in_phase, quadrature)), in_phase, quadrature,
                                   0.5 * (result.ring_frequency + inverted[frequency].ring_frequency))
    return paired


def _tone_fit(edges, tones, start, span):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("ripple sensitivity needs a non-empty list of edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges contain a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if not tones:
        raise ValueError("ripple sensitivity needs one or more tones")
    frequencies = np.array(sorted(tones), dtype=float)
    amplitudes = np.array([tones[frequency] for frequency in sorted(tones)], dtype=float)
    if not np.all(frequencies > 0) or not np.all(amplitudes > 0):
        raise ValueError("ripple frequencies and amplitudes must be positive")
    if not span > 0:
        raise ValueError("the window must have a positive span")

    # Check the window holds whole periods of every tone
    periods = frequencies * span
    if np.any(np.abs(periods - np.round(periods)) > 1e-6) or np.any(np.round(periods) < 1):
        raise ValueError(f"a span of {span:.4e} s is not a whole number of periods of every tone")

    # Cut the window
    stop = start + span
    if edges[0] > start or edges[-1] < stop:
        raise ValueError(
            f"edges span {edges[0]:.4e} to {edges[-1]:.4e} s, short of the window "
            f"{start:.4e} to {stop:.4e} s")
    window = edges[(edges >= start) & (edges <= stop)]
    if window.size < 20 * np.round(periods).max():
        raise ValueError(f"only {window.size} edges in {np.round(periods).max():.0f} periods "
                         "of the fastest tone")

    # Fit the edge count against time
    # The square term takes up what is left of the start-up drift. Against the slowest tone's
    # single period it trades some accuracy on the cosines for that, which simulated edges can afford.
    count = np.arange(window.size, dtype=float)
    middle = 0.5 * (start + stop)
    relative = (window - middle) / span
    angles = 2 * np.pi * np.outer(window, frequencies)
    basis = np.column_stack((np.ones_like(window), relative, relative ** 2,
                             np.sin(angles), np.cos(angles)))
    solution, *_ = np.linalg.lstsq(basis, count, rcond=None)
    residual = count - basis @ solution

    # A lost or doubled edge leaves a whole-cycle step
    if np.max(np.abs(residual)) > 0.1:
        raise ValueError(
            f"edge count departs {np.max(np.abs(residual)):.3f} cycles from the fit, "
            "an edge is missing or doubled")

    # Differentiate the phase into frequency
    # Each tone's sine and cosine in the count become its Fourier coefficients in frequency.
    mean_frequency = solution[1] / span
    if not mean_frequency > 0:
        raise ValueError("edges give no positive mean frequency")
    sines = solution[3:3 + frequencies.size]
    cosines = solution[3 + frequencies.size:]
    results = {}
    for frequency, amplitude, sine, cosine in zip(frequencies, amplitudes, sines, cosines):
        omega = 2 * np.pi * frequency
        in_phase = -omega * cosine / mean_frequency / amplitude
        quadrature = omega * sine / mean_frequency / amplitude
        results[float(frequency)] = Ripple(float(np.hypot(in_phase, quadrature)),
                                           float(in_phase), float(quadrature),
                                           float(mean_frequency))
    return results
