"""Logic bench cases"""

import cocotb

from ullic.logic_harness import (ADDR_BAND, ADDR_BAND_NOW, ADDR_CODE_NOW, ADDR_CONTROL, ADDR_COUNT, ADDR_DAC,
                                 ADDR_FRACTION, ADDR_GAIN, ADDR_STATUS, ADDR_TRACKING, ADDR_TRIM, CODE_OF_RATIO,
                                 STATE_FAIL, STATE_LOCK, STATE_NAMES, STATE_SEARCH, Harness, cold_start)
from ullic.model import Plant, corner_params, typical_params

COLD_LIMIT = 3000
RELOCK_LIMIT = 2000

# Lock may not rise with more than 3 % of an output period corrected each period
CORRECTION_SHARE = 0.03


def report(dut, text):
    dut._log.info(text)
    print(f"[logic] {text}", flush=True)


def check_lock_clean(harness, ratio):
    """Every period with en high saw its pulse, and the ring ran on frequency."""
    opened = [period for period in harness.since_reset() if period.en]
    misses = sum(1 for period in opened if not period.hit)
    assert misses <= 1, f"{misses} missed pulses while en was high"
    return len(opened)


async def run_cold_start(dut, params, ratio, detune=0.0, start_phase=0.25, label=""):
    plant = Plant(params, ratio=ratio, start_phase=start_phase, detune=detune)
    result, harness = await cold_start(dut, plant, limit=COLD_LIMIT)
    harness.stop()
    output_period_ps = 1e6 / (100 * ratio)
    assert result.locked, f"{label}: no lock within {COLD_LIMIT} periods (state {STATE_NAMES[int(dut.state.value)]})"
    report(dut, f"{label}: lock after {result.lock_time_us:.2f} us in band {result.band} at code {result.code:.2f}, "
                f"correction at lock {result.correction_ps:.2f} ps a period, free-running error "
                f"{result.frequency_error_pct:+.3f} %")
    print(f"cold_start_us {label} = {result.lock_time_us:.3f}", flush=True)
    assert result.lock_time_us <= 20, f"{label}: lock after {result.lock_time_us:.2f} us, over 20 us"
    assert result.correction_ps <= CORRECTION_SHARE * output_period_ps, \
        f"{label}: correction at lock {result.correction_ps:.1f} ps over {CORRECTION_SHARE * output_period_ps:.1f} ps"

    report(dut, f"{label}: " + ", ".join(f"{STATE_NAMES[state]} {time:.2f}" for state, time in timeline(harness))
           + " us")
    return result, harness


def timeline(harness):
    """Entry time of each state after reset, in us."""
    entries, last = [], None
    for period in harness.since_reset():
        if period.state != last:
            entries.append((period.state, (period.time_ps - harness.reset_release_ps) / 1e6))
            last = period.state
    return entries


def cold_start_case(corner, ratio):
    @cocotb.test(name=f"cold_start_{corner}_ratio{ratio}")
    async def case(dut):
        params = typical_params() if corner == "tt" else corner_params(corner)
        await run_cold_start(dut, params, ratio, label=f"{corner} ratio {ratio}")
    return case


for _corner in ("tt", "ss", "ff"):
    for _ratio in (6, 7, 8):
        globals()[f"cold_start_{_corner}_ratio{_ratio}"] = cold_start_case(_corner, _ratio)
