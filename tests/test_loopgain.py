"""Controller loop gain tests"""

import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from ullic import bench_osc, loopgain, rawfile, spice

CASES = Path(__file__).parent / "cases"
RING = CASES / "loopgain_ring.spice"
MODELS = CASES / "loopgain_models.spice"

# Known loop of the case: three inverting stages, poles on vbn and on the replica net
# The replica net carries 0.8 pF of wiring and the input gate's 0.2 pF. A break that leaves
# the gate's share on the test source misses a fifth of that pole's capacitance.
FIRST_GAIN = 8e-4 * 12.5e3
SECOND_GAIN = 1e-4 * 100e3
THIRD_GAIN = 1e-4 * 10e3
DOMINANT_POLE = 1 / (2 * math.pi * 100e3 * 14.4e-12)
REPLICA_POLE = 1 / (2 * math.pi * 10e3 * 1.0e-12)

DECK = """\
* opened loop of the case
.include {models}
.include {ring}
.include {opened}
Vdd vdd 0 1.8
Vref vref 0 0.9
xring vbn vref vdd 0 bias_x bias_gate ring_core_open
{elements}
.control
set num_threads=1
alter @vprobe_bias[acmag]=1
ac dec 40 100 10g
write {voltage_raw} v(bias_x) v(bias_gate) i(vprobe_bias)
alter @vprobe_bias[acmag]=0
alter @iprobe_bias[acmag]=1
ac dec 40 100 10g
write {current_raw} v(bias_x) v(bias_gate) i(vprobe_bias)
quit
.endc
.end
"""


def known_loop(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    return (FIRST_GAIN * SECOND_GAIN * THIRD_GAIN
            / ((1 + s / (2 * math.pi * DOMINANT_POLE)) * (1 + s / (2 * math.pi * REPLICA_POLE))))


def known_margins():
    # Bisect the unity crossing of the formula on a log scale
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(known_loop(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(known_loop(crossover)))
    return 20 * math.log10(FIRST_GAIN * SECOND_GAIN * THIRD_GAIN), crossover, margin


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


@pytest.fixture(scope="module")
def simulated():
    folder = Path(tempfile.mkdtemp(prefix="ullic-loopgain-"))
    opened = folder / "opened.spice"
    opened.write_text(loopgain.open_subcircuit(RING.read_text(), ["xbias_x"]))
    raws = {name: folder / f"{name}.raw" for name in ("voltage", "current")}
    deck = folder / "loop.sp"
    deck.write_text(DECK.format(models=MODELS.resolve(), ring=RING.resolve(), opened=opened,
                                elements=loopgain.probe_elements("bias", "bias_x", "bias_gate"),
                                voltage_raw=raws["voltage"], current_raw=raws["current"]))
    print(f"running the opened case in {deck}")
    spice.run_spice(deck, folder / "loop.log")
    voltage, current = (rawfile.read(raws[name]) for name in ("voltage", "current"))
    frequency = np.real(voltage["frequency"])
    assert np.array_equal(frequency, np.real(current["frequency"]))
    voltage_ratio = loopgain.voltage_ratio(voltage["v(bias_x)"], voltage["v(bias_gate)"])
    current_ratio = loopgain.current_ratio(current["i(vprobe_bias)"])
    return frequency, voltage_ratio, current_ratio


def test_opened_copy_moves_only_the_input_gate():
    text = loopgain.open_subcircuit(RING.read_text(), ["xbias_x"])
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_core_open vbn vref vdd vss xbias_x xbias_x_loop"
    assert lines[-1] == ".ends ring_core_open"
    moved = [line for line in lines if "xbias_x_loop" in line.split()[1:] and line[0] != "."]
    assert [line.split()[:3] for line in moved] == [["X3", "xbias_xamp_da", "xbias_x_loop"]]

    # Keep the wiring capacitors and the driving device on the replica net
    assert "Cw0 xbias_x vss 5e-13" in lines and "Cw1 xbias_x vdd 3e-13" in lines
    assert any(line.startswith("X2 xbias_x vbn vss vss") for line in lines)
    assert sum(line.count("xbias_x ") for line in lines[1:-1]) == 4


def test_case_loop_matches_its_formula(simulated):
    frequency, voltage_ratio, current_ratio = simulated
    found = loopgain.margins(frequency, loopgain.loop_gain(voltage_ratio, current_ratio))
    dc_gain_db, crossover, margin = known_margins()
    print(f"simulated: {found.dc_gain_db:.2f} dB, {found.crossover_hz / 1e6:.3f} MHz, "
          f"{found.phase_margin_deg:.2f} degrees")
    print(f"formula:   {dc_gain_db:.2f} dB, {crossover / 1e6:.3f} MHz, {margin:.2f} degrees")
    assert found.dc_gain_db == pytest.approx(dc_gain_db, abs=0.2)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.03)
    assert found.phase_margin_deg == pytest.approx(margin, rel=0.03)


def test_case_loop_is_near_its_formula_everywhere(simulated):
    frequency, voltage_ratio, current_ratio = simulated
    expected = known_loop(frequency)
    error = np.abs(loopgain.loop_gain(voltage_ratio, current_ratio) / expected - 1)
    print(f"largest deviation from the formula: {error.max():.2e}")
    assert error.max() < 0.02


def test_each_ratio_alone_misses_the_loaded_pole(simulated):
    # Show that the case needs both injections
    frequency, voltage_ratio, current_ratio = simulated
    _, _, margin = known_margins()
    alone = loopgain.margins(frequency, voltage_ratio)
    print(f"voltage injection alone: {alone.phase_margin_deg:.2f} degrees against {margin:.2f}")
    assert abs(alone.phase_margin_deg - margin) > 3
    assert np.abs(current_ratio[:10]).min() > 1e3


def test_margins_of_two_poles():
    frequency = np.logspace(2, 10, 321)
    found = loopgain.margins(frequency, two_pole(frequency, 1000, 1e4, 1e7))
    print(found)

    # Bisect the same formula for the reference
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, 1000, 1e4, 1e7)) > 1 else (low, middle)
    margin = 180 + math.degrees(np.angle(two_pole(low, 1000, 1e4, 1e7)))
    assert found.dc_gain_db == pytest.approx(60, abs=0.01)
    assert found.crossover_hz == pytest.approx(low, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, rel=0.01)
    assert 40 < found.phase_margin_deg < 60


