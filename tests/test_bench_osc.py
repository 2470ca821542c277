"""Oscillator bench helper tests"""

import numpy as np
import pytest

from ullic import bench_osc


def band_table(vdd, bottoms, tops):
    measured = {}
    for band, (bottom, top) in enumerate(zip(bottoms, tops)):
        measured[(vdd, band, bench_osc.CODE_LOW)] = bottom
        measured[(vdd, band, bench_osc.CODE_HIGH)] = top
    return measured


def test_ripple_band_nearest_target():
    # Give band 5 a code-32 frequency of about 802 MHz and band 6 about 833 MHz
    bottoms = [400e6, 440e6, 480e6, 530e6, 590e6, 660e6, 700e6, 900e6]
    tops = [520e6, 570e6, 620e6, 690e6, 760e6, 940e6, 962e6, 1200e6]
    measured = band_table(1.8, bottoms, tops)
    band = bench_osc.ripple_band(measured, 1.8)
    print(f"ripple band {band}")
    assert band == 5

    # Move band 6 closer to the target
    bottoms[6], tops[6] = 680e6, 915e6
    assert bench_osc.ripple_band(band_table(1.8, bottoms, tops), 1.8) == 6


def test_ripple_window_holds_whole_periods():
    stop = bench_osc.ripple_stop()
    print(f"ripple run stops at {stop * 1e9:.0f} ns")
    assert stop >= bench_osc.RIPPLE_SETTLE + bench_osc.RIPPLE_SPAN
    for tone in bench_osc.RIPPLE_TONES:
        periods = tone * bench_osc.RIPPLE_SPAN
        print(f"{tone / 1e6:.0f} MHz: {periods:.3f} periods in the window")
        assert periods == pytest.approx(round(periods), abs=1e-9) and round(periods) >= 1


def test_ripple_stays_within_one_tone():
    # Sum every tone from zero phase and compare its peak with the row's 10 mV pp tone
    time = np.linspace(0, bench_osc.RIPPLE_SPAN, 200001)
    total = sum(bench_osc.RIPPLE_AMPLITUDE * np.sin(2 * np.pi * tone * time)
                for tone in bench_osc.RIPPLE_TONES)
    print(f"summed ripple peaks at {np.abs(total).max() * 1e3:.2f} mV")
    assert np.abs(total).max() <= 5e-3
    assert len(set(bench_osc.RIPPLE_TONES)) == len(bench_osc.RIPPLE_TONES)


def test_ripple_deck_puts_sources_in_series():
    deck = bench_osc.RIPPLE_DECK.format(header="h", netlist="n", vdd=1.8, band=5, code=32, runs="")
    assert "Vdd vsupply0 0 {supply}" in deck
    assert "Vdd vdd 0" not in deck

    # Follow the chain from the supply source to vdd
    sources = [line.split() for line in deck.splitlines() if line.startswith("Vripple")]
    assert len(sources) == len(bench_osc.RIPPLE_TONES)
    node = "vsupply0"
    for words, tone in zip(sources, bench_osc.RIPPLE_TONES):
        assert words[2] == node
        assert words[3:] == ["sin(0", f"{{{bench_osc.RIPPLE_AMPLITUDE}*polarity}}", f"{tone:g})"]
        node = words[1]
    assert node == "vdd"
    print("every ripple source sits between the supply source and vdd")


def test_ripple_runs_take_both_polarities():
    runs = [bench_osc.RIPPLE_RUN.format(polarity=polarity, stop=1e-6, step=40e-12, raw="r.raw")
            for polarity in bench_osc.POLARITIES]
    assert sorted(bench_osc.POLARITIES) == [-1, 1]
    for polarity, run in zip(bench_osc.POLARITIES, runs):
        assert f"alterparam polarity={polarity}\nreset\ntran" in run
    print("the ripple runs once upright and once inverted")


def test_band_steps_keep_steps_a_period():
    steps = [bench_osc.max_step(band) for band in bench_osc.BANDS]
    print("steps (ps): " + " ".join(f"{step * 1e12:.1f}" for step in steps))
    assert steps[-1] == bench_osc.MAX_STEP
    assert all(later < earlier for earlier, later in zip(steps, steps[1:]))


def test_ripple_band_needs_every_band():
    with pytest.raises(KeyError):
        bench_osc.ripple_band({}, 1.8)
