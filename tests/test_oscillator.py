"""Oscillator figure tests"""

import itertools

import numpy as np
import pytest

from ullic.oscillator import band_overlap, ripple_sensitivities, supply_sensitivity, worst


def test_worst_both_orders():
    values = [2.0, -1.0, 5.0]
    for order in ([0, 1, 2], [2, 1, 0]):
        ordered = [values[index] for index in order]
        print(f"values {ordered}")
        assert worst(ordered, "max") == (5.0, ordered.index(5.0))
        assert worst(ordered, "min") == (-1.0, ordered.index(-1.0))
    assert worst([3, 3, 1], "max").index == 0


def test_worst_errors():
    with pytest.raises(ValueError):
        worst([], "max")
    with pytest.raises(ValueError, match="not a number"):
        worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError, match="sense"):
        worst([1.0], "largest")


def sensitivity_points(low, high):
    # Build points with a given sensitivity on each side of 1.8 V
    f0 = 800e6
    return [(1.71, f0 * (1 - 0.05 * low)), (1.8, f0), (1.89, f0 * (1 + 0.05 * high))]


def test_supply_sensitivity_both_orders():
    for low, high in ((0.15, 0.05), (0.05, 0.15), (-0.15, 0.05), (0.05, -0.15)):
        points = sensitivity_points(low, high)
        for order in itertools.permutations(points):
            assert supply_sensitivity(list(order)) == pytest.approx(0.15, rel=1e-9)
        print(f"low side {low}, high side {high}: worst 0.15")

    # Take the middle of five supplies as the reference
    points = [(1.71, 790e6), (1.755, 795e6), (1.8, 800e6), (1.845, 801e6), (1.89, 802e6)]
    assert supply_sensitivity(points[::-1]) == pytest.approx((10 / 800) / (0.09 / 1.8))


def test_supply_sensitivity_errors():
    with pytest.raises(ValueError, match="three or more"):
        supply_sensitivity([(1.71, 1.0), (1.89, 1.1)])
    with pytest.raises(ValueError, match="middle"):
        supply_sensitivity([(1.71, 1.0), (1.8, 1.0), (1.85, 1.0), (1.89, 1.1)])
    with pytest.raises(ValueError, match="share"):
        supply_sensitivity([(1.71, 1.0), (1.8, 1.0), (1.8, 1.1)])


def test_band_overlap_both_orders():
    # Make band 0 to 1 overlap by 8 % and band 1 to 2 by 3 %
    narrow = [(500.0, 600.0), (552.0, 700.0), (679.0, 800.0)]
    assert band_overlap(narrow) == pytest.approx(3.0)

    # Put the smaller overlap first
    narrow_first = [(500.0, 600.0), (582.0, 700.0), (644.0, 800.0)]
    assert band_overlap(narrow_first) == pytest.approx(3.0)
    print("3 % overlap found in either position")

    gap = [(500.0, 600.0), (612.0, 700.0), (644.0, 800.0)]
    assert band_overlap(gap) == pytest.approx(-2.0)
    print("2 % gap reported as -2")


def test_band_overlap_errors():
    with pytest.raises(ValueError, match="rise with the band"):
        band_overlap([(679.0, 800.0), (552.0, 700.0), (500.0, 600.0)])
    with pytest.raises(ValueError, match="not below top"):
        band_overlap([(600.0, 500.0), (552.0, 700.0)])
    with pytest.raises(ValueError, match="two or more"):
        band_overlap([(500.0, 600.0)])


TONES = (1e6, 2e6, 5e6, 10e6, 15e6)
RELATIVE = 1.3e-3 / 1.8


def modulated_edges(tones, drift=0.0, stop=1.2e-6, settling=0.0, square=0.0, polarity=1):
    # Integrate a frequency modulated by every tone and read off each whole cycle
    # tones maps each ripple frequency to its (sensitivity, phase). settling adds a drift that
    # decays over 400 ns, and square a term in the square of the ripple.
    ring_frequency = 800e6
    time = np.linspace(0.0, stop, 600001)
    ripple = polarity * sum(np.sin(2 * np.pi * tone * time) for tone in tones) * RELATIVE
    modulation = polarity * sum(sensitivity * RELATIVE * np.sin(2 * np.pi * tone * time + phase)
                                for tone, (sensitivity, phase) in tones.items())
    frequency = ring_frequency * (1 + modulation + drift * time / stop
                                  - settling * np.exp(-time / 400e-9) + square * ripple ** 2)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])
                                              * np.diff(time))))
    count = np.arange(np.ceil(cycles[0] + 0.3), np.floor(cycles[-1]))
    return np.interp(count + 0.3, cycles, time)


def amplitudes(tones):
    return {tone: RELATIVE for tone in tones}


