"""Model bench"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from ullic import bench_inject, edges, jitter, model, rawfile, ringdeck

ROOT = Path(__file__).resolve().parent.parent
SPICE_PROCESSES = 2

# Free-running runs
SETTLE = 12e-9
MAX_STEP = 20e-12
TABLE_CODES = (0, 32, 63)
DRIFT_TEMPS = (-40.0, 105.0)
SUPPLY_STEP = 0.05

# Ripple and DAC step runs
RIPPLE_FREQUENCY = 15e6
RIPPLE_VOLTS = 0.05
RIPPLE_PERIODS = 2
DAC_STEP = (32, 40)
DAC_STEP_AT = 15e-9
DAC_STEP_SPAN = 200e-9

# Detector offset sweep, ps
DETECTOR_SKEWS = tuple(range(-24, 25, 3))

# Model runs
RIPPLES = (1e6, 2e6, 5e6, 10e6, 15e6)
RIPPLE_PP = 0.010
WARM_UP = 400
FIT_RIPPLE_PERIODS = 24
CAPTURE_PHASES = 16
CAPTURE_LIMIT = 3000


def report(text):
    print(f"[model] {text}", flush=True)


class Failure(Exception):
    """A simulation or a measurement that could not be made."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"bench_model: missing environment {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise SystemExit(f"bench_model: {name} {settings[name]} is not a file")
    return settings


class Bench:
    def __init__(self, settings):
        self.header = settings["SIGNOFF_HEADER"]
        self.netlist = settings["SIGNOFF_NETLIST"]
        self.folder = Path(settings["SIGNOFF_DIR"]).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = settings["SIGNOFF_CORNER"]
        self.process = os.environ.get("SIGNOFF_PROCESS", self.corner)
        self.vdd = round(float(settings["SIGNOFF_VDD"]), 4)
        self.temp = float(settings["SIGNOFF_TEMP"])
        self.ports = subcircuit_ports(Path(self.netlist).read_text())
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")

    # Running decks

    def spice(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True,
                              env=environment)
        log.write_text(done.stdout + done.stderr)
        bad = [line for line in (done.stdout + done.stderr).splitlines()
               if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|could not find", line)]
        if done.returncode != 0 or bad:
            raise Failure(f"ngspice failed on {deck.name}: {(bad or ['exit code %d' % done.returncode])[0]}")
        return done.stdout

    def instance(self, cell, name, **connections):
        """An instance line connected by port name; ports not named get their own net."""
        if cell not in self.ports:
            raise Failure(f"the netlist has no subcircuit {cell}")
        nets = [connections.get(port, "vss" if port == "vss" else "vdd" if port == "vdd" else f"{name}_{port}")
                for port in self.ports[cell]]
        return f"x{name} {' '.join(nets)} {cell}"

    def top(self, title):
        return [f"* {title}", f".include {self.header}", f".include {self.netlist}"]

    # Free-running ring

    def ring_lines(self, band_param="band", code_param="code", kick=True):
        lines = [
            "vsupply vdd 0 {supply}",
            "vground vss 0 0",
            "vinj ring_inj vss 0",
            *[f"vb{bit} b{bit} vss {{supply*(floor({band_param}/{1 << bit})%2)}}" for bit in range(3)],
            *[f"vd{bit} d{bit} vss {{supply*(floor({code_param}/{1 << bit})%2)}}" for bit in range(6)],
            self.instance("ring_core", "ring", inj="ring_inj", b0="b0", b1="b1", b2="b2", itune="itune",
                          vbn="vbn", op="op", on="on"),
            self.instance("idac", "dac", **{f"d{bit}": f"d{bit}" for bit in range(6)}, vbn="vbn", itune="itune"),
            "* the converters' input load, about 4 fF a side",
            "xloadp op vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
            "xloadn on vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
        ]
        if kick:
            lines.append("ikick vss op pulse(0 200u 0.1n 20p 20p 200p 1)")
        return lines

    def free_running(self, name, cases):
        """Frequency at each (temp, supply, band, code) case, in one ngspice process."""
        lines = self.top("Free-running ring at the model's points")
        lines += [f".param supply={self.vdd} band=0 code=32", *self.ring_lines(),
                  ".option method=trap noinit", ".control"]
        for index, (temp, supply, band, code) in enumerate(cases):
            stop = SETTLE + 7 / (300e6 if band < 3 else 450e6)
            lines += [f"option temp={temp:g}", f"alterparam supply={supply:.4f}", f"alterparam band={band}",
                      f"alterparam code={code}", "reset", f"tran 10p {stop:.4e} 0 {MAX_STEP:.3e}",
                      f"write {name}_{index}.raw v(op) v(on)"]
        lines += ["quit", ".endc", ".end"]
        self.spice(name, "\n".join(lines) + "\n")
        found = []
        for index, case in enumerate(cases):
            found.append(ring_frequency(self.folder / f"{name}_{index}.raw", SETTLE))
        return found

    def tables(self, pool):
        """Frequency against band and code at three temperatures, and static supply slopes."""
        report(f"free-running ring: every band at code 32, {self.temp:g} C")
        middle = {}
        halves = [[(self.temp, self.vdd, band, 32) for band in bands] for bands in ((0, 2, 4, 6), (1, 3, 5, 7))]
        for half, found in zip(halves, pool.map(lambda item: self.free_running(f"bands{item[0]}", item[1]),
                                                enumerate(halves))):
            for case, frequency in zip(half, found):
                middle[case[2]] = frequency
        for band in range(8):
            report(f"  band {band} code 32: {middle[band] / 1e6:.1f} MHz")

        # Measure the bands that the ratios use, and their neighbours
        chosen = {ratio: nearest_band(middle, ratio * model.F_REF) for ratio in model.RATIOS}
        near = sorted({band + step for band in chosen.values() for step in (-1, 0, 1)} & set(range(8)))
        cases_codes = [(self.temp, self.vdd, band, code) for band in near for code in (0, 63)]
        cases_temps = [(temp, self.vdd, band, 32) for temp in DRIFT_TEMPS for band in near]
        cases_supply = [(self.temp, round(self.vdd * (1 + sign * SUPPLY_STEP), 4), band, 32)
                        for band in sorted(set(chosen.values())) for sign in (-1, 1)]
        first = cases_codes + cases_supply[:len(cases_supply) // 2]
        second = cases_temps + cases_supply[len(cases_supply) // 2:]
        report(f"free-running ring: bands {near} at codes 0 and 63, at {DRIFT_TEMPS} C and at +-5 % supply")
        measured = {}
        for group, found in zip((first, second), pool.map(lambda item: self.free_running(*item),
                                                          (("codes", first), ("temps", second)))):
            measured.update(zip(group, found))

        # Fill the table, scaling unmeasured points from the nearest measured band
        frequency = {self.temp: [[0.0] * 3 for _ in range(8)]}
        for temp in DRIFT_TEMPS:
            frequency[temp] = [[0.0] * 3 for _ in range(8)]
        for band in range(8):
            source = min(near, key=lambda candidate: abs(candidate - band))
            shape = [measured[(self.temp, self.vdd, source, 0)] / middle[source], 1.0,
                     measured[(self.temp, self.vdd, source, 63)] / middle[source]]
            row = [middle[band] * value for value in shape]
            frequency[self.temp][band] = row
            for temp in DRIFT_TEMPS:
                ratio = measured[(temp, self.vdd, source, 32)] / middle[source]
                frequency[temp][band] = [value * ratio for value in row]
        slopes = {}
        for band in sorted(set(chosen.values())):
            low = measured[(self.temp, round(self.vdd * (1 - SUPPLY_STEP), 4), band, 32)]
            high = measured[(self.temp, round(self.vdd * (1 + SUPPLY_STEP), 4), band, 32)]
            slopes[band] = (high - low) / middle[band] / (2 * SUPPLY_STEP)
            report(f"  band {band}: static supply sensitivity {slopes[band]:+.4f} %/%")
        for temp in DRIFT_TEMPS:
            report(f"  {temp:g} C: " + ", ".join(f"band {band} {measured[(temp, self.vdd, band, 32)] / 1e6:.1f}"
                                                  for band in near) + " MHz at code 32")
        return frequency, slopes, chosen

    # Supply ripple and DAC step

    def ripple(self, band):
        """Ring frequency modulation under a sinusoidal supply ripple."""
        stop = SETTLE + 3e-9 + RIPPLE_PERIODS / RIPPLE_FREQUENCY
        lines = self.top("Ring under supply ripple")
        lines += [f".param supply={self.vdd} band={band} code=32", *self.ring_lines()]
        lines[lines.index("vsupply vdd 0 {supply}")] = (
            f"vsupply vdd 0 dc {self.vdd} sin({self.vdd} {RIPPLE_VOLTS / 2} {RIPPLE_FREQUENCY:.4e} {SETTLE + 3e-9:.4e})")
        lines += [".option method=trap noinit", ".control", f"tran 10p {stop:.4e} 0 {MAX_STEP:.3e}",
                  "write ripple.raw v(op) v(on)", "quit", ".endc", ".end"]
        self.spice("ripple", "\n".join(lines) + "\n")
        times, frequency = instantaneous_frequency(self.folder / "ripple.raw", SETTLE + 3e-9)
        omega = 2 * np.pi * RIPPLE_FREQUENCY
        phase = omega * (times - SETTLE - 3e-9)
        basis = np.column_stack([np.ones_like(times), times - times.mean(), np.sin(phase), np.cos(phase)])
        coefficients, *_ = np.linalg.lstsq(basis, frequency, rcond=None)
        centre = coefficients[0]
        gain = complex(coefficients[2], coefficients[3]) / centre / (RIPPLE_VOLTS / 2 / self.vdd)
        return abs(gain), math.degrees(math.atan2(gain.imag, gain.real))

    def dac_step(self, band):
        """idac's two poles from the ring's frequency after a code step."""
        stop = DAC_STEP_AT + DAC_STEP_SPAN
        before, after = DAC_STEP
        lines = self.top("Ring after a DAC code step")
        lines += [f".param supply={self.vdd} band={band} code={before}"]
        ring = self.ring_lines()
        for bit in range(6):
            old = next(line for line in ring if line.startswith(f"vd{bit} "))
            low, high = [self.vdd * ((code >> bit) & 1) for code in DAC_STEP]
            ring[ring.index(old)] = (f"vd{bit} d{bit} vss pwl(0 {low} {DAC_STEP_AT:.4e} {low} "
                                     f"{DAC_STEP_AT + 50e-12:.4e} {high})")
        lines += ring
        lines += [".option method=trap noinit", ".control", f"tran 10p {stop:.4e} 0 {MAX_STEP:.3e}",
                  "write dacstep.raw v(op) v(on)", "quit", ".endc", ".end"]
        self.spice("dacstep", "\n".join(lines) + "\n")
        times, frequency = instantaneous_frequency(self.folder / "dacstep.raw", SETTLE)
        start = frequency[(times > SETTLE) & (times < DAC_STEP_AT)].mean()
        late = times > DAC_STEP_AT
        span = times[late] - DAC_STEP_AT

        def response(time, final, first, second):
            first, second = abs(first), abs(second)
            if abs(first - second) < 1e3:
                second = first + 1e3
            decay = (second * np.exp(-first * 2 * np.pi * time) - first * np.exp(-second * 2 * np.pi * time))
            return start + (final - start) * (1 - decay / (second - first))

        guess = (frequency[late][-20:].mean(), 3e6, 6e6)
        try:
            (final, first, second), _ = curve_fit(response, span, frequency[late], p0=guess, maxfev=4000)
        except RuntimeError as error:
            raise Failure(f"the DAC step response could not be fitted: {error}")
        poles = sorted((abs(first), abs(second)))
        report(f"DAC step {before} to {after}: {start / 1e6:.2f} to {final / 1e6:.2f} MHz, "
               f"poles {poles[0] / 1e6:.2f} and {poles[1] / 1e6:.2f} MHz")
        if not 0.2e6 < poles[0] < 100e6:
            raise Failure(f"the DAC's first pole at {poles[0] / 1e6:.3f} MHz is not believable")
        return poles, (final - start) / (after - before)

    # Injection

    def phase_response(self, band):
        """Crossing shift against pulse phase at 16 phases, as the injection bench measures it."""
        folder = self.folder / "prc"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        base_raw = folder / "base.raw"
        free = [bench_inject.RUN.format(band=band, delay=1, stop=bench_inject.INJECT_AFTER + 3e-9,
                                        step=bench_inject.SWEEP_STEP, raw=base_raw, name="base")]
        self._inject_deck(folder, free, "prc_base")
        base = bench_inject.ring_crossings(base_raw)[1]
        late = base[base > SETTLE]
        period = float(np.mean(np.diff(late)))
        target = late[-1]
        while target < bench_inject.INJECT_AFTER:
            target += period
        stop = target + (bench_inject.PERIODS_AFTER + 2) * period

        # Extend the free run past the injected ones, then inject at every phase
        runs = [bench_inject.RUN.format(band=band, delay=1, stop=stop, step=bench_inject.SWEEP_STEP, raw=base_raw,
                                        name="base")]
        self._inject_deck(folder, runs, "prc_free")
        base = bench_inject.ring_crossings(base_raw)[1]
        runs = []
        for index, error in enumerate(bench_inject.SWEEP):
            delay = target - error * period - bench_inject.PULSE_WIDTH / 2 - 25e-12
            runs.append(bench_inject.RUN.format(band=band, delay=f"{delay:.6e}", stop=stop,
                                                step=bench_inject.SWEEP_STEP, raw=folder / f"inject_{index}.raw",
                                                name=f"error {error:+.4f}"))
        halves = [runs[:len(runs) // 2], runs[len(runs) // 2:]]
        with ThreadPoolExecutor(SPICE_PROCESSES) as pool:
            list(pool.map(lambda item: self._inject_deck(folder, item[1], f"prc_{item[0]}"), enumerate(halves)))
        errors, shifts = [], []
        for index, _ in enumerate(bench_inject.SWEEP):
            plot, rises = bench_inject.ring_crossings(folder / f"inject_{index}.raw")
            centre = bench_inject.pulse_centre(plot, self.vdd)
            after = rises[(rises > centre + bench_inject.RECOVERY * period) & (rises < base[-1])]
            if after.size < 3:
                raise Failure(f"injected run {index}: {after.size} crossings after the pulse")
            nearest = base[np.abs(base[None, :] - after[:, None]).argmin(axis=1)]
            errors.append((target - centre) / period)
            shifts.append(float(np.mean(after - nearest)) / period)
        order = np.argsort(errors)
        return 1 / period, [float(errors[i]) for i in order], [float(shifts[i]) for i in order]

    def _inject_deck(self, folder, runs, name):
        deck = folder / f"{name}.sp"
        text = bench_inject.DECK.format(header=self.header, netlist=self.netlist, vdd=self.vdd,
                                        code=bench_inject.CODE, edge=bench_inject.EDGE,
                                        width=bench_inject.PULSE_WIDTH - bench_inject.EDGE, runs="".join(runs))
        deck.write_text(text)
        log = folder / f"{name}.log"
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              env=environment)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small", done.stdout + done.stderr):
            raise Failure(f"ngspice failed on {deck}")

    # Timing of the reference, divider and detector paths

    def pulse_timing(self):
        """Reference source edge to pulse centre and to refd, at three supplies."""
        vdd = self.vdd
        lines = self.top("Reference to pulse and refd")
        lines += [
            f".param supply={vdd}",
            "vsupply vdd 0 {supply}",
            "vground vss 0 0",
            "vref source vss pulse(0 {supply} 1n 200p 200p 4.8n 10n)",
            "rsource source ref_in 50",
            "vwin win vss {supply}", "ven inj_en vss {supply}",
            "vt2 t2 vss {supply}", "vt1 t1 vss 0", "vt0 t0 vss 0",
            self.instance("refbuf", "refbuf", ref_in="ref_in", ref="ref"),
            self.instance("pulsegen", "pulsegen", ref="ref", win="win", inj_en="inj_en", t0="t0", t1="t1",
                          t2="t2", pulse="pulse", refd="refd"),
            "* the switch driver's gates and the detector's refd input",
            "xload pulse vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5",
            self.instance("bbpd", "detector", div="vss", refd="refd"),
            ".option method=trap",
            ".control",
        ]
        for index, scale in enumerate((1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)):
            lines += [f"alterparam supply={vdd * scale:.4f}", "reset", "tran 2p 25n 0 10p",
                      f"write pulse_{index}.raw v(source) v(pulse) v(refd)"]
        lines += ["quit", ".endc", ".end"]
        self.spice("pulse", "\n".join(lines) + "\n")
        found = []
        for index, scale in enumerate((1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)):
            plot = rawfile.read(self.folder / f"pulse_{index}.raw")
            supply = vdd * scale
            source = edges.crossings(plot["time"], plot["v(source)"], supply / 2, "rise")
            rises = edges.crossings(plot["time"], plot["v(pulse)"], supply / 2, "rise")
            falls = edges.crossings(plot["time"], plot["v(pulse)"], supply / 2, "fall")
            refd = edges.crossings(plot["time"], plot["v(refd)"], supply / 2, "rise")
            edge = source[1]
            rise = rises[rises > edge][0]
            fall = falls[falls > rise][0]
            found.append(((rise + fall) / 2 - edge, refd[refd > edge][0] - edge))
        return found

    def path_timing(self, band, code):
        """Ring crossing to div and to clk_out, at three supplies."""
        stop = SETTLE + 30e-9
        lines = self.top("Ring crossing to divider and output")
        lines += [f".param supply={self.vdd} band={band} code={code}", *self.ring_lines()]
        lines += [
            "vr0 r0 vss 0", "vr1 r1 vss {supply}", "vsync sync vss 0", "ven en vss {supply}",
            self.instance("d2c", "divconv", op="op", on="on", clk="clk"),
            self.instance("d2c", "outconv", op="op", on="on", clk="clkb"),
            self.instance("spine_buf", "spine", clk="clkb", en="en", clk_out="clk_out"),
            "* the 200 fF spine",
            "xspine clk_out vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8",
            self.instance("div678", "divider", clk="clk", r0="r0", r1="r1", sync="sync", div="div", win="win"),
            self.instance("div2", "half", div="div", cnt="cnt"),
            self.instance("bbpd", "detector", div="div", refd="vss"),
            ".option method=trap noinit",
            ".control",
        ]
        for index, scale in enumerate((1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)):
            lines += [f"alterparam supply={self.vdd * scale:.4f}", "reset", f"tran 10p {stop:.4e} 0 10p",
                      f"write path_{index}.raw v(op) v(on) v(div) v(clk_out)"]
        lines += ["quit", ".endc", ".end"]
        self.spice("path", "\n".join(lines) + "\n")
        found = []
        for index, scale in enumerate((1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)):
            plot = rawfile.read(self.folder / f"path_{index}.raw")
            time = plot["time"]
            supply = self.vdd * scale
            ring = edges.crossings(time, plot["v(op)"] - plot["v(on)"], 0.0, "rise")
            ring = ring[ring > SETTLE]
            found.append((follow_delay(ring, edges.crossings(time, plot["v(div)"], supply / 2, "rise")),
                          follow_delay(ring, edges.crossings(time, plot["v(clk_out)"], supply / 2, "rise"))))
        return found

    def detector_offset(self):
        """div minus refd at which the detector's decision turns, from a sweep of skews."""
        lines = self.top("Detector zero")
        lines += [
            f".param supply={self.vdd} skew=0",
            "vsupply vdd 0 {supply}", "vground vss 0 0",
            "* both inputs from equal inverters, 60 ps source edges",
            "vrefd srefd vss pulse(0 {supply} 5n 60p 60p 2n 10n)",
            "vdiv sdiv vss pulse(0 {supply} {5n+skew*1p} 60p 60p 2n 10n)",
            *[line for net in ("refd", "div") for line in (
                f"xp{net} {net} i{net} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
                f"xn{net} {net} i{net} vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
                f"xpi i{net} s{net} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
                f"xni i{net} s{net} vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26")],
            self.instance("bbpd", "detector", div="div", refd="refd", early="early"),
            "xearly early vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
            ".option method=trap",
            ".control",
        ]
        for skew in DETECTOR_SKEWS:
            lines += [f"alterparam skew={skew}", "reset", "tran 2p 14n 0 5p", "print v(early)[length(v(early))-1]"]
        lines += ["quit", ".endc", ".end"]
        text = self.spice("detector", "\n".join(lines) + "\n")
        levels = [float(value) for value in re.findall(r"(?m)^v\(early\)\[[^\]]*\]\s*=\s*(\S+)", text)]
        if len(levels) != len(DETECTOR_SKEWS):
            raise Failure(f"the detector sweep printed {len(levels)} of {len(DETECTOR_SKEWS)} decisions")
        decisions = np.array(levels) > self.vdd / 2
        turns = np.flatnonzero(decisions[:-1] != decisions[1:])
        if turns.size != 1:
            raise Failure(f"the detector's decision turns {turns.size} times over {DETECTOR_SKEWS[0]} to "
                          f"{DETECTOR_SKEWS[-1]} ps: {decisions.astype(int).tolist()}")
        if not decisions[0]:
            raise Failure("the detector does not call a leading div early")
        index = int(turns[0])
        return (DETECTOR_SKEWS[index] + DETECTOR_SKEWS[index + 1]) / 2 * 1e-12

    # All of it

    def measure(self):
        started = time.time()
        with ThreadPoolExecutor(SPICE_PROCESSES) as pool:
            frequency, slopes, chosen = self.tables(pool)
            band = chosen[8]
            code = 32
            report(f"ratio 8 runs in band {band}; ripple, DAC step and timing runs")
            ripple = pool.submit(self.ripple, band)
            step = pool.submit(self.dac_step, band)
            (gain, phase) = ripple.result()
            poles, dac_gain = step.result()
            timing = pool.submit(self.pulse_timing)
            paths = pool.submit(self.path_timing, band, code)
            pulse, path = timing.result(), paths.result()
            offset = self.detector_offset()
        f_prc, prc_error, prc_shift = self.phase_response(band)
        report(f"phase response at {f_prc / 1e6:.1f} MHz:")
        for error, shift in zip(prc_error, prc_shift):
            report(f"  lag {error:+.4f} T: shift {shift:+.4f} T ({shift / f_prc * 1e12:+.1f} ps)")

        # Refer the detector's zero to the crossing that the pulse pulls
        # early means div leads refd by more than the offset, and div follows the pulled crossing.
        pulse_centre, refd = pulse[1]
        div_delay, out_delay = path[1]
        skew = pulse_centre + div_delay - refd - offset
        supply_span = 2 * SUPPLY_STEP * self.vdd
        table = {
            "corner": self.corner, "vdd": self.vdd, "temp": self.temp,
            "source": f"model bench at {self.corner} ({self.vdd:g} V, {self.temp:g} C), schematic",
            "codes": list(TABLE_CODES),
            "frequency": {temp: rows for temp, rows in frequency.items()},
            "supply_sensitivity": {int(band): value for band, value in slopes.items()},
            "dynamic_sensitivity": {0.0: (slopes[band], 0.0), RIPPLE_FREQUENCY: (gain, phase)},
            "dac_poles": list(poles),
            "prc_error": prc_error, "prc_shift": prc_shift,
            "skew": skew,
            "pulse_delay": pulse_centre, "output_delay": out_delay, "count_delay": div_delay,
            "pulse_delay_supply": (pulse[2][0] - pulse[0][0]) / supply_span,
            "output_delay_supply": (path[2][1] - path[0][1]) / supply_span,
        }
        report(f"dynamic supply sensitivity at {RIPPLE_FREQUENCY / 1e6:g} MHz: {gain:.4f} %/% at {phase:.0f} degrees")
        report(f"DAC gain {dac_gain / 1e6:.3f} MHz a code in band {band}")
        report(f"pulse centre {pulse_centre * 1e12:.1f} ps and refd {refd * 1e12:.1f} ps after the reference edge")
        report(f"crossing to div {div_delay * 1e12:.1f} ps, to clk_out {out_delay * 1e12:.1f} ps")
        report(f"detector zero {offset * 1e12:+.1f} ps (div minus refd); skew at the pulled crossing "
               f"{skew * 1e12:+.1f} ps")
        report(f"pulse delay {table['pulse_delay_supply'] * 1e12:+.1f} ps/V, clk_out delay "
               f"{table['output_delay_supply'] * 1e12:+.1f} ps/V")
        report(f"block runs took {time.time() - started:.0f} s")
        (self.folder / "model_params.json").write_text(json.dumps(table, indent=1))
        return table


def subcircuit_ports(text):
    ports = {}
    for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)\s+([^\n]*)", text):
        ports[match.group(1).lower()] = [port for port in match.group(2).split() if "=" not in port]
    return ports


def nearest_band(middle, target):
    return min(middle, key=lambda band: abs(middle[band] - target))


def ring_frequency(path, settle):
    plot = rawfile.read(path)
    rises = edges.crossings(plot["time"], plot["v(op)"] - plot["v(on)"], 0.0, "rise")
    rises = rises[rises > settle]
    if rises.size < 5:
        raise Failure(f"{path.name}: {rises.size} crossings after {settle * 1e9:g} ns, the ring is not oscillating")
    return (rises.size - 1) / (rises[-1] - rises[0])


def instantaneous_frequency(path, settle):
    plot = rawfile.read(path)
    rises = edges.crossings(plot["time"], plot["v(op)"] - plot["v(on)"], 0.0, "rise")
    rises = rises[rises > settle - 2e-9]
    if rises.size < 20:
        raise Failure(f"{path.name}: {rises.size} crossings, the ring is not oscillating")
    return (rises[1:] + rises[:-1]) / 2, 1 / np.diff(rises)


def follow_delay(ring, later):
    """Median delay from each edge in later back to the ring crossing before it."""
    later = later[later > ring[0]]
    if later.size < 2:
        raise Failure(f"only {later.size} edges follow the ring")
    index = np.searchsorted(ring, later) - 1
    return float(np.median(later - ring[index]))


# Model runs

def settle_locked(params, ratio, temp=None, vdd=None, ripple=None, periods=WARM_UP):
    loop = model.start_locked(params, ratio, temp=temp, vdd=vdd, ripple=ripple)
    loop.run(periods)
    return loop


def deterministic(params, ratio, frequency):
    ripple = model.Ripple(RIPPLE_PP, frequency)
    loop = settle_locked(params, ratio, ripple=ripple)
    periods = int(math.ceil(FIT_RIPPLE_PERIODS * model.F_REF / frequency)) + 1
    run = loop.run(periods, keep_edges=True)
    if not run.hits.all():
        raise Failure(f"ratio {ratio}, ripple {frequency / 1e6:g} MHz: a pulse missed its window")
    fit = jitter.ripple_fit(run.out_edges, model.F_REF, ratio, frequency)
    return fit.peak_to_peak, jitter.total_bounded(run.out_edges, model.F_REF, ratio)


def capture_table(params):
    """Periods from sync to lock from every start phase; -1 where lock never rose."""
    found = {}
    for ratio in model.RATIOS:
        found[ratio] = [model.capture(params, ratio, index / CAPTURE_PHASES - 0.5, CAPTURE_LIMIT).lock_period
                        for index in range(CAPTURE_PHASES)]
    return found


def drift_margin(params, ratio, start, end, quantity):
    """Smallest distance of the code from 0 and 63 while a lock moves from start to end and back."""
    settings = {"temp": None, "vdd": None}
    settings[quantity] = start
    band, exact = model.calibrate(params, ratio, **settings)
    loop = model.start_locked(params, ratio, band=band, code=int(exact),
                              fraction=int(round((exact % 1) * 256)), **settings)
    loop.run(WARM_UP)
    codes = []
    ramp = 2000
    for target in (end, start):
        origin = getattr(loop.plant, quantity)
        for step in range(1, ramp + 1):
            setattr(loop.plant, quantity, origin + (target - origin) * step / ramp)
            run = loop.run(1)
            codes.append(run.codes[0])
        run = loop.run(WARM_UP)
        codes += list(run.codes)
    return min(min(codes), model.CODES - 1 - max(codes)), band, min(codes), max(codes)


def run_model(table, folder):
    params = model.from_table(table)
    started = time.time()
    report(f"model at {params.corner}: beta {params.beta():.3f}, skew {params.skew * 1e12:+.1f} ps")

    # Capture from every start phase
    captured = capture_table(params)
    misses = []
    for ratio, periods in captured.items():
        report(f"capture, ratio {ratio}: periods from sync to lock " + " ".join(str(value) for value in periods))
        misses += [(ratio, index) for index, value in enumerate(periods) if value < 0]
    print(f"capture_misses = {len(misses)}")

    # Deterministic jitter at each ripple and ratio
    figures, totals = [], []
    for ratio in model.RATIOS:
        for frequency in RIPPLES:
            figure, total = deterministic(params, ratio, frequency)
            report(f"ratio {ratio}, {RIPPLE_PP * 1e3:g} mV pp at {frequency / 1e6:g} MHz: "
                   f"ripple fit {figure * 1e12:.2f} ps pp, total {total * 1e12:.2f} ps pp")
            figures.append(figure)
            totals.append(total)
    print(f"dj_ps = {jitter.worst(figures)[0] * 1e12:.3f}")
    print(f"dj_total_ps = {jitter.worst(totals)[0] * 1e12:.3f}")

    # Temperature and supply moves after lock
    margins = []
    low_supply, high_supply = round(1.71, 4), round(1.89, 4)
    for ratio in model.RATIOS:
        for start, end, quantity in ((-40.0, 105.0, "temp"), (105.0, -40.0, "temp"),
                                     (low_supply, high_supply, "vdd"), (high_supply, low_supply, "vdd")):
            margin, band, low, high = drift_margin(params, ratio, start, end, quantity)
            report(f"ratio {ratio}, band {band}: lock at {start:g}, move to {end:g} and back "
                   f"({quantity}): code {low} to {high}, margin {margin}")
            margins.append(margin)
    print(f"code_margin = {min(margins)}")
    report(f"model runs took {time.time() - started:.0f} s")
    return params


def cold_start(table, folder):
    """The logic's RTL around the model, from reset to lock at each ratio."""
    try:
        from ullic import cold_start as runner
        return runner.lock_times(table, folder)
    except (ImportError, RuntimeError) as error:
        raise Failure(f"cold start: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ullic model bench")
    parser.add_argument("--params", help="run the model on a model_params.json instead of measuring")
    parser.add_argument("--no-cold-start", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.params:
            table = json.loads(Path(args.params).read_text())
            folder = Path(args.params).resolve().parent
        else:
            bench = Bench(environment())
            report(f"model bench at {bench.corner}, {bench.vdd} V, {bench.temp:g} C")
            table = bench.measure()
            folder = bench.folder
        run_model(table, folder)
        if not args.no_cold_start:
            times = cold_start(table, folder)
            for ratio, value in sorted(times.items()):
                report(f"cold start, ratio {ratio}: lock after {value:.2f} us")
            print(f"lock_us = {max(times.values()):.3f}")
    except (Failure, ValueError, OSError, rawfile.RawfileError) as error:
        print(f"bench_model: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
