"""Reference spur tests"""

import math

import numpy as np
import pytest

from ullic.spur import (edge_displacements_ps, reference_spur_dbc, reference_spurs_dbc,
                        waveform_sidebands_dbc, waveform_spur_dbc)

F_REF = 100e6
RATIO = 8
PERIOD = 1 / (RATIO * F_REF)
T_REF = 1 / F_REF
START = 3.1e-9


def modulated_train(amplitude, cycles=40, ratio=RATIO, phase=0.3, start=3.1e-9):
    period = 1 / (ratio * F_REF)
    count = np.arange(cycles * ratio + 1)
    return start + count * period + amplitude * np.sin(2 * np.pi * count / ratio + phase)


def sideband(amplitude, period=PERIOD):
    return 20 * np.log10(np.pi * amplitude / period)


def test_sinusoidal_modulation():
    for amplitude in (1e-12, 2e-12, 20e-12):
        spur = reference_spur_dbc(modulated_train(amplitude), F_REF, RATIO)
        print(f"{amplitude * 1e12:.0f} ps tone: {spur:.3f} dBc, "
              f"expected {sideband(amplitude):.3f} dBc")
        assert spur == pytest.approx(sideband(amplitude), abs=0.5)
        assert spur == pytest.approx(sideband(amplitude), abs=0.05)


def test_halved_amplitude():
    full = reference_spur_dbc(modulated_train(4e-12), F_REF, RATIO)
    half = reference_spur_dbc(modulated_train(2e-12), F_REF, RATIO)
    print(f"full {full:.2f} dBc, half {half:.2f} dBc")
    assert full - half == pytest.approx(20 * np.log10(2), abs=0.05)
    assert abs(half - sideband(4e-12)) > 0.5


def test_swapped_edges():
    edges = modulated_train(2e-12)
    edges[[100, 101]] = edges[[101, 100]]
    with pytest.raises(ValueError, match="not strictly increasing"):
        reference_spur_dbc(edges, F_REF, RATIO)


def test_missing_or_extra_edge():
    edges = modulated_train(2e-12)
    with pytest.raises(ValueError, match="missing or extra"):
        reference_spur_dbc(np.delete(edges, 150), F_REF, RATIO)
    extra = np.insert(edges, 150, (edges[149] + edges[150]) / 2)
    with pytest.raises(ValueError, match="missing or extra"):
        reference_spur_dbc(extra, F_REF, RATIO)


def test_too_few_periods():
    reference_spur_dbc(modulated_train(2e-12, cycles=16), F_REF, RATIO)
    with pytest.raises(ValueError, match="15 reference periods"):
        reference_spur_dbc(modulated_train(2e-12, cycles=15), F_REF, RATIO)


def test_wrong_ratio():
    with pytest.raises(ValueError, match="not locked"):
        reference_spur_dbc(modulated_train(2e-12), F_REF, 7)


