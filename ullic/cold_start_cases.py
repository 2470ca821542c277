"""Cold-start cases at the bench's corner"""

import json
import math
import os
from pathlib import Path

import cocotb

from ullic import model
from ullic.logic_harness import STATE_NAMES, cold_start

LIMIT = 3000
START_PHASE = 0.25


def record(ratio, value):
    path = Path(os.environ["ULLIC_COLD_START_RESULTS"])
    found = json.loads(path.read_text()) if path.exists() else {}
    found[str(ratio)] = value
    path.write_text(json.dumps(found))


def cold_start_case(ratio):
    @cocotb.test(name=f"cold_start_ratio{ratio}")
    async def case(dut):
        params = model.from_table(json.loads(Path(os.environ["ULLIC_MODEL_PARAMS"]).read_text()))
        plant = model.Plant(params, ratio=ratio, start_phase=START_PHASE)
        result, harness = await cold_start(dut, plant, limit=LIMIT)
        harness.stop()
        if not result.locked:
            raise AssertionError(f"ratio {ratio}: no lock within {LIMIT} periods "
                                 f"(state {STATE_NAMES[int(dut.state.value)]})")
        print(f"[cold start] ratio {ratio}: lock after {result.lock_time_us:.2f} us in band {result.band} "
              f"at code {result.code:.2f}", flush=True)
        assert math.isfinite(result.lock_time_us)
        record(ratio, result.lock_time_us)
    return case


for _ratio in (6, 7, 8):
    globals()[f"cold_start_ratio{_ratio}"] = cold_start_case(_ratio)
