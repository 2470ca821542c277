"""Sampled loop model"""

import math
from dataclasses import dataclass, field, replace
from typing import NamedTuple

import numpy as np

F_REF = 100e6
T_REF = 1 / F_REF
RATIOS = (6, 7, 8)
CODES = 64
FRACTION_BITS = 8

# Integrator steps in 1/256 LSB, coarse to fine, and the logic's first gear of acquisition
GEAR_STEPS = (64, 16, 4, 1)
FIRST_GEAR = 3
TOGGLES_PER_GEAR = 4
LOCK_WINDOW = 256

# Acquisition as the logic runs it: the margin below the DAC set's value (1/256 LSB), the
# seek's sync interval, arming delay and length (reference periods), the attempts before a new
# search, and the lowest value that a step down leaves (codes)
MARGIN = 64
SEEK_SYNC = 4
SEEK_ARMED = 4
SEEK_PERIODS = 192
ATTEMPT_LIMIT = 8
CODE_LOW = 2


@dataclass
class Params:
    """Block figures of one corner, as the model bench measures them."""

    corner: str
    vdd: float
    temp: float
    source: str

    # Free-running frequency in Hz, [temperature][band][code], at the measured codes
    temperatures: tuple
    codes: tuple
    frequency: dict

    # Fractional frequency change per fractional supply change
    supply_sensitivity: float
    dynamic_sensitivity: dict

    # idac's two poles in Hz
    dac_poles: tuple

    # Phase response: the wanted crossing's lag behind the pulse and the later crossings' shift,
    # both in output periods
    prc_error: tuple
    prc_shift: tuple

    # Detector zero referred to the ring's phase before injection, s (positive: ring leads)
    skew: float = 0.0

    # Lags at which ring_core's gate flag rises, as (low, high) spans in output periods, taken
    # modulo one period
    window: tuple = ((-0.5, 0.5),)

    # Reference edge to pulse centre, and ring crossing to clk_out, s
    pulse_delay: float = 0.3e-9
    output_delay: float = 0.2e-9
    count_delay: float = 0.4e-9

    # Delay change per volt of supply on the pulse and the output paths, s/V
    pulse_delay_supply: float = 0.0
    output_delay_supply: float = 0.0

    # Figures measured in each ratio's own band and frequency, by ratio, which replace the
    # injection and path fields above at that ratio
    ratios: dict = field(default_factory=dict)

    _curves: dict = field(default_factory=dict, repr=False, compare=False)

    def for_ratio(self, ratio):
        """These figures with the injection and paths measured at the ratio, where there are any."""
        own = self.ratios.get(ratio)
        return replace(self, ratios={}, **own) if own else self

    def free_running(self, band, code, temp=None, vdd=None):
        """Free-running frequency at a band and a (possibly fractional) DAC code."""
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        curve = self._curve(band, temp)
        sensitivity = self.supply_sensitivity
        if isinstance(sensitivity, dict):
            sensitivity = sensitivity[min(sensitivity, key=lambda measured: abs(measured - band))]
        return float(np.polyval(curve, code) * (1 + sensitivity * (vdd - self.vdd) / self.vdd))

    def _curve(self, band, temp):
        # Fit a polynomial through the measured codes at each measured temperature
        # The fit is linear in the row, so interpolating its coefficients between temperatures
        # equals fitting the interpolated row, and a ramp of temperature refits nothing.
        fits = self._curves.get(band)
        if fits is None:
            temps = np.array(sorted(self.temperatures), dtype=float)
            order = min(len(self.codes) - 1, 3)
            coefficients = np.array([np.polyfit(np.array(self.codes, dtype=float),
                                                np.array(self.frequency[t][band], dtype=float), order)
                                     for t in sorted(self.temperatures)])
            fits = self._curves[band] = (temps, coefficients)
        temps, coefficients = fits
        if len(temps) == 1:
            return coefficients[0]
        return np.array([np.interp(temp, temps, coefficients[:, index]) for index in range(coefficients.shape[1])])

    def dynamic(self, ripple_frequency):
        """Complex dynamic supply sensitivity at a ripple frequency, interpolated between the points."""
        points = sorted(self.dynamic_sensitivity.items())
        frequencies = np.array([point[0] for point in points])
        gains = np.array([value * np.exp(1j * math.radians(phase)) for _, (value, phase) in points])
        return complex(np.interp(ripple_frequency, frequencies, gains.real),
                       np.interp(ripple_frequency, frequencies, gains.imag))

    def shift(self, lag):
        """Shift of later crossings, in output periods, for a wanted crossing lagging the pulse by lag."""
        lag = (lag + 0.5) % 1.0 - 0.5
        errors = np.asarray(self.prc_error)
        shifts = np.asarray(self.prc_shift)
        return float(np.interp(lag, np.concatenate((errors - 1, errors, errors + 1)),
                               np.concatenate((shifts, shifts, shifts))))

    def reaches(self, lag):
        """Whether the gate flag rises for a pulse at this lag."""
        for low, high in self.window:
            if high - low >= 1.0 or (lag - low) % 1.0 < high - low:
                return True
        return False

    def beta(self):
        """Share of a small error that one pulse removes, from the curve's central slope."""
        errors = np.asarray(self.prc_error)
        near = np.abs(errors) <= 1 / 16 + 1e-9
        return float(-np.polyfit(errors[near], np.asarray(self.prc_shift)[near], 1)[0])


