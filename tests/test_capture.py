"""Capture from every start phase"""

import numpy as np
import pytest

from ullic import model

PHASES = 16
LIMIT = 3000


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("ratio", model.RATIOS)
def test_capture_from_every_phase(corner, ratio):
    params = model.corner_params(corner)
    periods = [model.capture(params, ratio, index / PHASES - 0.5, LIMIT).lock_period for index in range(PHASES)]
    print(f"{corner} ratio {ratio}: periods from sync to lock {periods}")
    missed = [index for index, value in enumerate(periods) if value < 0]
    assert not missed, f"no lock within {LIMIT} periods from start phases {[index / PHASES - 0.5 for index in missed]}"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_capture_with_the_dac_set_off_by_half_an_lsb(corner):
    print(f"{corner}, ratio 8: the DAC set's value half an LSB either side, before the margin")
    params = model.corner_params(corner)
    for code_error in (-0.5, 0.5):
        periods = [model.capture(params, 8, phase, LIMIT, code_error=code_error).lock_period
                   for phase in (-0.5, -0.25, 0.0, 0.25)]
        print(f"code error {code_error:+.1f} LSB: periods from sync to lock {periods}")
        assert min(periods) >= 0, f"no lock within {LIMIT} periods with the DAC set {code_error:+.1f} LSB off"


def test_injection_starts_inside_the_restoring_range():
    print("tt, ratio 8, ring a quarter period ahead at the sync")
    params = model.corner_params("tt")
    output_period = model.T_REF / 8
    run = model.capture(params, 8, -0.25, LIMIT)
    assert run.locked
    first = int(np.flatnonzero(run.corrections != 0.0)[0])
    lag = -run.errors[first] / output_period
    print(f"first pulse in period {first}, lag {lag:+.3f} of a period")
    assert first > 0
    assert -0.05 < lag < 0.2
    assert np.all(np.diff(run.accumulators[:first]) == 0)
