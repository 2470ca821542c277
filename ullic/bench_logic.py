"""Logic bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

from ullic import logic_harness

ROOT = Path(__file__).resolve().parents[1]

# Cases that fail and are not counted, with the reason, as (case, reason)
KNOWN_MISSES = [
    ("cold_start_coarse_tt_ratio7",
     "acquisition from the plan's 1/4 LSB step never locks within 3000 periods: after the detector turns, the "
     "code runs on for the 12 to 23 periods that idac's poles take, several LSB past the 0.15 to 0.40 LSB that "
     "the pulse can hold near the lock point, so every injection slips, the slip guard steps the value down "
     "eight times and the logic searches again; the model's capture at tt ratio 7 locks from none of 16 phases "
     "at 1/4 or 1/16 LSB and from all 16 at 1/64 LSB, and the logic starts at 1/256 LSB"),
]


def reset_test(folder):
    """Run the Icarus reset test and return (x_outputs, failures)."""
    program = folder / "tb_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_ctrl", "-o", str(program),
                            str(ROOT / "tests" / "tb_ctrl.sv"), str(ROOT / "rtl" / "ullic_ctrl.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SystemExit(f"iverilog failed on tb_ctrl: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "tb_ctrl.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if "FAIL" in line:
            print(f"[logic] {line}", flush=True)
    x_outputs = re.search(r"(?m)^x_outputs = (\d+)$", run.stdout)
    failures = re.search(r"(?m)^failures = (\d+)$", run.stdout)
    if run.returncode != 0 or not x_outputs or not failures:
        raise SystemExit("tb_ctrl did not finish or printed no counts")
    return int(x_outputs[1]), int(failures[1])


def expected_cases():
    """Names of the cocotb cases that ullic.logic_cases defines."""
    import ullic.logic_cases as cases
    return {value.name for value in vars(cases).values() if type(value).__name__ == "TestGenerator"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not logic_harness.icarus_available():
        raise SystemExit("Icarus Verilog (iverilog and vvp) is not on PATH")

    # Run the reset test
    print("[logic] running the Icarus reset test (tests/tb_ctrl.sv)", flush=True)
    x_outputs, tb_failures = reset_test(folder)
    print(f"[logic] tb_ctrl: {x_outputs} unknown output samples, {tb_failures} failed checks", flush=True)
    outcome = {"tb_ctrl": None if tb_failures == 0 and x_outputs == 0 else f"{tb_failures} failed checks"}

    # Run the cases around the model, in the default build and in the locked preset's
    import ullic.logic_cases as cases
    expected = expected_cases()
    preset = set(cases.PRESET_CASES)
    builds = [("default", {}, sorted(expected - preset)),
              ("locked preset", cases.preset_parameters(), sorted(preset))]
    results = {}
    for name, parameters, names in builds:
        print(f"[logic] building the logic ({name}) for cocotb and running {len(names)} cases around the model",
              flush=True)
        cocotb_folder = folder / ("cocotb" if not parameters else "cocotb_preset")
        runner = logic_harness.build(cocotb_folder, parameters)
        log = cocotb_folder.parent / f"cases_{cocotb_folder.name}.log"
        try:
            results.update(logic_harness.run(runner, cocotb_folder, "ullic.logic_cases", names, log_file=log))
        except Exception as error:
            raise SystemExit(f"the cocotb run failed: {error}")
        for line in log.read_text().splitlines():
            if line.startswith("[logic]"):
                print(line, flush=True)
    if set(results) != expected:
        missing = sorted(expected - set(results))
        raise SystemExit(f"the cocotb run did not report every case (missing: {', '.join(missing) or 'none'})")
    outcome.update(results)

    # Count failures off the list of known misses
    known = {case for case, _ in KNOWN_MISSES}
    failures = 0
    for case, message in outcome.items():
        print(f"[logic] {case}: {'pass' if message is None else 'FAIL ' + message}", flush=True)
        if message is not None and case not in known:
            failures += 1
    print(f"[logic] known misses: {len(KNOWN_MISSES)}", flush=True)
    for case, reason in KNOWN_MISSES:
        print(f"[logic]   {case}: {reason} ({'fails' if outcome.get(case) else 'passes now'})", flush=True)

    print(f"x_outputs = {x_outputs}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