def typical_params():
    return corner_params("tt")


def corner_params(corner):
    from ullic import model_tables
    if corner not in model_tables.CORNERS:
        raise ValueError(f"no model table for corner {corner!r}, only {', '.join(model_tables.CORNERS)}")
    return from_table(model_tables.CORNERS[corner])


def from_table(table):
    table = dict(table)
    table["frequency"] = {float(temp): [list(map(float, row)) for row in rows]
                          for temp, rows in table["frequency"].items()}
    table["temperatures"] = tuple(sorted(table["frequency"]))
    table["codes"] = tuple(table["codes"])
    table["dynamic_sensitivity"] = {float(key): tuple(value) for key, value in table["dynamic_sensitivity"].items()}
    if isinstance(table["supply_sensitivity"], dict):
        table["supply_sensitivity"] = {int(key): float(value) for key, value in table["supply_sensitivity"].items()}
    for key in ("dac_poles", "prc_error", "prc_shift", "window"):
        if key in table:
            table[key] = frozen(table[key])
    table["ratios"] = {int(ratio): {key: frozen(value) for key, value in own.items()}
                       for ratio, own in table.get("ratios", {}).items()}
    return Params(**table)


def frozen(value):
    """Lists from JSON as tuples, nested ones too."""
    return tuple(frozen(item) for item in value) if isinstance(value, (list, tuple)) else value


class Ripple(NamedTuple):
    """Sinusoidal supply ripple: peak-to-peak volts, Hz, starting phase in radians."""
    peak_to_peak: float
    frequency: float
    phase: float = 0.0

    def volts(self, time):
        return self.peak_to_peak / 2 * np.sin(2 * np.pi * self.frequency * time + self.phase)


class Step(NamedTuple):
    early: bool
    hit: bool
    cnt_edges: np.ndarray
    out_edges: np.ndarray
    error: float
    correction: float
    frequency: float


