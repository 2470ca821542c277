"""Logic around the loop model"""

import collections
import math
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "ullic_ctrl.sv"]
TOP = "ullic_ctrl"

T_REF_PS = 10_000
RATIO_OF_CODE = {0: 6, 1: 7, 2: 8}
CODE_OF_RATIO = {6: 0, 7: 1, 8: 2}

# Register addresses
ADDR_CONTROL = 0x0
ADDR_BAND = 0x1
ADDR_DAC = 0x2
ADDR_TRIM = 0x3
ADDR_GAIN = 0x4
ADDR_MARGIN = 0x5
ADDR_STATUS = 0x8
ADDR_BAND_NOW = 0x9
ADDR_CODE_NOW = 0xA
ADDR_FRACTION = 0xB
ADDR_COUNT = 0xC
ADDR_TRACKING = 0xD
ADDR_GAIN_NOW = 0xE
ADDR_COUNT_HI = 0xF

# Sequencer states
STATE_NAMES = ["reset", "settle", "search", "dac_set", "sync", "acquire", "lock", "fail"]
STATE_SEARCH = 2
STATE_DAC_SET = 3
STATE_SYNC = 4
STATE_ACQUIRE = 5
STATE_LOCK = 6
STATE_FAIL = 7


@dataclass
class Period:
    """What the logic drove and what the plant answered in one reference period."""

    index: int
    time_ps: int
    band: int
    code: int
    ratio: int
    inj_en: int
    sync: int
    en: int
    state: int
    seeking: int
    lock: int
    lost: int
    cal_fail: int
    early: bool
    hit: bool
    count: int
    accumulator: int
    error: float
    correction: float
    frequency: float


@dataclass
class ColdStart:
    """Reset to lock, and the loop's state when lock rose."""

    locked: bool
    lock_time_us: float
    band: int
    code: float
    correction_ps: float
    frequency_error_pct: float


class Harness:
    """Drives the logic's clock, bus and inputs, and closes the loop through a Plant."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.periods = []
        self.reset_release_ps = None
        self.slip_next = 0
        self._cnt_times = collections.deque()
        self._cnt_count = 0
        self._cnt_ready = None
        self._tasks = []

    # Start and stop

    async def start(self):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Event, Timer

        dut = self.dut
        self._cnt_ready = Event()
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.hit.value = 0
        dut.cnt.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0

        # Start the clock from low
        # A case that follows another may find clk left high, and the clock's first
        # rising edge, and with it one plant period, would then be lost.
        dut.clk.value = 0
        await Timer(1, "ns")
        self._tasks = [cocotb.start_soon(Clock(dut.clk, T_REF_PS, unit="ps").start()),
                       cocotb.start_soon(self._drive_periods()),
                       cocotb.start_soon(self._drive_cnt())]
        await Timer(1, "ns")

    def stop(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

    async def reset(self, periods=4):
        from cocotb.triggers import FallingEdge
        from cocotb.utils import get_sim_time

        self.dut.rst_n.value = 0
        for _ in range(periods):
            await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.reset_release_ps = int(get_sim_time("ps"))

    # One reference period of the plant

    async def _drive_periods(self):
        from cocotb.triggers import RisingEdge, Timer
        from cocotb.utils import get_sim_time

        dut = self.dut
        previous = None
        while True:
            await RisingEdge(dut.clk)
            await Timer(1, "ns")
            edge_ps = int(get_sim_time("ps")) - 1000

            # Read what the logic drives for this period
            now = {name: int(getattr(dut, name).value) for name in ("band", "code", "ratio", "inj_en", "sync", "en")}
            if previous is None:
                previous = now
            ratio = RATIO_OF_CODE.get(now["ratio"], 8)
            if ratio != self.plant.ratio:
                self.plant.set_ratio(ratio)

            # Slip the ring on request
            if self.slip_next:
                self.plant.phase += self.slip_next
                self.slip_next = 0

            # The pulse at this edge saw inj_en and sync as they were before it
            phase_before = self.plant.phase
            out = self.plant.step(now["band"], now["code"], bool(previous["inj_en"]), bool(previous["sync"]))
            dut.early.value = int(out.early)
            dut.hit.value = int(out.hit)

            # Delay cnt by one reference period so that no edge falls before this point
            for time, level in self._cnt_levels(phase_before, out):
                self._cnt_times.append((edge_ps + T_REF_PS + int(round(float(time) * 1e12)), level))
            self._cnt_ready.set()

            self.periods.append(Period(
                len(self.periods), edge_ps, now["band"], now["code"], now["ratio"], now["inj_en"], now["sync"],
                now["en"], int(dut.state.value), int(dut.seeking.value), int(dut.lock.value), int(dut.lost.value),
                int(dut.cal_fail.value), out.early, out.hit, self._cnt_count, int(dut.accumulator.value),
                float(out.error), float(out.correction), float(out.frequency)))
            previous = now

    def _cnt_levels(self, phase_before, out):
        """cnt's edges in one period as (time, level): div2 toggles at every divided crossing."""
        plant = self.plant
        crossings = math.floor(phase_before) + 1 + np.arange(out.out_edges.size)
        times = out.out_edges - plant.params.output_delay + plant.params.count_delay
        toggles = (crossings - plant.offset) % plant.ratio == 0
        rising = (crossings - plant.offset) % (2 * plant.ratio) == 0
        self._cnt_count = int(toggles.sum())
        return [(time, int(high)) for time, high in zip(times[toggles], rising[toggles])]

    async def _drive_cnt(self):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        dut = self.dut
        while True:
            if not self._cnt_times:
                self._cnt_ready.clear()
                await self._cnt_ready.wait()
                continue
            target, level = self._cnt_times.popleft()
            wait = target - int(get_sim_time("ps"))
            if wait > 0:
                await Timer(wait, "ps")
            dut.cnt.value = level

    # Bus

    async def write(self, address, value):
        from cocotb.triggers import FallingEdge

        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.we.value = 0

    async def read(self, address):
        from cocotb.triggers import FallingEdge

        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        await FallingEdge(self.dut.clk)
        return int(self.dut.rdata.value)

    # Waiting

    async def wait_periods(self, count):
        from cocotb.triggers import ClockCycles

        await ClockCycles(self.dut.clk, count)

    async def wait_until(self, condition, limit):
        """Wait until condition() holds, for at most limit periods; return the periods waited."""
        from cocotb.triggers import FallingEdge

        for waited in range(limit):
            await FallingEdge(self.dut.clk)
            if condition():
                return waited
        return None

    def since_reset(self):
        return [period for period in self.periods if period.time_ps >= (self.reset_release_ps or 0)]