def test_margins_of_one_pole():
    frequency = np.logspace(1, 9, 161)
    found = loopgain.margins(frequency, 100 / (1 + 1j * frequency / 1e5))
    print(found)
    assert found.dc_gain_db == pytest.approx(40, abs=0.01)
    assert found.crossover_hz == pytest.approx(1e5 * math.sqrt(100 ** 2 - 1), rel=0.01)
    assert found.phase_margin_deg == pytest.approx(90.6, abs=0.5)


def test_swapped_sign_fails():
    frequency = np.logspace(2, 10, 161)
    with pytest.raises(loopgain.LoopError, match="sign"):
        loopgain.margins(frequency, -two_pole(frequency, 1000, 1e4, 1e7))


def test_missing_crossover_fails():
    frequency = np.logspace(2, 6, 81)
    with pytest.raises(loopgain.LoopError, match="stays above unity"):
        loopgain.margins(frequency, two_pole(frequency, 1000, 1e7, 1e8))
    with pytest.raises(loopgain.LoopError, match="never crosses"):
        loopgain.margins(frequency, two_pole(frequency, 0.5, 1e7, 1e8))


def test_garbled_loop_gain_fails():
    frequency = np.logspace(2, 6, 81)
    gain = two_pole(frequency, 1000, 1e3, 1e5)
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(frequency[::-1], gain)
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(frequency[:2], gain[:2])
    gain[5] = np.nan
    with pytest.raises(loopgain.LoopError):
        loopgain.margins(frequency, gain)
    with pytest.raises(loopgain.LoopError):
        loopgain.voltage_ratio(np.ones(3), np.zeros(3))
    with pytest.raises(loopgain.LoopError):
        loopgain.loop_gain(np.ones(3), np.ones(4))