class Plant:
    """Ring, idac poles, injection, divider and detector, one reference period a step."""

    def __init__(self, params, ratio=8, start_phase=0.0, detune=0.0, initial_code=32.0,
                 temp=None, vdd=None, ripple=None, reference_scale=1.0):
        if ratio not in RATIOS:
            raise ValueError(f"ratio must be one of {RATIOS}, not {ratio!r}")
        self.base = params
        params = params.for_ratio(ratio)
        self.params = params
        self.ratio = ratio
        self.detune = detune
        self.window_shut = False
        self.temp = params.temp if temp is None else temp
        self.vdd = params.vdd if vdd is None else vdd
        self.ripple = ripple
        self.reference_scale = reference_scale
        self.period = 0
        self.time = 0.0

        # Ring phase in cycles at the reference edge, and the divider's count offset
        self.phase = start_phase - params.pulse_delay / self.output_period
        self.offset = 0

        # idac pole states, in codes
        self.poles = [float(initial_code), float(initial_code)]

    @property
    def reference_period(self):
        return T_REF / self.reference_scale

    @property
    def output_period(self):
        return T_REF / self.ratio

    def set_ratio(self, ratio):
        """Divide by another ratio, with the injection and path figures measured at it."""
        if ratio not in RATIOS:
            raise ValueError(f"ratio must be one of {RATIOS}, not {ratio!r}")
        self.ratio = ratio
        self.params = self.base.for_ratio(ratio)

    def target(self):
        return self.ratio * self.period + self.offset

    def supply(self, time):
        return self.ripple.volts(time) if self.ripple else 0.0

    def settle_code(self, code):
        self.poles = [float(code), float(code)]

    def _filter(self, code):
        """Advance idac's two poles over one period with the code held, and return the mean."""
        start = self.poles[1]
        for index, pole in enumerate(self.params.dac_poles):
            decay = math.exp(-2 * math.pi * pole * self.reference_period)
            driver = code if index == 0 else self.poles[0]
            self.poles[index] = driver + (self.poles[index] - driver) * decay
        return (start + self.poles[1]) / 2

    def _ripple_phase(self, frequency, time):
        """Cycles gained by the ripple's frequency modulation from time 0 to time."""
        if not self.ripple:
            return 0.0
        gain = self.params.dynamic(self.ripple.frequency)
        omega = 2 * np.pi * self.ripple.frequency
        amplitude = frequency * abs(gain) * self.ripple.peak_to_peak / 2 / self.vdd
        angle = self.ripple.phase + np.angle(gain)
        return amplitude * (np.cos(angle) - np.cos(omega * time + angle)) / omega

    def step(self, band, code, inj_en, sync):
        """One reference period, from this reference edge to the next."""
        params = self.params
        output_period = self.output_period

        # Run the ring at the filtered code
        mean_code = self._filter(float(code))
        frequency = params.free_running(band, mean_code, self.temp, self.vdd) * (1 + self.detune)
        edge_time = self.time
        next_edge = edge_time + self.reference_period
        pulse_time = edge_time + params.pulse_delay + params.pulse_delay_supply * self.supply(edge_time)
        ripple_start = self._ripple_phase(frequency, edge_time)

        def free_phase(time):
            return self.phase + frequency * (time - edge_time) + self._ripple_phase(frequency, time) - ripple_start

        # Re-align the divider
        phase_pulse = free_phase(pulse_time)
        if sync:
            self.offset += int(math.floor(phase_pulse - self.target() + 0.5))

        # Pass the pulse through the divider's win
        error = (phase_pulse - self.target()) * output_period
        lag = -error / output_period
        passed = bool(inj_en and -0.5 <= lag < 0.5) and not self.window_shut

        # Inject through the phase response curve, which carries the ring's own window
        # hit follows the gate flag, which misses the weak pulses at the window's edges that
        # still move the ring, so the two are kept apart.
        correction = params.shift(lag) * output_period if passed else 0.0
        jump = -correction / output_period
        hit = passed and params.reaches(lag)

        # Decide early on the phase before injection, which the shadow stage clocks into div
        lead = (error + self.reference_period / 2) % self.reference_period - self.reference_period / 2
        early = bool(lead > params.skew)

        # Place the crossings before the pulse, at it, and after it
        # A pulse that advances the ring makes the crossings it skips at the pulse itself,
        # and one that delays it never repeats a crossing already made.
        phase_next = free_phase(next_edge) + jump
        before = np.arange(math.floor(self.phase) + 1, math.floor(phase_pulse) + 1)
        during = np.arange(math.floor(phase_pulse) + 1, math.floor(phase_pulse + max(jump, 0.0)) + 1)
        after = np.arange(math.floor(phase_pulse + max(jump, 0.0)) + 1, math.floor(phase_next) + 1)
        times = [self._solve(before, free_phase, frequency, edge_time, 0.0),
                 np.full(during.size, pulse_time),
                 self._solve(after, free_phase, frequency, edge_time, jump)]
        crossings = np.concatenate((before, during, after))
        times = np.concatenate(times)

        out_edges = times + params.output_delay + params.output_delay_supply * self.supply(times)
        halved = ((crossings - self.offset) % (2 * self.ratio)) == 0
        cnt_edges = times[halved] + params.count_delay

        self.phase = phase_next
        self.period += 1
        self.time = next_edge
        return Step(early, hit, cnt_edges - edge_time, out_edges - edge_time, error, correction, frequency)

    def _solve(self, crossings, free_phase, frequency, edge_time, jump):
        """Times at which the ring's phase reaches each crossing."""
        times = edge_time + (crossings - jump - self.phase) / frequency
        for _ in range(3):
            times = times - (free_phase(times) + jump - crossings) / frequency
        return times