def test_ripple_sensitivities_known_modulation():
    # Give every tone its own sensitivity and phase
    sensitivities = dict(zip(TONES, (0.072, 0.069, 0.063, 0.036, 0.027)))
    for phase, part in ((0.0, "in_phase"), (np.pi / 2, "quadrature")):
        tones = {tone: (value, phase) for tone, value in sensitivities.items()}
        results = ripple_sensitivities(modulated_edges(tones), amplitudes(TONES),
                                       start=30e-9, span=1e-6)
        assert list(results) == list(TONES)
        for tone, result in results.items():
            print(f"{tone / 1e6:.0f} MHz, phase {phase:.2f}: {result.sensitivity:.5f} %/% "
                  f"({part} {getattr(result, part):.5f})")
            assert result.sensitivity == pytest.approx(sensitivities[tone], rel=2e-3)
            assert getattr(result, part) == pytest.approx(sensitivities[tone], rel=2e-3)
            assert result.ring_frequency == pytest.approx(800e6, rel=1e-5)


def test_ripple_sensitivities_single_tone():
    # Read one tone alone over two of its periods
    edges = modulated_edges({5e6: (0.04, 0.7)})
    result = ripple_sensitivities(edges, {5e6: RELATIVE}, start=100e-9, span=0.4e-6)[5e6]
    print(f"5 MHz alone: {result.sensitivity:.5f} %/%")
    assert result.sensitivity == pytest.approx(0.04, rel=1e-2)


def test_ripple_sensitivities_tell_twice():
    # Tell one doubled tone apart from its neighbours, also with a slow drift underneath
    tones = {tone: (0.04, 1.0) for tone in TONES}
    tones[5e6] = (0.08, 1.0)
    results = ripple_sensitivities(modulated_edges(tones, drift=1e-3), amplitudes(TONES),
                                   start=50e-9, span=1e-6)
    for tone, result in results.items():
        print(f"{tone / 1e6:.0f} MHz with drift: {result.sensitivity:.5f} %/%")
        assert result.sensitivity == pytest.approx(tones[tone][0], rel=5e-3)
    assert not results[5e6].sensitivity == pytest.approx(0.04, rel=0.5)


def test_ripple_sensitivities_paired_runs():
    # Settle by 0.13 % over the window and add a square term, as the bank units and supply do
    sensitivities = dict(zip(TONES, (0.072, 0.069, 0.063, 0.036, 0.027)))
    tones = {tone: (value, 0.4) for tone, value in sensitivities.items()}
    shared = {"settling": 1.3e-3, "square": 20.0}
    upright = modulated_edges(tones, **shared)
    inverted = modulated_edges(tones, polarity=-1, **shared)
    single = ripple_sensitivities(upright, amplitudes(TONES), start=30e-9, span=1e-6)
    paired = ripple_sensitivities(upright, amplitudes(TONES), start=30e-9, span=1e-6,
                                  opposite=inverted)
    for tone in TONES:
        print(f"{tone / 1e6:.0f} MHz: one run {single[tone].sensitivity:.5f}, "
              f"both {paired[tone].sensitivity:.5f} %/%")
        assert paired[tone].sensitivity == pytest.approx(sensitivities[tone], rel=5e-3)
    assert not single[1e6].sensitivity == pytest.approx(sensitivities[1e6], rel=0.3)

    # Refuse a garbled second run
    with pytest.raises(ValueError, match="missing or doubled"):
        ripple_sensitivities(upright, amplitudes(TONES), start=30e-9, span=1e-6,
                             opposite=np.delete(inverted, 300))


def test_ripple_sensitivities_errors():
    tones = {tone: (0.04, 0.0) for tone in TONES}
    edges = modulated_edges(tones)
    window = {"start": 30e-9, "span": 1e-6}
    with pytest.raises(ValueError, match="non-empty"):
        ripple_sensitivities([], amplitudes(TONES), **window)
    with pytest.raises(ValueError, match="finite"):
        ripple_sensitivities(np.where(np.arange(edges.size) == 7, np.nan, edges),
                             amplitudes(TONES), **window)
    with pytest.raises(ValueError, match="increasing"):
        ripple_sensitivities(edges[::-1], amplitudes(TONES), **window)
    with pytest.raises(ValueError, match="short of the window"):
        ripple_sensitivities(edges, amplitudes(TONES), start=300e-9, span=1e-6)
    with pytest.raises(ValueError, match="missing or doubled"):
        ripple_sensitivities(np.delete(edges, 400), amplitudes(TONES), **window)
    with pytest.raises(ValueError, match="missing or doubled"):
        ripple_sensitivities(np.sort(np.append(edges, edges[400] + 1e-12)),
                             amplitudes(TONES), **window)
    with pytest.raises(ValueError, match="whole number"):
        ripple_sensitivities(edges, amplitudes(TONES), start=30e-9, span=0.5e-6)
    with pytest.raises(ValueError, match="positive"):
        ripple_sensitivities(edges, {1e6: 0.0}, **window)
    with pytest.raises(ValueError, match="one or more"):
        ripple_sensitivities(edges, {}, **window)
    with pytest.raises(ValueError, match="edges in"):
        ripple_sensitivities(edges[::40], amplitudes(TONES), **window)
    print("empty, unfinished, reversed, short, gapped, doubled and sparse trains are refused")
