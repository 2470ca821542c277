"""Loop model tests"""

import numpy as np
import pytest

from ullic import model

RATIO = 8
T_OUT = model.T_REF / RATIO


def flat_params(beta=0.6, skew=0.0, f_per_code=2e6, centre=800e6):
    """A ring whose frequency is centre at code 32, linear in code, with a straight response."""
    errors = tuple(step / 16 for step in range(-8, 8))
    shifts = tuple(-beta * error if abs(error) <= 0.25 else 0.0 for error in errors)
    row = [centre + f_per_code * (code - 32) for code in (0, 32, 63)]
    return model.Params(
        corner="test", vdd=1.8, temp=27.0, source="test", temperatures=(27.0,), codes=(0, 32, 63),
        frequency={27.0: [row] * 8}, supply_sensitivity=0.0, dynamic_sensitivity={0.0: (0.0, 0.0)},
        dac_poles=(4e6, 4e6), prc_error=errors, prc_shift=shifts, skew=skew, pulse_delay=0.3e-9,
        output_delay=0.0, count_delay=0.4e-9)


def test_error_drifts_by_the_frequency_offset():
    print("running the ring 0.1 % fast without injection")
    params = flat_params()
    plant = model.Plant(params, RATIO, detune=1e-3)
    errors = [plant.step(4, 32, False, False).error for _ in range(5)]
    steps = np.diff(errors)
    assert steps == pytest.approx([1e-3 * model.T_REF] * 4, rel=1e-6)


def test_injection_removes_beta_of_the_error():
    params = flat_params(beta=0.6)
    for start in (0.05, -0.05):
        plant = model.Plant(params, RATIO, start_phase=start)
        out = plant.step(4, 32, True, False)
        assert out.error == pytest.approx(start * T_OUT, rel=1e-6)
        after = plant.step(4, 32, False, False).error
        assert after == pytest.approx(0.4 * start * T_OUT, rel=1e-6)


def test_no_injection_without_inj_en_or_outside_the_curve():
    params = flat_params()
    plant = model.Plant(params, RATIO, start_phase=0.05)
    assert plant.step(4, 32, False, False).correction == 0.0
    plant = model.Plant(params, RATIO, start_phase=0.4)
    assert plant.step(4, 32, True, False).correction == 0.0


def test_hit_follows_the_window_and_sync_realigns():
    params = flat_params()
    plant = model.Plant(params, RATIO, start_phase=1.3)
    assert not plant.step(4, 32, True, False).hit
    out = plant.step(4, 32, True, True)
    assert out.hit
    assert out.error == pytest.approx(0.3 * T_OUT, rel=1e-6)
    assert not plant.step(4, 32, False, False).hit


def test_hit_follows_the_gate_flag_and_the_curve_the_shift():
    print("flagging pulses only within an eighth of a period, with the curve reaching a quarter")
    params = model.with_changes(flat_params(), window=((-0.125, 0.125),))
    for start, flagged, moved in ((0.1, True, True), (-0.1, True, True), (0.2, False, True), (-0.4, False, False)):
        plant = model.Plant(params, RATIO, start_phase=-start)
        out = plant.step(4, 32, True, False)
        assert out.hit is flagged
        assert (out.correction != 0.0) is moved


def test_window_spans_wrap_and_shut():
    wrapped = model.with_changes(flat_params(), window=((0.3, 0.8),))
    assert wrapped.reaches(0.4) and wrapped.reaches(-0.3) and not wrapped.reaches(0.0)
    shut = model.with_changes(flat_params(), window=())
    assert not shut.reaches(0.0)
    open_all = flat_params()
    assert open_all.reaches(0.49) and open_all.reaches(-0.5)


def test_early_against_the_skew():
    for start, skew, expected in ((0.05, 0.0, True), (-0.05, 0.0, False), (0.05, 80e-12, False),
                                  (-0.05, -80e-12, True)):
        plant = model.Plant(flat_params(skew=skew), RATIO, start_phase=start)
        assert plant.step(4, 32, False, False).early is expected


def test_counts_and_edges_in_lock():
    plant = model.Plant(flat_params(), RATIO)
    counts, outs = 0, 0
    for _ in range(256):
        out = plant.step(4, 32, True, False)
        counts += out.cnt_edges.size
        outs += out.out_edges.size
        assert out.hit
    assert counts == 128
    assert outs == 256 * RATIO


def test_dac_poles_settle_a_step():
    plant = model.Plant(flat_params(), RATIO, initial_code=32)
    frequencies = [plant.step(4, 40, False, False).frequency for _ in range(60)]
    final = 800e6 + 8 * 2e6
    assert frequencies[0] < 800e6 + 0.2 * 16e6
    assert frequencies[-1] == pytest.approx(final, rel=1e-4)