def test_missing_gate_net_fails():
    with pytest.raises(loopgain.LoopError, match="xswing_y is missing"):
        loopgain.open_subcircuit(RING.read_text(), ["xswing_y"])


def test_net_without_pfet_gate_fails():
    with pytest.raises(loopgain.LoopError, match="no pfet"):
        loopgain.open_subcircuit(RING.read_text(), ["xbias_xamp_da"])


def test_two_input_devices_fail():
    text = RING.read_text().replace("X5 xbias_other vref", "X5 xbias_other xbias_x")
    with pytest.raises(loopgain.LoopError, match="ambiguous"):
        loopgain.open_subcircuit(text, ["xbias_x"])


def test_fingers_of_one_input_device_all_move():
    finger = "X4 vdd xbias_x xbias_xamp_da vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5\n"
    text = RING.read_text().replace("R0 ", finger + "R0 ", 1)
    opened = loopgain.open_subcircuit(text, ["xbias_x"])
    moved = [line.split()[0] for line in opened.splitlines() if " xbias_x_loop " in line]
    print(f"moved: {moved}")
    assert moved == ["X3", "X4"]


def test_missing_subcircuit_fails():
    with pytest.raises(loopgain.LoopError, match="no complete subcircuit"):
        loopgain.open_subcircuit(RING.read_text().replace(".ends ring_core", ""), ["xbias_x"])
    with pytest.raises(loopgain.LoopError, match="no complete subcircuit"):
        loopgain.open_subcircuit("", ["xbias_x"])


def test_port_as_gate_net_fails():
    with pytest.raises(loopgain.LoopError, match="port"):
        loopgain.open_subcircuit(RING.read_text(), ["vref"])


def test_combination_recovers_the_loop():
    # Build both ratios from a known loop and a known impedance ratio at its input
    frequency = np.logspace(2, 9, 71)
    gain = two_pole(frequency, 300, 1e4, 3e7)
    ratio = 0.3 * (1 + 1j * frequency / 1e7)
    voltage_ratio = gain * (1 + ratio) + ratio
    current_ratio = gain * (1 + 1 / ratio) + 1 / ratio
    combined = loopgain.loop_gain(voltage_ratio, current_ratio)
    print(f"largest deviation: {np.abs(combined / gain - 1).max():.2e}")
    assert np.allclose(combined, gain, rtol=1e-9)


def test_current_ratio_splits_the_injection():
    # A quarter of the injected current flows through the probe into the input side
    ratio = loopgain.current_ratio(np.array([-0.25, -0.5]))
    assert ratio == pytest.approx([3.0, 1.0])
    assert loopgain.current_ratio(np.array([-0.5e-3]), injected=1e-3) == pytest.approx([1.0])
    with pytest.raises(loopgain.LoopError):
        loopgain.current_ratio(np.zeros(4))


def test_bench_deck_opens_both_controllers():
    raws = {f"raw_{name}": name for name in ("op",) + bench_osc.LOOP_PROBES}
    deck = bench_osc.LOOP_DECK.format(header="h", netlist="n", opened="o", vdd=1.8, **raws)
    print(deck)
    ring = [line for line in deck.splitlines() if line.startswith("xring ")]
    assert ring == ["xring inj b0 b1 b2 itune vbn op on cp cn gate vdd 0 "
                    "bias_x bias_gate swing_y swing_gate ring_core_open"]
    assert bench_osc.LOOP_NETS == ("xbias_x", "xswing_y")
    assert "Vprobe_bias bias_gate bias_x dc 0 ac 0" in deck
    assert "Vprobe_swing swing_gate swing_y dc 0 ac 0" in deck
    assert "klu" not in deck

    # Follow each probe's magnitude through the sweeps
    magnitude = dict.fromkeys(bench_osc.LOOP_PROBES, 0)
    driven = []
    for line in deck[deck.index(".control"):].splitlines():
        if line.startswith("alter @"):
            probe, value = line[len("alter @"):].split("[acmag]=")
            magnitude[probe] = int(value)
        elif line.startswith("ac "):
            driven.append([probe for probe, value in magnitude.items() if value])
    print(f"driven in turn: {driven}")
    assert driven == [[probe] for probe in bench_osc.LOOP_PROBES]