class Tracker:
    """Tracking integrator, gear shifts and MASH 1-1 sigma-delta, as in the logic."""

    def __init__(self, code=32, fraction=0, gear=0, fraction_bits=FRACTION_BITS):
        self.scale = 1 << fraction_bits
        self.top = CODES * self.scale - 1
        self.steps = tuple(step * self.scale // 256 or 1 for step in GEAR_STEPS)
        self.accumulator = int(code) * self.scale + int(fraction)
        self.gear = gear
        self.toggles = 0
        self.fine_toggles = 0
        self.toggle_values = []
        self.last = None
        self.first = 0
        self.second = 0
        self.carry_last = 0

    @property
    def step_size(self):
        return self.steps[self.gear]

    def restart(self, accumulator, gear):
        """Load a value and start again at a gear, with no toggles counted."""
        self.accumulator = accumulator
        self.gear = gear
        self.toggles = 0
        self.fine_toggles = 0
        self.toggle_values = []
        self.last = None

    def update(self, early):
        """Take one sampled decision and return the dithered code."""
        if self.last is not None and early != self.last:
            self.toggle_values = (self.toggle_values + [self.accumulator])[-2:]
            self.toggles += 1
            if self.gear == len(self.steps) - 1:
                self.fine_toggles += 1
            elif self.toggles >= TOGGLES_PER_GEAR:
                # Load the mean in place of this period's step, as the logic does
                self.accumulator = sum(self.toggle_values) // 2
                self.gear += 1
                self.toggles = 0
                self.last = early
                return self.dither()
        self.last = early

        # Step against the decision
        if early:
            self.accumulator = max(0, self.accumulator - self.step_size)
        else:
            self.accumulator = min(self.top, self.accumulator + self.step_size)
        return self.dither()

    def dither(self):
        integer, fraction = divmod(self.accumulator, self.scale)
        first = self.first + fraction
        carry_first, self.first = divmod(first, self.scale)
        second = self.second + self.first
        carry_second, self.second = divmod(second, self.scale)
        code = integer + carry_first + carry_second - self.carry_last
        self.carry_last = carry_second
        return int(min(max(code, 0), CODES - 1))

    @property
    def value(self):
        return self.accumulator / self.scale


class Run(NamedTuple):
    locked: bool
    lock_period: int
    errors: np.ndarray
    corrections: np.ndarray
    codes: np.ndarray
    accumulators: np.ndarray
    hits: np.ndarray
    out_edges: np.ndarray
    frequencies: np.ndarray


class LockWindow:
    """The logic's lock window: every pulse flagged and exactly one cnt edge a period."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.length = self.hits = self.count = 0

    def passes(self, out):
        """Count one period, and say whether it closed a clean window."""
        self.length += 1
        self.hits += out.hit
        self.count += out.cnt_edges.size
        if self.length < LOCK_WINDOW:
            return False
        clean = self.hits == LOCK_WINDOW and self.count == LOCK_WINDOW // 2
        self.clear()
        return clean


class Loop:
    """Plant and tracker closed with the logic's two periods of delay."""

    def __init__(self, plant, tracker, band):
        self.plant = plant
        self.tracker = tracker
        self.band = band
        self.code = tracker.dither()
        self.sampled = None

    def run(self, periods, inject_from=0, sync_at=None, stop_at_lock=False, keep_edges=False, modulation=None):
        errors, corrections, codes, accumulators, hits, edges, frequencies = [], [], [], [], [], [], []
        window = LockWindow()
        lock_period = -1
        for period in range(periods):
            sync = sync_at is not None and period == sync_at
            out = self.plant.step(self.band, self.code, period >= inject_from, sync)
            errors.append(out.error)
            corrections.append(out.correction)
            codes.append(self.code)
            accumulators.append(self.tracker.value)
            hits.append(out.hit)
            frequencies.append(out.frequency)
            if modulation is not None:
                self.plant.reference_scale = modulation(self.plant.time)
            if keep_edges:
                edges.append(out.out_edges + self.plant.time - self.plant.reference_period)

            # Run the lock window once the fine step has toggled
            if lock_period < 0 and self.tracker.fine_toggles > 0 and window.passes(out):
                lock_period = period
                if stop_at_lock:
                    break

            # Sample early, then step the integrator one period later
            if self.sampled is not None and period >= inject_from:
                self.code = self.tracker.update(self.sampled)
            self.sampled = out.early
        return Run(lock_period >= 0, lock_period, np.array(errors), np.array(corrections), np.array(codes),
                   np.array(accumulators), np.array(hits),
                   np.concatenate(edges) if edges else np.array([]), np.array(frequencies))


def calibrate(params, ratio, temp=None, vdd=None):
    """Band and exact code for the target, as the band search and DAC set pick them."""
    target = ratio * F_REF
    bands = range(len(params.frequency[params.temperatures[0]]))
    band = min(bands, key=lambda candidate: abs(params.free_running(candidate, 32, temp, vdd) - target))
    codes = np.arange(CODES, dtype=float)
    curve = np.array([params.free_running(band, code, temp, vdd) for code in codes])
    exact = float(np.clip(np.interp(target, curve, codes), 0, CODES - 1))
    return band, exact


class Acquisition:
    """The logic's seek, integrator and slip guard around a plant, register by register."""

    def __init__(self, plant, band, value, first_gear=FIRST_GEAR, margin=MARGIN):
        self.plant = plant
        self.band = band
        self.first_gear = first_gear
        self.margin = margin
        self.tracker = Tracker(gear=first_gear)
        self.tracker.restart(int(round(value * self.tracker.scale)), first_gear)

    def backed_off(self):
        return max(self.tracker.accumulator - self.margin, CODE_LOW * self.tracker.scale)

    def run(self, periods):
        plant, tracker = self.plant, self.tracker
        errors, corrections, codes, accumulators, hits, frequencies = [], [], [], [], [], []

        # Registers as the sync state leaves them
        code = tracker.dither()
        inj_en, sync = False, True
        early_sampled = early_last = False
        hit_sampled, inj_en_last, inj_en_sampled = True, False, False
        seeking, seek_timer, attempts, tracked_last = True, 0, 0, False
        window = LockWindow()
        lock_period = -1

        for period in range(periods):
            out = plant.step(self.band, code, inj_en, sync)
            errors.append(out.error)
            corrections.append(out.correction)
            codes.append(code)
            accumulators.append(tracker.value)
            hits.append(out.hit)
            frequencies.append(out.frequency)

            # Run the lock window once the fine step has toggled
            if not seeking and tracker.fine_toggles > 0 and window.passes(out):
                lock_period = period
                break

            # Decide the next edge from the registers
            missed = inj_en_sampled and not hit_sampled
            found = seeking and seek_timer >= SEEK_ARMED and early_last and not early_sampled
            expired = seeking and not found and seek_timer == SEEK_PERIODS - 1
            slipped = not seeking and missed
            retreat = slipped or expired
            tracking = not seeking and not slipped
            inj_en_next = (not seeking and not slipped) or found
            sync_next = seeking and seek_timer % SEEK_SYNC == 0

            # Step the value, the seek and the attempts
            if retreat:
                tracker.restart(self.backed_off(), self.first_gear)
                seeking, seek_timer, attempts = True, 0, attempts + 1
                window.clear()
                if attempts == ATTEMPT_LIMIT:
                    break
                code_next = tracker.dither()
            elif found:
                tracker.restart(tracker.accumulator, self.first_gear)
                seeking = False
                code_next = tracker.dither()
            elif tracking:
                if not tracked_last:
                    tracker.last = None
                code_next = tracker.update(early_sampled)
            else:
                seek_timer += 1
                code_next = tracker.dither()
            tracked_last = tracking

            # Clock the samples and the outputs
            early_last, early_sampled, hit_sampled = early_sampled, out.early, out.hit
            inj_en_sampled, inj_en_last = inj_en_last, inj_en
            inj_en, sync, code = inj_en_next, sync_next, code_next

        return Run(lock_period >= 0, lock_period, np.array(errors), np.array(corrections), np.array(codes),
                   np.array(accumulators), np.array(hits), np.array([]), np.array(frequencies))


def capture(params, ratio, start_phase, periods=3000, detune=0.0, code_error=0.0, margin=MARGIN,
            first_gear=FIRST_GEAR):
    """Acquisition from the divider's sync, with the ring a margin slow as the DAC set leaves it."""
    band, exact = calibrate(params, ratio)
    value = min(max(exact + code_error - margin / 256, CODE_LOW), CODES - 1)
    plant = Plant(params, ratio, start_phase=start_phase, detune=detune, initial_code=value)
    return Acquisition(plant, band, value, first_gear, margin).run(periods)


def start_locked(params, ratio, band=None, code=None, fraction=None, error=0.0, temp=None, vdd=None,
                 ripple=None, reference_scale=1.0):
    """A loop that starts tracking at the fine step from given codes and phase error."""
    if band is None or code is None:
        band, exact = calibrate(params, ratio, temp, vdd)
        code, fraction = int(exact), int(round((exact - int(exact)) * 256))
    fraction = 0 if fraction is None else fraction
    value = code + fraction / 256
    plant = Plant(params, ratio, start_phase=error / (T_REF / ratio), initial_code=value, temp=temp, vdd=vdd,
                  ripple=ripple, reference_scale=reference_scale)
    tracker = Tracker(code=code, fraction=fraction, gear=len(GEAR_STEPS) - 1)
    return Loop(plant, tracker, band)


def frequency_step(params, ratio, band, code, fraction, error, step=1e-3, periods=64, before=0):
    """Per-period correction and accumulator after a reference frequency step."""
    loop = start_locked(params, ratio, band, code, fraction, error)
    if before:
        loop.run(before)
    loop.plant.reference_scale = 1 + step
    run = loop.run(periods)
    return {"correction_s": run.corrections, "accumulator": run.accumulators, "code": run.codes,
            "error_s": run.errors}


def tracking_gain(params, ratio, modulation_frequency, amplitude=1e-3, cycles=8):
    """Share of a sinusoidal reference frequency modulation that the ring's frequency follows."""
    loop = start_locked(params, ratio)
    loop.run(400)
    start = loop.plant.time
    periods = int(math.ceil(cycles / (modulation_frequency * T_REF)))

    def scale(time):
        return 1 + amplitude * math.sin(2 * math.pi * modulation_frequency * (time - start))

    run = loop.run(periods, modulation=scale)
    times = start + T_REF * np.arange(periods)
    angle = 2 * np.pi * modulation_frequency * (times - start)
    basis = np.column_stack([np.ones(periods), np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, run.frequencies, rcond=None)
    return math.hypot(coefficients[1], coefficients[2]) / coefficients[0] / amplitude


def tracking_bandwidth(params, ratio, amplitude=1e-3, frequencies=None):
    """Modulation frequency at which the ring follows the reference 3 dB down."""
    frequencies = np.geomspace(50e3, 5e6, 15) if frequencies is None else np.asarray(frequencies)
    gains = np.array([tracking_gain(params, ratio, frequency, amplitude) for frequency in frequencies])
    below = np.flatnonzero(gains < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"the tracking gain never crosses 3 dB down between {frequencies[0]:g} and "
                         f"{frequencies[-1]:g} Hz: {np.round(gains, 3).tolist()}")
    index = below[0]
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    share = (gains[index - 1] - 1 / math.sqrt(2)) / (gains[index - 1] - gains[index])
    return float(np.exp(low + share * (high - low))), frequencies, gains


def with_changes(params, **changes):
    return replace(params, **changes)


def main(argv=None):
    import argparse

    from ullic import jitter, spur

    parser = argparse.ArgumentParser(description="Run the loop model in lock and print clk_out edge times")
    parser.add_argument("--corner", default="tt", help="corner of the committed tables")
    parser.add_argument("--ratio", type=int, default=8)
    parser.add_argument("--periods", type=int, default=2400, help="reference periods after settling")
    parser.add_argument("--ripple-mhz", type=float, help="10 mV pp supply ripple at this frequency")
    parser.add_argument("--edges", help="file for the edge times, one a line, in seconds")
    args = parser.parse_args(argv)

    # Settle at the fine step, then keep the edges
    params = corner_params(args.corner)
    ripple = Ripple(0.010, args.ripple_mhz * 1e6) if args.ripple_mhz else None
    loop = start_locked(params, args.ratio, ripple=ripple)
    loop.run(1500)
    run = loop.run(args.periods, keep_edges=True)
    if args.edges:
        with open(args.edges, "w") as handle:
            handle.writelines(f"{edge:.15e}\n" for edge in run.out_edges)
        print(f"model: {run.out_edges.size} clk_out edges in {args.edges}")
    else:
        for edge in run.out_edges:
            print(f"{edge:.15e}")

    # Measure the edges as the benches do
    print(f"model: {args.corner}, ratio {args.ratio}, {int(run.hits.sum())} of {run.hits.size} pulses in their window")
    print(f"spur_dbc = {spur.reference_spur_dbc(run.out_edges, F_REF, args.ratio):.2f}")
    print(f"dj_total_ps = {jitter.total_bounded(run.out_edges, F_REF, args.ratio) * 1e12:.3f}")
    if ripple:
        figure = jitter.deterministic_jitter(run.out_edges, F_REF, args.ratio, ripple.frequency)
        print(f"dj_ps = {figure * 1e12:.3f}")


if __name__ == "__main__":
    main()
