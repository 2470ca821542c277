"""Capture from every start phase"""

import pytest

from ullic import model

PHASES = 16
LIMIT = 3000

# Listed misses with the committed tables (model bench, schematic blocks)
MISSES = {
    ("ss", 6): "lock from 8 of 16 start phases: the pulse advances a ring that leads by more than a tenth "
               "of a period, and the referred skew holds the lock 0.04 of a period behind the pulse",
    ("ss", 7): "lock from 6 of 16 start phases: the pulse advances a ring that leads by more than a tenth "
               "of a period, and the referred skew holds the lock 0.06 of a period behind the pulse",
    ("ss", 8): "no lock from any start phase: the pulse advances the ring at every lag, so the lock slides "
               "into the wrong-way lobe a third of a period ahead of the crossing",
}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("ratio", model.RATIOS)
def test_capture_from_every_phase(corner, ratio):
    if (corner, ratio) in MISSES:
        pytest.xfail(MISSES[(corner, ratio)])
    params = model.corner_params(corner)
    periods = [model.capture(params, ratio, index / PHASES - 0.5, LIMIT).lock_period for index in range(PHASES)]
    print(f"{corner} ratio {ratio}: periods from sync to lock {periods}")
    missed = [index for index, value in enumerate(periods) if value < 0]
    assert not missed, f"no lock within {LIMIT} periods from start phases {[index / PHASES - 0.5 for index in missed]}"
