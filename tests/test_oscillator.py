"""Oscillator figure tests"""

import itertools

import numpy as np
import pytest

from ullic.oscillator import band_overlap, ripple_sensitivity, supply_sensitivity, worst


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


def modulated_edges(sensitivity, ripple_frequency, phase=0.0, drift=0.0, stop=1.2e-6):
    # Integrate a frequency modulated by the ripple and read off each whole cycle
    ring_frequency, relative_ripple = 800e6, 5e-3 / 1.8
    time = np.linspace(0.0, stop, 400001)
    angle = 2 * np.pi * ripple_frequency * time + phase
    frequency = ring_frequency * (1 + sensitivity * relative_ripple * np.sin(angle)
                                  + drift * time / stop)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])
                                              * np.diff(time))))
    count = np.arange(np.ceil(cycles[0] + 0.3), np.floor(cycles[-1]))
    return np.interp(count + 0.3, cycles, time), relative_ripple


def test_ripple_sensitivity_known_modulation():
    for ripple_frequency, cycles in ((1e6, 1), (5e6, 2), (15e6, 3)):
        for phase, part in ((0.0, "in_phase"), (np.pi / 2, "quadrature")):
            edges, relative = modulated_edges(0.04, ripple_frequency, phase)
            result = ripple_sensitivity(edges, ripple_frequency, relative, start=20e-9,
                                        cycles=cycles)
            print(f"{ripple_frequency / 1e6:.0f} MHz, phase {phase:.2f}: "
                  f"{result.sensitivity:.5f} %/% ({part} {getattr(result, part):.5f})")
            assert result.sensitivity == pytest.approx(0.04, rel=2e-3)
            assert getattr(result, part) == pytest.approx(0.04, rel=2e-3)
            assert result.ring_frequency == pytest.approx(800e6, rel=1e-5)


def test_ripple_sensitivity_tells_twice():
    # Tell a doubled modulation apart, also with a slow drift underneath
    edges, relative = modulated_edges(0.08, 2e6, phase=1.0, drift=1e-3)
    result = ripple_sensitivity(edges, 2e6, relative, start=50e-9, cycles=2)
    print(f"doubled modulation with drift: {result.sensitivity:.5f} %/%")
    assert result.sensitivity == pytest.approx(0.08, rel=5e-3)
    assert not result.sensitivity == pytest.approx(0.04, rel=0.5)


def test_ripple_sensitivity_errors():
    edges, relative = modulated_edges(0.04, 10e6, stop=0.3e-6)
    with pytest.raises(ValueError, match="non-empty"):
        ripple_sensitivity([], 10e6, relative)
    with pytest.raises(ValueError, match="finite"):
        ripple_sensitivity(np.where(np.arange(edges.size) == 7, np.nan, edges), 10e6, relative)
    with pytest.raises(ValueError, match="increasing"):
        ripple_sensitivity(edges[::-1], 10e6, relative)
    with pytest.raises(ValueError, match="short of the window"):
        ripple_sensitivity(edges, 10e6, relative, start=20e-9, cycles=3)
    with pytest.raises(ValueError, match="missing or doubled"):
        ripple_sensitivity(np.delete(edges, 90), 10e6, relative, start=20e-9, cycles=2)
    with pytest.raises(ValueError, match="whole number"):
        ripple_sensitivity(edges, 10e6, relative, cycles=1.5)
    with pytest.raises(ValueError, match="positive"):
        ripple_sensitivity(edges, 10e6, 0.0)
    print("empty, unfinished, reversed, short and gapped trains are refused")
