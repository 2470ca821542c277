"""Logic bench cases"""

import cocotb
import numpy as np

from ullic.logic_harness import (ADDR_BAND, ADDR_BAND_NOW, ADDR_CODE_NOW, ADDR_CONTROL, ADDR_COUNT,
                                 ADDR_COUNT_HI, ADDR_DAC, ADDR_FRACTION, ADDR_GAIN, ADDR_GAIN_NOW, ADDR_MARGIN,
                                 ADDR_STATUS, ADDR_TRACKING, ADDR_TRIM, CODE_OF_RATIO, STATE_ACQUIRE, STATE_FAIL,
                                 STATE_LOCK, STATE_NAMES, STATE_SEARCH, Harness, cold_start, control_word,
                                 locked_start)
from ullic.model import MARGIN, Plant, calibrate, corner_params, typical_params

COLD_LIMIT = 3000
RELOCK_LIMIT = 2000
HOLD_PERIODS = 300
SHUT_PERIODS = 1000

# Cases that run in the build with the locked preset, at tt and ratio 8
PRESET_CASES = ("slip_relock", "relock_search", "ratio_change", "shut_window")
PRESET_RATIO = 8

# DAC gain and margin registers after reset, in 1/64 code per count and 1/64 LSB
GAIN_RESET = 48
MARGIN_RESET = 16

# Lock may not rise with more than 3 % of an output period corrected each period
CORRECTION_SHARE = 0.03


def report(dut, text):
    dut._log.info(text)
    print(f"[logic] {text}", flush=True)


async def run_cold_start(dut, params, ratio, detune=0.0, start_phase=0.25, label="", first_gear=3):
    """Cold start to lock, then hold lock for one more window."""
    plant = Plant(params, ratio=ratio, start_phase=start_phase, detune=detune)
    result, harness = await cold_start(dut, plant, limit=COLD_LIMIT, first_gear=first_gear)
    output_period_ps = 1e6 / (100 * ratio)
    if not result.locked:
        harness.stop()
        raise AssertionError(f"{label}: no lock within {COLD_LIMIT} periods "
                             f"(state {STATE_NAMES[int(dut.state.value)]})")
    report(dut, f"{label}: lock after {result.lock_time_us:.2f} us in band {result.band} at code {result.code:.2f}, "
                f"correction at lock {result.correction_ps:.2f} ps a period, free-running error "
                f"{result.frequency_error_pct:+.3f} %")
    gain = await harness.read(ADDR_GAIN_NOW)
    report(dut, f"{label}: gain of the DAC set's corrections {gain}/64 code a count (register {GAIN_RESET}/64)")
    report(dut, f"{label}: " + ", ".join(f"{name} {time:.2f}" for name, time in timeline(harness))
           + " us")

    # Check that the DAC set left the ring within half the pull-in range
    # The pull-in is about beta/(8N) with the window over the restoring range. The DAC
    # set's residual is read at the value it chose, with idac settled, and again at that
    # value less the margin, where acquisition starts.
    synced = next(period for period in harness.since_reset() if period.state == STATE_ACQUIRE)
    start = synced.accumulator / 256
    target = ratio * 100e6
    counted = params.free_running(synced.band, start + MARGIN / 256) * (1 + detune) / target - 1
    residual = params.free_running(synced.band, start) * (1 + detune) / target - 1
    at_injection = synced.frequency / target - 1
    pull_in = params.for_ratio(ratio).beta() / (8 * ratio)
    report(dut, f"{label}: DAC set counted the ring {counted * 100:+.3f} % off, and left it {residual * 100:+.3f} % off "
                f"at code {start:.2f}, a margin below ({at_injection * 100:+.3f} % at the sync, idac settling), "
                f"half the pull-in {pull_in * 50:.2f} %")
    assert abs(residual) < pull_in / 2, \
        f"{label}: DAC set left the ring {residual * 100:+.3f} % off, over half the pull-in ({pull_in * 50:.2f} %)"
    injected = [period for period in harness.since_reset() if period.state == STATE_ACQUIRE and not period.seeking]
    attempts = sum(1 for before, after in zip(harness.since_reset(), harness.since_reset()[1:])
                   if after.state == STATE_ACQUIRE and after.seeking and not before.seeking)
    report(dut, f"{label}: {attempts} seeks before lock, {len(injected)} periods of acquisition with injection")
    assert not any(period.en for period in harness.since_reset()[:-2]), f"{label}: en rose before lock"
    assert result.lock_time_us <= 20, f"{label}: lock after {result.lock_time_us:.2f} us, over 20 us"
    assert result.correction_ps <= CORRECTION_SHARE * output_period_ps, \
        f"{label}: correction at lock {result.correction_ps:.1f} ps over {CORRECTION_SHARE * output_period_ps:.1f} ps"

    # Hold lock through another window
    mark = len(harness.periods)
    await harness.wait_periods(HOLD_PERIODS)
    held = harness.periods[mark:]
    assert all(period.lock for period in held[2:]), f"{label}: lock fell within {HOLD_PERIODS} periods"
    assert all(period.hit for period in held), f"{label}: a pulse missed its window while locked"
    assert not int(dut.lost.value), f"{label}: lost set while holding lock"
    report(dut, f"{label}: lock held for {HOLD_PERIODS} periods with every pulse in its window")
    return result, harness


