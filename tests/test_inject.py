"""Injection bench helper tests"""

import numpy as np

from ullic import bench_inject


def test_sweep_covers_every_phase_once():
    indices = sorted(bench_inject.phase_index(error) for error in bench_inject.SWEEP)
    print(f"phase indices {indices}")
    assert indices == list(range(16))
    assert bench_inject.phase_index(0.0) == 0
    assert bench_inject.phase_index(1 / 16) == 1
    assert bench_inject.phase_index(-1 / 16) == 15
    assert bench_inject.phase_index(-0.5) == 8


def test_fitted_errors_lie_on_the_sweep_or_between():
    # Check that the fit's errors stay inside the sweep's linear part
    assert max(abs(error) for error in bench_inject.ERRORS) <= 1 / 16
    assert set(bench_inject.ERRORS) & set(bench_inject.SWEEP) == {-1 / 16, 0.0, 1 / 16}


def test_response_plot(tmp_path):
    # Draw a made-up curve with beta 0.55 and a kick of 2 ps
    period = 1250.0
    errors = np.array(bench_inject.SWEEP) * period
    result = {"beta": 0.55, "kick_ps": 2.0, "frequency_mhz": 800.0,
              "sweep_errors_ps": list(errors), "sweep_shifts_ps": list(-0.55 * errors + 2.0)}
    path = tmp_path / "prc.png"
    bench_inject.plot_response(result, path)
    print(f"plot written, {path.stat().st_size} bytes")
    assert path.stat().st_size > 1000


def test_restoring_zero_is_the_falling_crossing_nearest_zero():
    # Place a made-up response's zero at -35 ps, with a rising crossing further out
    errors = [-300.0, -200.0, -80.0, -20.0, 40.0, 120.0]
    shifts = [-5.0, 20.0, 30.0, -10.0, -60.0, -150.0]
    zero = bench_inject.restoring_zero(errors, shifts, 156.0)
    print(f"restoring zero {zero:.2f} ps")
    assert abs(zero - (-35.0)) < 1e-9
    assert bench_inject.restoring_zero([0.0, 10.0], [-1.0, -2.0], 156.0) is None


def test_restoring_zero_ignores_crossings_out_of_reach():
    # Cross zero only at the window's edge, 440 ps ahead, as the ss response at -40 C did
    errors = [-516.0, -442.0, -371.0, -73.0, -36.0, 0.0, 38.0]
    shifts = [-0.04, 0.13, -189.0, -15.4, -30.0, -59.1, -92.2]
    assert bench_inject.restoring_zero(errors, shifts, 1250.0 / 8) is None


def test_deck_drives_inj_from_the_pulse_generator():
    # Check that inj meets only the pulse generator's output and ring_core's input
    deck = bench_inject.DECK.format(header="header.spice", netlist="cells.spice", vdd=1.8, code=32, runs="",
                                    start=bench_inject.start_lines(None))
    lines = [line.split() for line in deck.splitlines() if line and line[0] not in "*.+"]
    on_inj = [fields[0].lower() for fields in lines if "inj" in fields[1:]]
    print(f"devices on inj: {on_inj}")
    assert sorted(on_inj) == ["xpulsegen", "xring"]
    assert any(fields[0].lower() == "xrefbuf" for fields in lines)
    assert "XCgate" not in deck
    pulsegen = next(fields for fields in lines if fields[0].lower() == "xpulsegen")
    assert pulsegen[7] == "gate" and pulsegen[8] == "inj"


def test_restart_sets_every_free_node_and_drops_the_kick():
    # Restart from a made-up state that holds driven and free nodes
    state = {"op": 1.2, "on": 1.6, "xring.xinject_pw": 0.72, "vdd": 1.8, "t2": 1.8, "source": 0.0}
    lines = bench_inject.start_lines(state)
    print(lines)
    assert lines.splitlines()[1:] == [".ic v(on)=1.6", ".ic v(op)=1.2", ".ic v(xring.xinject_pw)=0.72"]
    deck = bench_inject.DECK.format(header="h", netlist="n", vdd=1.8, code=32, runs="", start=lines)
    assert "Ikick" not in deck and "kick the ring" not in deck and ".ic v(op)=1.2" in deck
