"""Deterministic jitter"""

from typing import NamedTuple

import numpy as np

from ullic.edges import tie

HARMONICS = 3
MINIMUM_RIPPLE_PERIODS = 20
GRID_POINTS = 256


class RippleFit(NamedTuple):
    peak_to_peak: float
    positions: np.ndarray
    position_peak_to_peak: np.ndarray
    residual_rms: float


def _checked_edges(edges, f_ref, ratio):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("no edges to measure")
    if not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise ValueError(f"ratio must be a positive whole number, not {ratio!r}")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")

    # Check one edge per output period
    steps = np.diff(edges)
    period = 1 / (f_ref * ratio)
    if steps.size == 0 or np.any(np.abs(steps / period - 1) > 0.25):
        bad = int(np.argmax(np.abs(steps / period - 1))) if steps.size else 0
        raise ValueError(f"edge {bad + 1} does not follow its neighbour by one output period "
                         f"({period * 1e12:.1f} ps), so an edge is missing, extra or out of order")
    return edges


def ripple_fit(edges, f_ref, ratio, ripple_frequency, harmonics=HARMONICS):
    """Peak-to-peak of the time-interval error that follows the ripple, over every edge position."""
    edges = _checked_edges(edges, f_ref, ratio)
    if not ripple_frequency > 0:
        raise ValueError(f"ripple frequency must be positive, not {ripple_frequency!r}")
    if harmonics < 1 or harmonics * ripple_frequency >= f_ref / 2:
        raise ValueError(f"{harmonics} harmonics of {ripple_frequency / 1e6:g} MHz reach the "
                         f"Nyquist rate of one edge position ({f_ref / 2e6:g} MHz)")

    # Keep whole reference periods and enough ripple periods
    cycles = edges.size // ratio
    span = cycles / f_ref
    if span * ripple_frequency < MINIMUM_RIPPLE_PERIODS:
        raise ValueError(f"{edges.size} edges cover {span * ripple_frequency:.1f} ripple periods, "
                         f"at least {MINIMUM_RIPPLE_PERIODS} are needed")
    edges = edges[:cycles * ratio]
    error = tie(edges)

    # Fit each edge position with its own mean removed
    # The positions are never averaged together, so the error just before a pulse keeps
    # its own size beside the smaller error just after it.
    grid = np.linspace(0, 1 / ripple_frequency, GRID_POINTS, endpoint=False)
    fits = []
    residuals = []
    for position in range(ratio):
        times = edges[position::ratio]
        values = error[position::ratio] - error[position::ratio].mean()
        basis = _basis(times, ripple_frequency, harmonics)
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residuals.append(values - basis @ coefficients)
        fits.append(_basis(grid, ripple_frequency, harmonics)[:, 1:] @ coefficients[1:])
    fits = np.array(fits)
    spans = fits.max(axis=1) - fits.min(axis=1)
    return RippleFit(float(fits.max() - fits.min()), fits, spans,
                     float(np.sqrt(np.mean(np.concatenate(residuals) ** 2))))


def _basis(times, frequency, harmonics):
    columns = [np.ones_like(times)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def deterministic_jitter(edges, f_ref, ratio, ripple_frequency, harmonics=HARMONICS):
    return ripple_fit(edges, f_ref, ratio, ripple_frequency, harmonics).peak_to_peak


def total_bounded(edges, f_ref, ratio):
    """Peak-to-peak time-interval error of every edge: ripple, static sawtooth and dither."""
    edges = _checked_edges(edges, f_ref, ratio)
    cycles = edges.size // ratio
    if cycles < 2:
        raise ValueError(f"{edges.size} edges are fewer than two reference periods")
    error = tie(edges[:cycles * ratio], period=None)
    return float(error.max() - error.min())


def worst(values):
    """The largest of a non-empty list of figures, and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("worst needs a non-empty list of figures")
    if np.any(~np.isfinite(values)):
        raise ValueError(f"figure {int(np.argmax(~np.isfinite(values)))} is not finite")
    index = int(np.argmax(values))
    return float(values[index]), index