def timeline(harness):
    """Entry time of each state after reset, in us, with acquisition split into its seeks and injection."""
    entries, last = [], None
    for period in harness.since_reset():
        name = STATE_NAMES[period.state]
        if period.state == STATE_ACQUIRE:
            name = "seek" if period.seeking else "inject"
        if name != last:
            entries.append((name, (period.time_ps - harness.reset_release_ps) / 1e6))
            last = name
    return entries


def cold_start_case(corner, ratio):
    @cocotb.test(name=f"cold_start_{corner}_ratio{ratio}")
    async def case(dut):
        params = typical_params() if corner == "tt" else corner_params(corner)
        result, harness = await run_cold_start(dut, params, ratio, label=f"{corner} ratio {ratio}")
        harness.stop()
    return case


for _corner in ("tt", "ss", "ff"):
    for _ratio in (6, 7, 8):
        globals()[f"cold_start_{_corner}_ratio{_ratio}"] = cold_start_case(_corner, _ratio)


@cocotb.test()
async def cold_start_coarse_tt_ratio7(dut):
    label = "tt ratio 7, acquisition from 1/4 LSB"
    result, harness = await run_cold_start(dut, typical_params(), 7, label=label, first_gear=0)
    harness.stop()


# Ring started off its calibrated frequency

def started_off_case(detune):
    @cocotb.test(name=f"started_off_{round(abs(detune) * 100)}pct")
    async def case(dut):
        result, harness = await run_cold_start(dut, typical_params(), 8, detune=detune,
                                               label=f"ring {detune * 100:+.0f} % off, tt ratio 8")
        harness.stop()
    return case


for _detune in (0.02, -0.04, 0.07):
    globals()[f"started_off_{round(abs(_detune) * 100)}pct"] = started_off_case(_detune)


# Target within a band bracket

def bracket_detune(params, ratio, band, share):
    """Detune that puts N x fref at share of the way from band to band + 1, at code 32."""
    low = params.free_running(band, 32)
    high = params.free_running(band + 1, 32)
    return ratio * 100e6 / (low + share * (high - low)) - 1


def bracket_case(share):
    @cocotb.test(name=f"bracket_{round(share * 100)}pct")
    async def case(dut):
        params = typical_params()
        detune = bracket_detune(params, 8, 4, share)
        label = f"target at {share:.1f} of the band 4 to 5 bracket (ring {detune * 100:+.2f} %), tt ratio 8"
        result, harness = await run_cold_start(dut, params, 8, detune=detune, label=label)
        harness.stop()
        chosen = {0.1: {4}, 0.5: {4, 5}, 0.9: {5}}[share]
        assert result.band in chosen, f"{label}: search kept band {result.band}, not the nearer of 4 and 5"
        report(dut, f"{label}: search kept band {result.band}, the nearer bracketing band")
    return case


for _share in (0.1, 0.5, 0.9):
    globals()[f"bracket_{round(_share * 100)}pct"] = bracket_case(_share)


# DAC set over targets across the bands