def test_sawtooth_correction():
    correction = 20e-12
    for ratio in (6, 7, 8):
        period = 1 / (ratio * F_REF)
        count = np.arange(40 * ratio + 1)

        # Drift by correction / ratio a period and pull back once a reference period
        edges = count * period + correction / ratio * (count % ratio)
        spurs = reference_spurs_dbc(edges, F_REF, ratio)
        rough = 20 * np.log10(correction / period)
        print(f"ratio {ratio}: {spurs[0]:.3f} dBc against 20 log10(c/Tout) "
              f"{rough:.3f} dBc, {spurs[0] - rough:+.3f} dB")
        assert spurs[0] == pytest.approx(rough, abs=0.5)

        # Compare each harmonic with the sampled sawtooth
        for harmonic, spur in enumerate(spurs[:(ratio - 1) // 2], start=1):
            amplitude = correction / (ratio * np.sin(np.pi * harmonic / ratio))
            assert spur == pytest.approx(sideband(amplitude, period), abs=0.01)


def test_noise_and_drift():
    generator = np.random.default_rng(1)
    edges = modulated_train(2e-12, cycles=200)
    edges += 1e-12 * generator.standard_normal(edges.size)
    edges *= 1 + 20e-6
    spur = reference_spur_dbc(edges, F_REF, RATIO)
    print(f"2 ps tone with 1 ps rms jitter and 20 ppm drift: {spur:.3f} dBc")
    assert spur == pytest.approx(sideband(2e-12), abs=0.5)


def test_clean_train():
    spur = reference_spur_dbc(modulated_train(0.0), F_REF, RATIO)
    print(f"unmodulated train: {spur:.1f} dBc from rounding alone")
    assert spur < -200


def test_harmonics():
    count = np.arange(40 * RATIO + 1)
    edges = count * PERIOD + 3e-12 * np.sin(4 * np.pi * count / RATIO)
    spurs = reference_spurs_dbc(edges, F_REF, RATIO)
    assert spurs.size == 4
    assert spurs[1] == pytest.approx(sideband(3e-12), abs=0.05)
    assert spurs[0] < sideband(3e-12) - 40


def clock(rising_shift=None, falling_shift=None, cycles=32, ratio=RATIO, lead=0.3, duty=0.5):
    """Both edge trains of a clock that runs a reference period either side of its window.

    The shifts take the nominal edge times and give each edge's displacement.
    """
    period = 1 / (ratio * F_REF)
    count = np.arange(-ratio, (cycles + 1) * ratio)
    rising = START + (count + lead) * period
    falling = rising + duty * period
    if rising_shift is not None:
        rising = rising + rising_shift(rising)
    if falling_shift is not None:
        falling = falling + falling_shift(falling)
    return rising, falling, (START, START + cycles * T_REF)


def tone(amplitude, phase=0.3, harmonic=1):
    return lambda times: amplitude * np.sin(2 * np.pi * harmonic * F_REF * (times - START) + phase)


def late_falling_edge(delay, position, period=PERIOD):
    """Delay the falling edge at one position in each reference period."""
    def shift(times):
        slot = np.floor((times - START) / period).astype(int) % round(1 / (period * F_REF))
        return np.where(slot == position, delay, 0.0)
    return shift


def sampled_sidebands(rising, falling, window, ratio=RATIO, step=0.05e-12):
    """Sideband levels from an FFT of the clock sampled densely over the window."""
    start, stop = window
    samples = int(round((stop - start) / step))
    times = start + (np.arange(samples) + 0.5) * (stop - start) / samples
    high = np.searchsorted(rising, times) - np.searchsorted(falling, times)
    high -= high.min()
    spectrum = np.abs(np.fft.rfft(high))
    cycles = int(round((stop - start) * F_REF))
    carrier = spectrum[ratio * cycles]
    return tuple(20 * np.log10(spectrum[(ratio + offset) * cycles] / carrier) for offset in (-1, 1))


def bessel(order, argument):
    return sum((-1) ** term * (argument / 2) ** (2 * term + order) /
               (math.factorial(term) * math.factorial(term + order)) for term in range(20))


def test_waveform_sinusoidal_modulation():
    for amplitude in (1e-12, 2e-12, 10e-12):
        for ratio in (6, 7, 8):
            period = 1 / (ratio * F_REF)
            rising, falling, window = clock(tone(amplitude), tone(amplitude), ratio=ratio)
            lower, upper = waveform_sidebands_dbc(rising, falling, window, F_REF, ratio)
            deviation = 2 * np.pi * amplitude / period
            expected = 20 * np.log10(deviation / 2)
            print(f"ratio {ratio}, {amplitude * 1e12:.0f} ps tone on both edges: "
                  f"{lower:.3f} and {upper:.3f} dBc, expected {expected:.3f} dBc")
            assert lower == pytest.approx(expected, abs=0.5)
            assert upper == pytest.approx(expected, abs=0.5)
            assert waveform_spur_dbc(rising, falling, window, F_REF, ratio) == pytest.approx(expected, abs=0.5)


def test_waveform_halved_modulation():
    full = waveform_spur_dbc(*clock(tone(4e-12), tone(4e-12)), F_REF, RATIO)
    half = waveform_spur_dbc(*clock(tone(2e-12), tone(2e-12)), F_REF, RATIO)
    print(f"full {full:.2f} dBc, half {half:.2f} dBc")
    assert full - half == pytest.approx(20 * np.log10(2), abs=0.05)
    assert abs(half - sideband(4e-12)) > 0.5


def test_waveform_late_falling_edge():
    for delay in (12e-12, 15e-12):
        for lead in (0.3, 0.8):
            rising, falling, window = clock(falling_shift=late_falling_edge(delay, 3), cycles=16, lead=lead)
            lower, upper = waveform_sidebands_dbc(rising, falling, window, F_REF, RATIO)
            sampled_lower, sampled_upper = sampled_sidebands(rising, falling, window)
            rough = 20 * np.log10(np.pi * delay / T_REF)
            print(f"falling edge {delay * 1e12:.0f} ps late, clock {lead:.1f} of a period after the "
                  f"reference edge: {lower:.3f} and {upper:.3f} dBc, sampled {sampled_lower:.3f} and "
                  f"{sampled_upper:.3f} dBc, 20 log10(pi d/Tref) {rough:.3f} dBc")
            assert lower == pytest.approx(sampled_lower, abs=0.5)
            assert upper == pytest.approx(sampled_upper, abs=0.5)
            assert lower == pytest.approx(sampled_lower, abs=0.05)
            assert upper == pytest.approx(sampled_upper, abs=0.05)

            # Read the same clock from its rising edges only
            inside = rising[(rising >= window[0]) & (rising < window[1])]
            rising_only = reference_spur_dbc(np.append(inside, rising[rising >= window[1]][0]), F_REF, RATIO)
            print(f"  rising edges only: {rising_only:.1f} dBc")
            assert rising_only < max(lower, upper) - 40


def test_worse_sideband_in_both_orders():
    first = 3e-12
    second = 40e-12
    splits = []
    for sign in (1, -1):
        def shift(times):
            return tone(first, phase=0.0)(times) + sign * tone(second, phase=0.0, harmonic=2)(times)

        rising, falling, window = clock(shift, shift)
        lower, upper = waveform_sidebands_dbc(rising, falling, window, F_REF, RATIO)
        spur = waveform_spur_dbc(rising, falling, window, F_REF, RATIO)
        deviation = 2 * np.pi * second / PERIOD
        expected = 20 * np.log10((bessel(0, deviation) + bessel(1, deviation)) /
                                 (bessel(0, deviation) - bessel(1, deviation)))
        print(f"second harmonic sign {sign:+d}: lower {lower:.3f} dBc, upper {upper:.3f} dBc, "
              f"spur {spur:.3f} dBc, split {abs(upper - lower):.3f} dB against {expected:.3f} dB")
        assert abs(upper - lower) == pytest.approx(expected, abs=0.2)
        assert spur == max(lower, upper)
        assert abs(upper - lower) > 1
        splits.append(upper - lower)
    assert splits[0] * splits[1] < 0


def test_waveform_clean_clock():
    for duty in (0.5, 0.42):
        spur = waveform_spur_dbc(*clock(duty=duty), F_REF, RATIO)
        print(f"unmodulated clock at {duty * 100:.0f} % duty: {spur:.1f} dBc from rounding alone")
        assert spur < -200


def test_waveform_inverted_clock():
    rising, falling, window = clock(tone(2e-12), falling_shift=late_falling_edge(13e-12, 3))
    straight = waveform_sidebands_dbc(rising, falling, window, F_REF, RATIO)
    inverted = waveform_sidebands_dbc(falling, rising, window, F_REF, RATIO)
    print(f"clock {straight[0]:.3f} and {straight[1]:.3f} dBc, inverted "
          f"{inverted[0]:.3f} and {inverted[1]:.3f} dBc")
    assert inverted == pytest.approx(straight, abs=1e-6)


def test_waveform_swapped_edges():
    rising, falling, window = clock(tone(2e-12), tone(2e-12))
    rising[100], falling[100] = falling[100], rising[100]
    with pytest.raises(ValueError, match="do not alternate"):
        waveform_spur_dbc(rising, falling, window, F_REF, RATIO)

    rising, falling, window = clock(tone(2e-12), tone(2e-12))
    rising[[100, 101]] = rising[[101, 100]]
    with pytest.raises(ValueError, match="not strictly increasing"):
        waveform_spur_dbc(rising, falling, window, F_REF, RATIO)


def test_waveform_empty_input():
    rising, falling, window = clock()
    for empty in ((np.array([]), falling), (rising, np.array([])), ([], [])):
        with pytest.raises(ValueError, match="both kinds are needed"):
            waveform_spur_dbc(*empty, window, F_REF, RATIO)


def test_waveform_truncated_input():
    rising, falling, window = clock()
    middle = START + 20 * T_REF
    with pytest.raises(ValueError, match="missing or extra"):
        waveform_spur_dbc(rising[rising < middle], falling[falling < middle], window, F_REF, RATIO)
    with pytest.raises(ValueError, match="do not alternate"):
        waveform_spur_dbc(rising, falling[falling < middle], window, F_REF, RATIO)
    with pytest.raises(ValueError, match="missing or extra"):
        waveform_spur_dbc(np.delete(rising, 150), np.delete(falling, 150), window, F_REF, RATIO)


def test_waveform_window():
    rising, falling, _ = clock()
    waveform_spur_dbc(rising, falling, (START, START + 16 * T_REF), F_REF, RATIO)
    with pytest.raises(ValueError, match="15 reference periods"):
        waveform_spur_dbc(rising, falling, (START, START + 15 * T_REF), F_REF, RATIO)
    with pytest.raises(ValueError, match="not a whole number"):
        waveform_spur_dbc(rising, falling, (START, START + 20.5 * T_REF), F_REF, RATIO)


def test_waveform_wrong_ratio():
    rising, falling, window = clock()
    with pytest.raises(ValueError, match="missing or extra|not locked"):
        waveform_spur_dbc(rising, falling, window, F_REF, 7)
    fast = START + (np.concatenate((rising, falling)) - START) / 1.02
    with pytest.raises(ValueError, match="missing or extra|not locked"):
        waveform_spur_dbc(fast[:rising.size], fast[rising.size:], window, F_REF, RATIO)


def test_edge_displacements():
    delay = 13e-12
    for lead in (0.3, 0.8):
        rising, falling, window = clock(falling_shift=late_falling_edge(delay, 3), lead=lead)
        rising_ps, falling_ps = edge_displacements_ps(rising, falling, window, F_REF, RATIO)
        print(f"clock {lead:.1f} of a period after the reference edge: rising "
              + " ".join(f"{value:+.2f}" for value in rising_ps) + " ps, falling "
              + " ".join(f"{value:+.2f}" for value in falling_ps) + " ps")

        # Expect the late edge less the fitted clock's share of it
        share = delay / (2 * RATIO)
        expected = np.full(RATIO, -share)
        assert rising_ps == pytest.approx(expected * 1e12, abs=0.05)
        expected[3] += delay
        assert falling_ps == pytest.approx(expected * 1e12, abs=0.05)


def test_edge_displacements_tone():
    rising, falling, window = clock(tone(5e-12, phase=0.0), tone(5e-12, phase=0.0))
    rising_ps, falling_ps = edge_displacements_ps(rising, falling, window, F_REF, RATIO)
    positions = np.arange(RATIO)
    expected = 5 * np.sin(2 * np.pi * (positions + 0.3) / RATIO)
    print("rising " + " ".join(f"{value:+.2f}" for value in rising_ps) + " ps")
    assert rising_ps == pytest.approx(expected, abs=0.05)
    assert falling_ps == pytest.approx(5 * np.sin(2 * np.pi * (positions + 0.8) / RATIO), abs=0.05)
