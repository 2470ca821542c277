"""Power-up bench tests"""

import numpy as np
import pytest

from ullic import bench_powerup
from ullic.bench_powerup import T_REF

VDD = 1.8
STEP = 20e-12


def synthetic(settle, frequency=700e6, swing=1.2, stop=60 * T_REF):
    """A supply ramp over 10 reference periods, then a ring whose frequency settles exponentially."""
    time = np.arange(0, stop, STEP)
    ramp = 10 * T_REF
    supply = VDD * np.clip(time / ramp, 0, 1)
    reached = 0.9 * ramp
    after = np.clip(time - reached, 0, None)
    instant = frequency * (1 - 0.3 * np.exp(-after / (settle / np.log(30))))
    phase = 2 * np.pi * np.cumsum(instant) * STEP
    difference = swing / 2 * np.sin(phase) * (time > reached)
    bias = 0.6 * (1 - 0.5 * np.exp(-after / 40e-9))
    return {
        "time": time, "v(vdd)": supply,
        "v(xtop.dp)": 1.2 + difference / 2, "v(xtop.dn)": 1.2 - difference / 2,
        "v(xtop.vbn)": bias, "v(xtop.xring.vpb)": supply - 1.5 * bias,
    }


def test_settling_ring(monkeypatch):
    monkeypatch.setattr(bench_powerup, "FINAL_PERIODS", 10)
    for settle in (100e-9, 200e-9):
        results, started = bench_powerup.analyse(synthetic(settle), VDD)
        print(f"settling {settle * 1e9:.0f} ns gives startup_ns {results['startup_ns']:.0f}")
        assert started
        assert results["f_final_mhz"] == pytest.approx(700, rel=1e-3)
        assert results["startup_ns"] == pytest.approx(settle * 1e9, abs=bench_powerup.FREQUENCY_PERIODS * T_REF * 1e9)


def test_dead_ring(monkeypatch):
    monkeypatch.setattr(bench_powerup, "FINAL_PERIODS", 10)
    results, started = bench_powerup.analyse(synthetic(100e-9, swing=0.1), VDD)
    print(f"small swing gives {results}")
    assert not started
    assert "startup_ns" not in results


def test_unsettled_ring(monkeypatch):
    monkeypatch.setattr(bench_powerup, "FINAL_PERIODS", 10)
    results, started = bench_powerup.analyse(synthetic(1e-6), VDD)
    print(f"slow settling gives {results}")
    assert not started


def test_top_ports():
    ports = bench_powerup.top_ports(bench_powerup.ROOT / "ip" / "ullic.sp")
    print(f"top ports: {' '.join(ports)}")
    assert ports[-2:] == ["vdd", "vss"]


def test_core_top():
    ports, lines = bench_powerup.core_top(bench_powerup.ROOT / "ip" / "ullic.sp")
    print("\n".join(lines))
    assert ports == ["b0", "b1", "b2", "d0", "d1", "d2", "d3", "d4", "d5", "vdd", "vss"]
    cells = {line.split()[-1] for line in lines[1:-1] if line.startswith("x") and "cap_mim" not in line}
    assert cells == set(bench_powerup.CELLS)
    assert "rpulse pulse vss 1k" in lines
    assert any(line.startswith("xloadclkd clkd vss") for line in lines)
    levels = bench_powerup.port_lines(ports)
    assert "rb2 b2 vdd 1k" in levels
    assert "rd0 d0 vss 1k" in levels


def test_open_net(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt ullic b0 vdd vss\n"
                   "xring spare b0 b0 b0 itune vbn op on cp cn vdd vss ring_core\n"
                   "xidac b0 b0 b0 b0 b0 b0 vbn itune vdd vss idac\n"
                   "xd2c op on clk vdd vss d2c\n.ends\n")
    with pytest.raises(SystemExit, match="net spare"):
        bench_powerup.core_top(top)


def test_missing_cell(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt ullic b0 vdd vss\nxidac b0 b0 b0 b0 b0 b0 vbn itune vdd vss idac\n.ends\n")
    with pytest.raises(SystemExit, match="ring_core"):
        bench_powerup.core_top(top)


def test_unknown_port(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt ullic ref_in ref\n+ spare vdd vss\n.ends\n")
    ports = bench_powerup.top_ports(top)
    assert ports == ["ref_in", "ref", "spare", "vdd", "vss"]
    with pytest.raises(SystemExit, match="spare"):
        bench_powerup.port_lines(["b0", "spare", "vdd", "vss"])