@cocotb.test()
async def dac_set_targets(dut):
    label = "DAC set over targets from -6 to +6 %, ratio 8"
    ratio = 8
    worst = {}
    for corner in ("tt", "ss", "ff"):
        params = corner_params(corner)
        pull_in = params.for_ratio(ratio).beta() / (8 * ratio)
        for detune in [share / 100 for share in range(-6, 7, 2)]:
            target = ratio * 100e6 / (1 + detune)
            reachable = any(params.free_running(band, 2) <= target <= params.free_running(band, 60) for band in range(8))
            if not reachable:
                continue

            # Run from reset to injection on
            plant = Plant(params, ratio=ratio, start_phase=0.25, detune=detune)
            harness = Harness(dut, plant)
            await harness.start()
            await harness.reset()
            await harness.wait_periods(2)
            await harness.write(ADDR_CONTROL, control_word(ratio))
            waited = await harness.wait_until(lambda: int(dut.state.value) in (STATE_ACQUIRE, STATE_FAIL), COLD_LIMIT)
            harness.stop()
            case = f"{label}: {corner}, ring {detune * 100:+.0f} %"
            assert waited is not None and int(dut.state.value) == STATE_ACQUIRE, \
                f"{case}: no injection on (state {STATE_NAMES[int(dut.state.value)]}, " \
                f"{'cal_fail' if int(dut.cal_fail.value) else 'no cal_fail'} after {len(harness.since_reset())} periods)"

            # Judge the value the DAC set chose, less the margin, and the count's own value
            value = int(dut.accumulator.value) / 256
            band = int(dut.band.value)
            residual = params.free_running(band, value) * (1 + detune) / (ratio * 100e6) - 1
            counted = params.free_running(band, value + MARGIN / 256) * (1 + detune) / (ratio * 100e6) - 1
            assert abs(residual) < pull_in / 2, \
                f"{case}: DAC set left the ring {residual * 100:+.3f} % off, over {pull_in * 50:.2f} %"
            judged, largest, largest_counted = worst.get(corner, (0, 0.0, 0.0))
            worst[corner] = (judged + 1, residual if abs(residual) > abs(largest) else largest,
                             counted if abs(counted) > abs(largest_counted) else largest_counted)
    for corner, (judged, largest, largest_counted) in worst.items():
        half = corner_params(corner).for_ratio(ratio).beta() / (16 * ratio)
        report(dut, f"{label}: {corner}, {judged} targets in reach, worst residual {largest * 100:+.3f} % "
                    f"a margin below the count's value, {largest_counted * 100:+.3f} % at it, "
                    f"half the pull-in {half * 100:.2f} %")


# Target near the top of the top band

@cocotb.test()
async def band_top_ss_ratio8(dut):
    params = corner_params("ss")
    detune = -0.06
    target = 8 * 100e6 / (1 + detune)
    codes = np.arange(0, 63.01, 0.05)
    position = float(np.interp(target, [params.free_running(7, code) for code in codes], codes))
    label = f"target at code {position:.2f} of band 7 (ring {detune * 100:+.0f} %), ss ratio 8"
    assert 58 <= position <= 60, f"{label}: the tables no longer put the target near the top of band 7"
    result, harness = await run_cold_start(dut, params, 8, detune=detune, label=label)
    harness.stop()
    assert result.band == 7, f"{label}: locked in band {result.band}, not band 7"


# Target beyond the bank

def beyond_case(end, ratio, detune):
    @cocotb.test(name=f"beyond_{end}")
    async def case(dut):
        label = f"target beyond the {end} band (ring {detune * 100:+.0f} %), tt ratio {ratio}"
        plant = Plant(typical_params(), ratio=ratio, start_phase=0.25, detune=detune)
        harness = Harness(dut, plant)
        await harness.start()
        await harness.reset()
        await harness.wait_periods(2)
        await harness.write(ADDR_CONTROL, control_word(ratio))
        waited = await harness.wait_until(lambda: int(dut.cal_fail.value) == 1, COLD_LIMIT)
        await harness.wait_periods(300)
        harness.stop()
        periods = harness.since_reset()
        end_band = 7 if end == "top" else 0
        searched = {period.band for period in periods if period.state == STATE_SEARCH}
        assert waited is not None, f"{label}: cal_fail not set within {COLD_LIMIT} periods"
        assert end_band in searched, f"{label}: band {end_band} never counted before cal_fail"
        assert int(dut.state.value) == STATE_FAIL, f"{label}: sequencer left the failed state"
        assert not any(period.lock or period.en for period in periods), f"{label}: lock or en rose"
        assert not any(period.inj_en for period in periods), f"{label}: injection turned on"
        report(dut, f"{label}: cal_fail after {waited / 100:.2f} us with band {end_band} counted, "
                    f"bands searched {sorted(searched)}, no injection, no lock, gate closed")
    return case


