"""Oscillator bench helper tests"""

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


def test_ripple_windows_hold_whole_periods():
    for fripple, cycles in bench_osc.RIPPLE_CYCLES.items():
        stop = bench_osc.ripple_stop(fripple)
        print(f"{fripple / 1e6:.0f} MHz: {cycles} periods, stop {stop * 1e9:.0f} ns")
        assert stop >= bench_osc.RIPPLE_SETTLE + cycles / fripple
        assert cycles == int(cycles) and cycles >= 1


def test_ripple_deck_puts_source_in_series():
    deck = bench_osc.RIPPLE_DECK.format(header="h", netlist="n", vdd=1.8, band=5, code=32, runs="")
    assert "Vdd vsupply 0 {supply}" in deck
    assert "Vripple vdd vsupply sin(0 0.005 {fripple})" in deck
    assert "Vdd vdd 0" not in deck
    print("ripple source sits between the supply source and vdd")


def test_ripple_band_needs_every_band():
    with pytest.raises(KeyError):
        bench_osc.ripple_band({}, 1.8)
