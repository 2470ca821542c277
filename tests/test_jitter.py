"""Deterministic jitter tests"""

import numpy as np
import pytest

from ullic import jitter

F_REF = 100e6
RATIO = 8
RIPPLE = 5e6


def edge_train(amplitudes, periods=600, ripple=RIPPLE, sawtooth=None, ratio=RATIO):
    """Edges of N x f_ref whose position p moves by amplitudes[p] sin(2 pi f t)."""
    count = np.arange(periods * ratio)
    ideal = count / (F_REF * ratio)
    position = count % ratio
    shift = np.asarray(amplitudes)[position] * np.sin(2 * np.pi * ripple * ideal)
    if sawtooth is not None:
        shift = shift + np.asarray(sawtooth)[position]
    return ideal + shift


def test_known_modulation_gives_its_peak_to_peak():
    print("fitting a 4 ps sine on every edge")
    figure = jitter.deterministic_jitter(edge_train([4e-12] * RATIO), F_REF, RATIO, RIPPLE)
    assert figure == pytest.approx(8e-12, rel=0.02)


def test_halved_amplitude_is_caught():
    full = jitter.deterministic_jitter(edge_train([4e-12] * RATIO), F_REF, RATIO, RIPPLE)
    half = jitter.deterministic_jitter(edge_train([2e-12] * RATIO), F_REF, RATIO, RIPPLE)
    assert half == pytest.approx(full / 2, rel=0.02)
    assert half < 0.6 * full


def test_fitted_sign_follows_the_modulation():
    # A quarter ripple period in, +sin is at its peak, so the fit must be positive there
    print("checking the sign of the fitted waveform")
    for sign in (1, -1):
        fit = jitter.ripple_fit(edge_train([sign * 4e-12] * RATIO), F_REF, RATIO, RIPPLE)
        quarter = jitter.GRID_POINTS // 4
        assert np.sign(fit.positions[0][quarter]) == sign
        assert abs(fit.positions[0][quarter]) == pytest.approx(4e-12, rel=0.03)


def test_larger_error_before_the_pulse_sets_the_figure():
    print("one edge position swings three times the others")
    amplitudes = [1e-12] * RATIO
    amplitudes[-1] = 3e-12
    fit = jitter.ripple_fit(edge_train(amplitudes), F_REF, RATIO, RIPPLE)
    assert fit.peak_to_peak == pytest.approx(6e-12, rel=0.03)
    assert int(np.argmax(fit.position_peak_to_peak)) == RATIO - 1


def test_static_sawtooth_stays_out_of_the_ripple_figure():
    sawtooth = np.linspace(-5e-12, 5e-12, RATIO)
    edges = edge_train([2e-12] * RATIO, sawtooth=sawtooth)
    assert jitter.deterministic_jitter(edges, F_REF, RATIO, RIPPLE) == pytest.approx(4e-12, rel=0.03)
    assert jitter.total_bounded(edges, F_REF, RATIO) > 10e-12


def test_total_bounded_of_a_sine():
    edges = edge_train([3e-12] * RATIO)
    assert jitter.total_bounded(edges, F_REF, RATIO) == pytest.approx(6e-12, rel=0.05)


@pytest.mark.parametrize("ripple", [1e6, 15e6])
def test_band_ends(ripple):
    periods = int(np.ceil(jitter.MINIMUM_RIPPLE_PERIODS * F_REF / ripple)) + 10
    edges = edge_train([4e-12] * RATIO, periods=periods, ripple=ripple)
    assert jitter.deterministic_jitter(edges, F_REF, RATIO, ripple) == pytest.approx(8e-12, rel=0.03)


def test_worst_picks_the_largest_in_either_order():
    assert jitter.worst([3.0, 7.0]) == (7.0, 1)
    assert jitter.worst([7.0, 3.0]) == (7.0, 0)


def test_empty_input_fails():
    with pytest.raises(ValueError):
        jitter.deterministic_jitter([], F_REF, RATIO, RIPPLE)
    with pytest.raises(ValueError):
        jitter.worst([])


def test_missing_edge_fails():
    edges = np.delete(edge_train([4e-12] * RATIO), 100)
    with pytest.raises(ValueError, match="missing"):
        jitter.deterministic_jitter(edges, F_REF, RATIO, RIPPLE)


def test_out_of_order_edges_fail():
    edges = edge_train([4e-12] * RATIO)
    edges[[50, 51]] = edges[[51, 50]]
    with pytest.raises(ValueError):
        jitter.deterministic_jitter(edges, F_REF, RATIO, RIPPLE)


def test_too_few_ripple_periods_fail():
    edges = edge_train([4e-12] * RATIO, periods=100)
    with pytest.raises(ValueError, match="ripple periods"):
        jitter.deterministic_jitter(edges, F_REF, RATIO, RIPPLE)


def test_not_a_number_fails():
    with pytest.raises(ValueError):
        jitter.worst([1.0, float("nan")])