beyond_top = beyond_case("top", 8, -0.5)
beyond_bottom = beyond_case("bottom", 6, 1.0)


# Locked preset

def preset_parameters():
    """Parameters of the build that leaves reset in lock at tt and ratio 8, at the calibrated codes."""
    band, exact = calibrate(typical_params(), PRESET_RATIO)
    code = int(exact)
    fraction = min(int(round((exact - code) * 256)), 255)
    return {"RATIO_PRESET": CODE_OF_RATIO[PRESET_RATIO], "BAND_PRESET": band, "CODE_PRESET": code,
            "FRACTION_PRESET": fraction, "START_LOCKED": 1}


async def start_in_lock(dut, label):
    """Start the locked preset around the model at its own codes."""
    parameters = preset_parameters()
    value = parameters["CODE_PRESET"] + parameters["FRACTION_PRESET"] / 256
    plant = Plant(typical_params(), ratio=PRESET_RATIO, start_phase=0.0, initial_code=value)
    harness = await locked_start(dut, plant)
    assert harness is not None, f"{label}: no lock after reset, so the logic was not built with the locked preset"
    report(dut, f"{label}: started in lock from the preset, band {parameters['BAND_PRESET']} at code {value:.2f}")
    return harness


# Slip while locked

@cocotb.test()
async def slip_relock(dut):
    label = "slip of one output period in lock, tt ratio 8"
    harness = await start_in_lock(dut, label)
    await harness.wait_periods(HOLD_PERIODS)
    assert int(dut.lock.value) and not int(dut.lost.value), f"{label}: the preset lock did not hold"
    band = int(dut.band.value)
    mark = len(harness.periods)
    harness.slip_next = 1
    waited = await harness.wait_until(lambda: int(dut.lost.value) == 1, 10)
    assert waited is not None, f"{label}: lost not set within 10 periods of the slip"
    report(dut, f"{label}: lost set {waited + 1} periods after the slip")
    closed = await harness.wait_until(lambda: int(dut.en.value) == 0, 2)
    assert closed is not None, f"{label}: en still high two periods after lost"
    relock = await harness.wait_until(lambda: int(dut.lock.value) == 1, RELOCK_LIMIT)
    harness.stop()
    after = harness.periods[mark:]
    assert relock is not None, f"{label}: no relock within {RELOCK_LIMIT} periods"
    assert not any(period.state == STATE_SEARCH for period in after), f"{label}: relock searched again"
    assert int(dut.band.value) == band, f"{label}: band moved from {band} on relock"
    open_misses = [period for period in after if period.en and not period.hit]
    assert len(open_misses) <= 2, f"{label}: en high through {len(open_misses)} missed pulses"
    report(dut, f"{label}: en closed, relock from band {band} and the held code "
                f"{(relock + waited + closed) / 100:.2f} us after the slip, without a search")


# Retry that fails, then a search

@cocotb.test()
async def relock_search(dut):
    label = "ring 25 % faster in lock, tt ratio 8"
    harness = await start_in_lock(dut, label)
    await harness.wait_periods(HOLD_PERIODS)
    assert int(dut.lock.value) and not int(dut.lost.value), f"{label}: the preset lock did not hold"
    band = int(dut.band.value)
    mark = len(harness.periods)
    harness.plant.detune = 0.25
    waited = await harness.wait_until(lambda: int(dut.lost.value) == 1, 10)
    assert waited is not None, f"{label}: lost not set within 10 periods"
    report(dut, f"{label}: lost set {waited + 1} periods after the jump")
    relock = await harness.wait_until(lambda: int(dut.lock.value) == 1, COLD_LIMIT)
    harness.stop()
    after = harness.periods[mark:]
    states = [period.state for period in after]
    assert STATE_SEARCH in states, f"{label}: no search after the retry"
    retried = states.index(STATE_ACQUIRE)
    assert retried < states.index(STATE_SEARCH), f"{label}: searched before retrying from the held codes"
    report(dut, f"{label}: retried from band {band}, then searched "
                f"{(states.index(STATE_SEARCH) - retried) / 100:.2f} us later")
    assert relock is not None, f"{label}: no relock within {COLD_LIMIT} periods"
    lost_at = next(index for index, period in enumerate(after) if period.lost)
    assert not any(period.en for period in after[lost_at + 1:-2]), f"{label}: en high between the loss and the relock"
    report(dut, f"{label}: relocked in band {int(dut.band.value)} {(relock + waited) / 100:.2f} us after the jump, "
                f"en low from the loss to the relock")


