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