def control_word(ratio, first_gear=3):
    """Control register value that enables the logic at a ratio and a first gear."""
    return 0x01 | CODE_OF_RATIO[ratio] << 1 | first_gear << 6


async def cold_start(dut, plant, limit=4000, harness=None, first_gear=3):
    """Reset the logic around plant and run it to lock; return a ColdStart and the harness."""
    ratio = plant.ratio
    harness = harness or Harness(dut, plant)
    if not harness._tasks:
        await harness.start()
    await harness.reset()

    # Set the ratio as software would, once the reset synchroniser has released
    await harness.wait_periods(2)
    await harness.write(ADDR_CONTROL, control_word(ratio, first_gear))
    waited = await harness.wait_until(lambda: int(dut.lock.value) == 1, limit)
    if waited is None:
        return ColdStart(False, float("nan"), int(dut.band.value), float("nan"), float("nan"), float("nan")), harness

    # Read the loop as lock rose
    from cocotb.utils import get_sim_time
    lock_ps = int(get_sim_time("ps"))
    recent = harness.periods[-32:]
    correction = sum(abs(period.correction) for period in recent) / len(recent)
    frequency = recent[-1].frequency
    error = frequency / (plant.ratio * 1e12 / T_REF_PS) - 1
    accumulator = int(dut.accumulator.value) / 256
    return ColdStart(True, (lock_ps - harness.reset_release_ps) / 1e6, int(dut.band.value), accumulator,
                     correction * 1e12, error * 100), harness


async def locked_start(dut, plant, limit=16):
    """Release reset in a build with the locked preset and wait for lock; return the harness or None."""
    harness = Harness(dut, plant)
    await harness.start()
    await harness.reset()
    waited = await harness.wait_until(lambda: int(dut.lock.value) == 1, limit)
    return harness if waited is not None else None


# Build and run

def build(folder, parameters=None):
    """Compile the logic for Icarus under cocotb."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[str(source) for source in SOURCES], hdl_toplevel=TOP, parameters=parameters or {},
                 build_dir=str(folder), always=True, timescale=("1ns", "1ps"), log_file=str(Path(folder) / "build.log"))
    return runner


def run(runner, folder, module, testcases=None, log_file=None):
    """Run cocotb tests and return {name: failure message or None}."""
    folder = Path(folder)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # The runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"COCOTB_LOG_LEVEL": "INFO"}
    runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcases, build_dir=str(folder), test_dir=str(folder),
                extra_env=environment, results_xml=str(results), log_file=str(log_file) if log_file else None,
                seed=1)
    return read_results(results)


def read_results(path):
    outcome = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        message = None
        for kind in ("failure", "error", "skipped"):
            found = case.find(kind)
            if found is not None:
                text = (found.get("message") or found.text or kind).strip()
                message = text.splitlines()[0] if text else kind
                break
        outcome[case.get("name")] = message
    return outcome


def icarus_available():
    return bool(shutil.which("iverilog") and shutil.which("vvp"))