# Ratio change while locked

@cocotb.test()
async def ratio_change(dut):
    label = "ratio 8 to 6 while locked, tt"
    harness = await start_in_lock(dut, label)
    await harness.wait_periods(HOLD_PERIODS)
    assert int(dut.lock.value) and not int(dut.lost.value), f"{label}: the preset lock did not hold"
    mark = len(harness.periods)
    await harness.write(ADDR_CONTROL, control_word(6))
    relock = await harness.wait_until(lambda: int(dut.lock.value) == 1, COLD_LIMIT)
    await harness.wait_periods(4)
    harness.stop()
    after = harness.periods[mark - 1:]
    locked = after[0]
    en_low = next(index for index, period in enumerate(after) if not period.en)
    changed = next((index for index, period in enumerate(after)
                    if (period.ratio, period.band, period.inj_en, period.sync)
                    != (locked.ratio, locked.band, locked.inj_en, locked.sync)), None)
    assert changed is not None and changed > en_low, \
        f"{label}: ratio, band or injection moved in period {changed}, en fell in period {en_low}"
    report(dut, f"{label}: en fell {changed - en_low} period before the ratio, band or injection moved")
    own = harness.plant.base.for_ratio(6)
    assert harness.plant.ratio == 6 and harness.plant.params.skew == own.skew \
        and harness.plant.params.prc_shift == own.prc_shift, f"{label}: the plant kept ratio 8's figures"
    report(dut, f"{label}: the plant took ratio 6's injection and path figures (beta {own.beta():.3f})")
    reopened = next((index for index, period in enumerate(after) if index > en_low and period.en), None)
    assert relock is not None, f"{label}: no relock at ratio 6 within {COLD_LIMIT} periods"
    assert reopened is not None and all(period.lock for period in after[reopened - 1:reopened]), \
        f"{label}: en reopened before lock"
    assert after[-1].ratio == CODE_OF_RATIO[6], f"{label}: ratio output is not 6"
    report(dut, f"{label}: en reopened only at lock, {relock / 100:.2f} us after the write")


# Ring window held shut

@cocotb.test()
async def shut_window(dut):
    label = "ring window held shut in lock, tt ratio 8"
    harness = await start_in_lock(dut, label)
    harness.plant.window_shut = True
    mark = len(harness.periods)

    # Find the first period whose pulse saw inj_en, and judge it
    judged = await harness.wait_until(lambda: int(dut.inj_en_sampled.value) == 1, 16)
    assert judged is not None, f"{label}: no pulse was judged within 16 periods of lock"
    assert int(dut.lock_broken.value), f"{label}: the first judged pulse, missed, does not clear lock"
    await harness.wait_until(lambda: True, 1)
    assert int(dut.state.value) != STATE_LOCK and not int(dut.lock.value), f"{label}: lock still high"
    assert int(dut.lost.value), f"{label}: lost not set"
    assert not int(dut.en.value), f"{label}: en still high"
    held = sum(period.lock for period in harness.periods[mark:])
    report(dut, f"{label}: lock cleared, lost set and en low at the end of the first period whose pulse is judged "
                f"(lock held {held} periods while inj_en reached the judged hit)")

    # Stay out of lock with the window shut
    mark = len(harness.periods)
    await harness.wait_periods(SHUT_PERIODS)
    harness.stop()
    after = harness.periods[mark:]
    assert not any(period.hit for period in after), f"{label}: a hit came through the shut window"
    assert not any(period.lock or period.en for period in after), f"{label}: lock or en rose again with the window shut"
    report(dut, f"{label}: no hit, no lock and en low for {SHUT_PERIODS} more periods, "
                f"in states {', '.join(sorted({STATE_NAMES[period.state] for period in after}))}")


