"""Reference spur"""

import numpy as np

from ullic.edges import _strictly_increasing, periods, tie

MINIMUM_REFERENCE_PERIODS = 16


def reference_spurs_dbc(edges, f_ref, ratio, harmonics=None):
    """Sideband levels in dBc at 1, 2 .. harmonics times f_ref from rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    if not isinstance(ratio, (int, np.integer)) or ratio < 2:
        raise ValueError(f"ratio must be a whole number of 2 or more, not {ratio!r}")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    highest = ratio // 2
    if harmonics is None:
        harmonics = highest
    if not 1 <= harmonics <= highest:
        raise ValueError(f"harmonics must be 1 to {highest} for ratio {ratio}")

    # Check one edge per output period
    output_periods = periods(edges)
    period = output_periods.mean()
    spread = np.abs(output_periods / period - 1.0)
    if np.any(spread > 0.25):
        index = int(np.argmax(spread))
        raise ValueError(
            f"period {index} is {output_periods[index] * 1e12:.1f} ps against a mean of "
            f"{period * 1e12:.1f} ps, so an edge is missing or extra")
    if abs(period * ratio * f_ref - 1.0) > 0.01:
        raise ValueError(
            f"edges run at {1e-6 / period:.3f} MHz, not {ratio} x "
            f"{f_ref * 1e-6:.3f} MHz, so the clock is not locked to the reference")

    # Keep the last whole reference periods
    cycles = (edges.size - 1) // ratio
    if cycles < MINIMUM_REFERENCE_PERIODS:
        raise ValueError(
            f"{edges.size} edges cover {cycles} reference periods at ratio {ratio}, "
            f"at least {MINIMUM_REFERENCE_PERIODS} are needed")
    edges = edges[edges.size - cycles * ratio:]
    period = np.diff(edges).mean()

    # Take the tone of the time-interval error at each harmonic
    interval_error = tie(edges)
    count = np.arange(interval_error.size)
    levels = []
    for harmonic in range(1, harmonics + 1):
        phasor = np.dot(interval_error, np.exp(-2j * np.pi * harmonic * count / ratio))

        # Halve the scaling at the Nyquist bin
        # A real tone there folds onto itself rather than into a conjugate pair.
        scale = 1.0 if 2 * harmonic == ratio else 2.0
        amplitude = scale * abs(phasor) / interval_error.size

        # Convert the peak phase deviation into a sideband level
        deviation = 2 * np.pi * amplitude / period
        levels.append(20 * np.log10(deviation / 2) if deviation > 0 else -np.inf)
    return np.array(levels)


def reference_spur_dbc(edges, f_ref, ratio):
    """Sideband level in dBc at f_ref from rising-edge times, one edge an output period."""
    return float(reference_spurs_dbc(edges, f_ref, ratio, harmonics=1)[0])


def _window_edges(rising, falling, window, f_ref, ratio):
    """The edges inside a window of whole reference periods, checked, and the periods it holds."""
    if not isinstance(ratio, (int, np.integer)) or ratio < 2:
        raise ValueError(f"ratio must be a whole number of 2 or more, not {ratio!r}")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    start, stop = (float(value) for value in window)
    if not stop > start:
        raise ValueError(f"the window must end after it starts, not {start!r} to {stop!r}")

    # Count whole reference periods in the window
    span = (stop - start) * f_ref
    cycles = int(round(span))
    if abs(span - cycles) > 0.01:
        raise ValueError(
            f"the window spans {span:.3f} reference periods, not a whole number")
    if cycles < MINIMUM_REFERENCE_PERIODS:
        raise ValueError(
            f"the window spans {cycles} reference periods, "
            f"at least {MINIMUM_REFERENCE_PERIODS} are needed")

    # Keep the edges inside the window
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size == 0 or falling.size == 0:
        raise ValueError(
            f"{rising.size} rising and {falling.size} falling edges given, both kinds are needed")
    rising = _strictly_increasing(rising, "rising edges")
    falling = _strictly_increasing(falling, "falling edges")
    rising = rising[(rising >= start) & (rising < stop)]
    falling = falling[(falling >= start) & (falling < stop)]

    # Check that rising and falling edges alternate
    times = np.concatenate((rising, falling))
    kinds = np.concatenate((np.ones(rising.size, dtype=bool), np.zeros(falling.size, dtype=bool)))
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(np.diff(times) <= 0):
        index = int(np.argmax(np.diff(times) <= 0))
        raise ValueError(f"a rising and a falling edge share the time {times[index]!r}")
    repeats = np.flatnonzero(kinds[1:] == kinds[:-1])
    if repeats.size:
        index = int(repeats[0])
        kind = "rising" if kinds[index] else "falling"
        raise ValueError(
            f"two {kind} edges follow each other at {times[index]!r} and {times[index + 1]!r}, "
            f"so rising and falling edges do not alternate")

    # Check one rising edge an output period
    expected = cycles * ratio
    if rising.size != expected:
        raise ValueError(
            f"{rising.size} rising edges lie in a window of {cycles} reference periods, "
            f"not {expected} at ratio {ratio}, so edges are missing or extra")
    for name, times in (("rising", rising), ("falling", falling)):
        output_periods = np.diff(times)
        if output_periods.size == 0:
            raise ValueError(f"only {times.size} {name} edge lies in the window")
        spread = np.abs(output_periods / output_periods.mean() - 1.0)
        if np.any(spread > 0.25):
            index = int(np.argmax(spread))
            raise ValueError(
                f"{name} period {index} in the window is {output_periods[index] * 1e12:.1f} ps "
                f"against a mean of {output_periods.mean() * 1e12:.1f} ps, so an edge is missing or extra")
    period = np.diff(rising).mean()
    if abs(period * ratio * f_ref - 1.0) > 0.01:
        raise ValueError(
            f"edges run at {1e-6 / period:.3f} MHz, not {ratio} x "
            f"{f_ref * 1e-6:.3f} MHz, so the clock is not locked to the reference")
    return rising, falling, start, stop, cycles


def _tone(starts, ends, frequency):
    """Fourier coefficient at frequency of a waveform that is 1 over each interval and 0 elsewhere."""
    omega = 2 * np.pi * frequency
    return np.sum(np.exp(-1j * omega * starts) - np.exp(-1j * omega * ends)) / (1j * omega)


def waveform_sidebands_dbc(rising, falling, window, f_ref, ratio):
    """Levels in dBc of the sidebands at f_out - f_ref and f_out + f_ref of the two-level clock."""
    rising, falling, start, stop, cycles = _window_edges(rising, falling, window, f_ref, ratio)

    # Build the high intervals, from the window's ends where the clock is high there
    rising = rising - start
    falling = falling - start
    length = stop - start
    if falling[0] < rising[0]:
        rising = np.insert(rising, 0, 0.0)
    if rising[-1] > falling[-1]:
        falling = np.append(falling, length)

    # Take the tones on the window's own reference grid
    # The measured window sets the line spacing, so a locked clock leaks nothing
    # from its carrier into the sideband lines.
    line = cycles / length
    carrier = _tone(rising, falling, ratio * line)
    if carrier == 0:
        raise ValueError("the clock has no carrier at f_out in the window")
    levels = []
    for offset in (-1, 1):
        sideband = _tone(rising, falling, (ratio + offset) * line)
        levels.append(20 * np.log10(abs(sideband) / abs(carrier)) if sideband != 0 else -np.inf)
    return tuple(levels)


def waveform_spur_dbc(rising, falling, window, f_ref, ratio):
    """The worse of the two sidebands at f_out +- f_ref of the two-level clock, in dBc."""
    return float(max(waveform_sidebands_dbc(rising, falling, window, f_ref, ratio)))


def edge_displacements_ps(rising, falling, window, f_ref, ratio):
    """Mean displacement in ps of the rising and of the falling edge at each position after the reference edge.

    Position k is the k-th edge of its kind after the reference edge, and the ideal clock has
    one period and an even duty, fitted to both kinds together.
    """
    rising, falling, start, _, _ = _window_edges(rising, falling, window, f_ref, ratio)

    # Place each edge on an ideal clock of even duty
    rising_index = np.arange(rising.size)
    falling_index = np.arange(falling.size)
    falling_slots = falling_index + (0.5 if rising[0] < falling[0] else -0.5)

    # Fit that clock to both edges
    slots = np.concatenate((rising_index, falling_slots))
    period, offset = np.polyfit(slots, np.concatenate((rising, falling)) - start, 1)
    rising_error = rising - start - (period * rising_index + offset)
    falling_error = falling - start - (period * falling_slots + offset)

    # Average over the reference periods at each position
    positions = range(ratio)
    rising_means = [rising_error[rising_index % ratio == position].mean() for position in positions]
    falling_means = [falling_error[falling_index % ratio == position].mean() for position in positions]
    return np.array(rising_means) * 1e12, np.array(falling_means) * 1e12
