"""Model bench helper tests"""

import numpy as np
import pytest

from ullic import bench_model


def test_spice_numbers():
    assert bench_model.spice_number("25n") == pytest.approx(25e-9)
    assert bench_model.spice_number("2.15e-07") == pytest.approx(2.15e-7)
    assert bench_model.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        bench_model.spice_number("fast")


def test_subcircuit_ports_by_name():
    text = ".subckt ring_core inj b0 op on vdd vss\n.ends\n.SUBCKT idac d0 vbn itune vdd vss w=1\n.ends\n"
    ports = bench_model.subcircuit_ports(text)
    assert ports["ring_core"] == ["inj", "b0", "op", "on", "vdd", "vss"]
    assert ports["idac"] == ["d0", "vbn", "itune", "vdd", "vss"]


def test_follow_delay_takes_the_edge_before():
    print("delaying a 1.25 ns edge train by 300 ps")
    ring = np.arange(20) * 1.25e-9
    later = ring[::8] + 300e-12
    assert bench_model.follow_delay(ring, later) == pytest.approx(300e-12)
    with pytest.raises(bench_model.Failure):
        bench_model.follow_delay(ring, later[:1])


def test_nearest_band_in_either_order():
    assert bench_model.nearest_band({3: 620e6, 4: 700e6}, 690e6) == 4
    assert bench_model.nearest_band({4: 700e6, 3: 620e6}, 630e6) == 3


def test_window_spans_cross_half_supply_between_samples():
    print("a flag that rises over the middle samples and falls short at both ends")
    lags = [-0.375, -0.25, -0.125, 0.0, 0.125, 0.25, 0.375]
    peaks = [0.0, 0.888, 1.8, 1.8, 1.8, 0.065, 0.0]
    spans = bench_model.window_spans(lags, peaks, 0.9)
    assert len(spans) == 1
    low, high = spans[0]
    assert low == pytest.approx(-0.125 - 0.125 * 0.9 / 0.912)
    assert high == pytest.approx(0.125 + 0.125 * 0.9 / 1.735)


def test_window_spans_wrap_split_and_shut():
    lags = [-0.375, -0.125, 0.125, 0.375]
    assert bench_model.window_spans(lags, [0.0] * 4, 0.9) == []
    assert bench_model.window_spans(lags, [1.8] * 4, 0.9) == [[-0.5, 0.5]]

    # Reached at both ends of the sampled range, so the span runs through half a period
    wrapped = bench_model.window_spans(lags, [1.8, 0.0, 0.0, 1.8], 0.9)
    assert wrapped == [[pytest.approx(0.25), pytest.approx(0.75)]]

    # Two separate spans
    split = bench_model.window_spans(lags, [0.0, 1.8, 0.0, 1.8], 0.9)
    assert split == [[pytest.approx(-0.25), pytest.approx(0.0)], [pytest.approx(0.25), pytest.approx(0.5)]]


def test_gate_pulse_around_the_pulse():
    time = np.linspace(0, 10e-9, 10001)
    gate = np.where((time > 3e-9) & (time < 3.15e-9), 1.8, 0.0)
    peak, width = bench_model.gate_pulse(time, gate, 1.8, (2.9e-9, 3.1e-9))
    assert peak == pytest.approx(1.8)
    assert width == pytest.approx(150e-12, abs=2e-12)
    assert bench_model.gate_pulse(time, 0.3 * gate, 1.8, (2.9e-9, 3.1e-9)) == (pytest.approx(0.54), 0.0)