# Registers

@cocotb.test()
async def registers(dut):
    label = "registers"
    plant = Plant(typical_params(), ratio=8, start_phase=0.25)
    harness = Harness(dut, plant)
    await harness.start()
    await harness.reset()
    await harness.wait_periods(2)

    # Read reset values
    resets = {ADDR_CONTROL: 0xC5, ADDR_BAND: 0x04, ADDR_DAC: 0x20, ADDR_TRIM: 0x04, ADDR_GAIN: GAIN_RESET,
              ADDR_MARGIN: MARGIN_RESET}
    for address, value in resets.items():
        read = await harness.read(address)
        assert read == value, f"{label}: register {address:#x} reads {read:#04x} after reset, not {value:#04x}"

    # Write and read back every writable register
    written = {ADDR_BAND: 0x06, ADDR_DAC: 0x15, ADDR_TRIM: 0x02, ADDR_GAIN: 0x3C, ADDR_MARGIN: 0x18}
    for address, value in written.items():
        await harness.write(address, value)
        read = await harness.read(address)
        assert read == value, f"{label}: register {address:#x} reads {read:#04x} after writing {value:#04x}"
    assert int(dut.trim.value) == 0x02, f"{label}: trim output does not follow its register"

    # Keep the control's restart bit out of its read value
    await harness.write(ADDR_CONTROL, 0x7D)
    read = await harness.read(ADDR_CONTROL)
    assert read == 0x75, f"{label}: control reads {read:#04x} after writing 0x7d, not 0x75"
    assert int(dut.en.value) == 1, f"{label}: gate override does not open en"
    await harness.write(ADDR_CONTROL, 0xC5)
    await harness.wait_periods(2)
    assert int(dut.en.value) == 0, f"{label}: en stays high without lock or override"

    # Drive band and code from their overrides
    await harness.write(ADDR_BAND, 0x82)
    await harness.write(ADDR_DAC, 0x8B)
    await harness.wait_periods(2)
    assert int(dut.band.value) == 2 and int(dut.code.value) == 0x0B, f"{label}: overrides do not drive band and code"
    band_now = await harness.read(ADDR_BAND_NOW)
    code_now = await harness.read(ADDR_CODE_NOW)
    assert band_now == 2 and code_now == 0x0B, f"{label}: band and code now read {band_now} and {code_now}"
    await harness.write(ADDR_BAND, 0x04)
    await harness.write(ADDR_DAC, 0x20)

    # Leave read-only registers alone, and clear lost by writing one
    for address in (ADDR_BAND_NOW, ADDR_CODE_NOW, ADDR_FRACTION, ADDR_COUNT, ADDR_TRACKING, ADDR_GAIN_NOW,
                    ADDR_COUNT_HI):
        before = await harness.read(address)
        await harness.write(address, before ^ 0xFF)
        after = await harness.read(address)
        assert after != before ^ 0xFF, f"{label}: read-only register {address:#x} took a write"
    await harness.write(ADDR_STATUS, 0x02)
    status = await harness.read(ADDR_STATUS)
    assert status & 0x02 == 0, f"{label}: lost not clear after writing one to it"

    # Lock from a new reset and read the count and gain
    result, harness = await cold_start(dut, plant, limit=COLD_LIMIT, harness=harness)
    count = await harness.read(ADDR_COUNT)
    count += await harness.read(ADDR_COUNT_HI) << 8
    gain = await harness.read(ADDR_GAIN_NOW)
    status = await harness.read(ADDR_STATUS)
    harness.stop()
    assert result.locked, f"{label}: no lock after the register writes"
    assert count == 256, f"{label}: last count reads {count} cnt edges in lock, not 256"
    assert GAIN_RESET // 2 <= gain <= 2 * GAIN_RESET, f"{label}: gain used reads {gain}, outside the DAC set's range"
    assert status & 0x71 == 0x61, f"{label}: status reads {status:#04x} in lock"
    report(dut, f"{label}: reset values, write and read back, restart bit, gate override, band and DAC overrides, "
                f"read-only registers, lost clear, count {count}, gain used {gain} and status {status:#04x} "
                f"in lock")