def test_sigma_delta_averages_to_the_fraction():
    tracker = model.Tracker(code=30, fraction=77)
    codes = [tracker.dither() for _ in range(256 * 4)]
    assert np.mean(codes) == pytest.approx(30 + 77 / 256, abs=1e-3)
    assert set(codes) <= {29, 30, 31, 32}


def test_gear_shifts_after_four_toggles_and_loads_the_mean():
    print("toggling the detector at the coarse step")
    tracker = model.Tracker(code=32)
    tracker.update(True)
    values = []
    for index in range(4):
        before = tracker.accumulator
        tracker.update(index % 2 == 1)
        values.append(before)
    assert tracker.gear == 1
    assert tracker.accumulator == (values[-2] + values[-1]) // 2
    assert tracker.step_size == 16


def test_integrator_saturates():
    low = model.Tracker(code=0)
    for _ in range(10):
        low.update(True)
    assert low.accumulator == 0
    high = model.Tracker(code=63, fraction=255)
    for _ in range(10):
        high.update(False)
    assert high.accumulator == 64 * 256 - 1


def test_loop_settles_from_a_small_error():
    params = flat_params()
    loop = model.start_locked(params, RATIO, band=4, code=32, fraction=0, error=40e-12)
    run = loop.run(400)
    assert np.all(run.hits)
    assert abs(run.errors[-50:]).max() < 10e-12


def test_frequency_step_response():
    params = flat_params()
    response = model.frequency_step(params, RATIO, band=4, code=32, fraction=0, error=0.0, step=1e-3)
    assert response["correction_s"].size == 64
    assert response["accumulator"].size == 64

    # A faster reference leaves the ring behind, so the pulses pull it forward
    assert np.mean(response["correction_s"][-16:]) < 0
    assert response["accumulator"][-1] > 32


def test_calibration_picks_the_nearest_band():
    band, exact = model.calibrate(flat_params(), RATIO)
    assert exact == pytest.approx(32, abs=1e-6)


def test_committed_tables_load():
    for corner in ("tt", "ss", "ff"):
        params = model.corner_params(corner)
        assert params.corner == corner
        assert 400e6 < params.free_running(4, 32) < 1400e6
    with pytest.raises(ValueError):
        model.corner_params("nokit")


def test_each_ratio_takes_its_own_injection_figures():
    print("giving ratio 6 its own skew and response, keyed and listed as in the bench's JSON")
    table = {key: value for key, value in vars(flat_params()).items() if key != "_curves"}
    table["ratios"] = {"6": {"skew": 80e-12, "prc_error": [-0.25, 0.0, 0.25], "prc_shift": [0.0, 0.0, -0.2]}}
    params = model.from_table(table)
    sixth = model.Plant(params, 6).params
    assert sixth.skew == 80e-12
    assert sixth.shift(0.25) == pytest.approx(-0.2)
    assert model.Plant(params, 8).params.skew == 0.0
    assert model.Plant(params, 7).params.shift(0.125) == pytest.approx(-0.6 * 0.125)


def test_bad_ratio_fails():
    with pytest.raises(ValueError):
        model.Plant(flat_params(), ratio=5)


def test_tracking_follows_slow_modulation_and_not_fast():
    print("modulating the reference frequency by 0.1 %")
    params = flat_params()
    slow = model.tracking_gain(params, RATIO, 50e3)
    fast = model.tracking_gain(params, RATIO, 5e6)
    assert slow == pytest.approx(1.0, abs=0.1)
    assert fast < 0.3


def test_detector_decides_on_the_phase_before_injection():
    print("injecting into a ring that lags by 0.05 and 0.01 of a period")
    params = flat_params(beta=0.6)
    for start in (-0.05, -0.01):
        out = model.Plant(params, RATIO, start_phase=start).step(4, 32, True, False)
        assert out.correction != 0.0
        assert out.early is False


def test_window_loads_from_json_lists():
    table = {key: value for key, value in vars(flat_params()).items() if key != "_curves"}
    table["window"] = [[-0.1, 0.2]]
    table["ratios"] = {"7": {"window": [[-0.05, 0.05], [0.3, 0.35]]}}
    params = model.from_table(table)
    assert params.window == ((-0.1, 0.2),)
    assert params.for_ratio(7).window == ((-0.05, 0.05), (0.3, 0.35))


def test_command_writes_edges_that_the_spur_code_reads(tmp_path, capsys):
    path = tmp_path / "edges.txt"
    model.main(["--corner", "ff", "--ratio", "7", "--periods", "40", "--edges", str(path)])
    edges = np.loadtxt(path)
    assert edges.size == 40 * 7
    assert np.all(np.diff(edges) > 0)
    assert "spur_dbc = " in capsys.readouterr().out
