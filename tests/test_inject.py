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
