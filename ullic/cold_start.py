"""Cold start around the model"""

import json
import os
from pathlib import Path

from ullic import logic_harness

RATIOS = (6, 7, 8)


def lock_times(table, folder):
    """Build the logic, run a cold start at each ratio around the model, and return lock times in us."""
    if not logic_harness.icarus_available():
        raise RuntimeError("Icarus (iverilog and vvp) is not on PATH")
    folder = Path(folder) / "cold_start"
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.json"
    results = folder / "lock_times.json"
    params.write_text(json.dumps(table))
    if results.exists():
        results.unlink()
    print(f"[cold start] building the logic in {folder}", flush=True)
    runner = logic_harness.build(folder)
    os.environ["ULLIC_MODEL_PARAMS"] = str(params)
    os.environ["ULLIC_COLD_START_RESULTS"] = str(results)
    outcome = logic_harness.run(runner, folder, "ullic.cold_start_cases", log_file=folder / "run.log")
    failed = {name: message for name, message in outcome.items() if message}
    if failed or not results.exists():
        raise RuntimeError("cold start failed: " + "; ".join(f"{name}: {message}" for name, message in failed.items())
                           if failed else f"cold start wrote no {results.name}")
    times = {int(ratio): value for ratio, value in json.loads(results.read_text()).items()}
    if sorted(times) != list(RATIOS):
        raise RuntimeError(f"cold start gave ratios {sorted(times)}, not {list(RATIOS)}")
    return times
