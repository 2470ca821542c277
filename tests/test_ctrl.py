"""Control logic tests"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


def icarus():
    # Fail rather than skip, because a logic check that cannot run is not a pass
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog and vvp) is not on PATH"
    return iverilog, vvp


def compile_sources(iverilog, top, sources, program, parameters=()):
    command = [iverilog, "-g2012", "-Wall", "-s", top, "-o", str(program)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(source) for source in sources]
    build = subprocess.run(command, capture_output=True, text=True)
    print(build.stdout + build.stderr)
    assert build.returncode == 0, f"iverilog failed on {top}"


def test_ctrl(tmp_path):
    iverilog, vvp = icarus()

    print("compiling tb_ctrl")
    program = tmp_path / "tb_ctrl.vvp"
    compile_sources(iverilog, "tb_ctrl", [ROOT / "tests" / "tb_ctrl.sv", RTL / "ullic_ctrl.sv"], program)

    print("running tb_ctrl")
    run = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert "x_outputs = 0" in run.stdout
    assert "failures = 0" in run.stdout
    assert "tb_ctrl PASS" in run.stdout


def test_cosim_wrapper_takes_presets(tmp_path):
    iverilog, _ = icarus()

    print("compiling ullic_ctrl_cosim with presets")
    program = tmp_path / "ullic_ctrl_cosim.vvp"
    presets = [("RATIO_PRESET", 2), ("BAND_PRESET", 4), ("CODE_PRESET", 32), ("FRACTION_PRESET", 128),
               ("START_TRACKING", 1), ("START_LOCKED", 1), ("EN_PRESET", 1)]
    compile_sources(iverilog, "ullic_ctrl_cosim",
                    [RTL / "ullic_ctrl_cosim.sv", RTL / "ullic_ctrl.sv"], program, presets)
    assert program.stat().st_size > 0


def test_logic_harness_runs_cases(tmp_path):
    icarus()
    from ullic import logic_harness

    print("running the beyond_top case around the model")
    runner = logic_harness.build(tmp_path)
    results = logic_harness.run(runner, tmp_path, "ullic.logic_cases", ["beyond_top"],
                                log_file=tmp_path / "cases.log")
    print((tmp_path / "cases.log").read_text())
    assert results == {"beyond_top": None}


def test_logic_harness_registers_case(tmp_path):
    icarus()
    from ullic import logic_harness

    print("running the registers case around the model")
    runner = logic_harness.build(tmp_path)
    results = logic_harness.run(runner, tmp_path, "ullic.logic_cases", ["registers"],
                                log_file=tmp_path / "cases.log")
    print((tmp_path / "cases.log").read_text())
    assert results == {"registers": None}


def test_locked_preset_clears_lock_with_the_window_shut(tmp_path):
    icarus()
    from ullic import logic_cases, logic_harness

    print("running the shut_window case in the locked preset's build")
    runner = logic_harness.build(tmp_path, logic_cases.preset_parameters())
    results = logic_harness.run(runner, tmp_path, "ullic.logic_cases", ["shut_window"],
                                log_file=tmp_path / "cases.log")
    print((tmp_path / "cases.log").read_text())
    assert results == {"shut_window": None}
