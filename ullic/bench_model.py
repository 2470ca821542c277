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

from ullic import edges, extracted, jitter, model, rawfile

ROOT = Path(__file__).resolve().parent.parent
SPICE_PROCESSES = 2

# Free-running runs
SETTLE = 12e-9
MAX_STEP = 20e-12
TABLE_CODES = (0, 32, 63)

# Lowest frequency of a band's table runs against its own at code 32, with margin, the periods
# timed at that frequency, and the fewest steps a period at code 32
TABLE_LOW = 0.75
TABLE_PERIODS = 5
TABLE_POINTS = 60
DRIFT_TEMPS = (-40.0, 105.0)
SUPPLY_STEP = 0.05

# Output path runs, after the settling time
PATH_SPAN = 5e-9

# Ripple and DAC step runs
# Ripple runs: frequency and ripple periods, at 50 mV pp for a clear fit
# Each tone keeps its own run. Both tones in one run read 6 % low at 5 MHz at ff, against a
# single-tone run over the same span.
RIPPLE_RUNS = ((5e6, 1), (15e6, 2))
RIPPLE_VOLTS = 0.05
DAC_STEP = (32, 40)
DAC_STEP_AT = 15e-9
DAC_STEP_SPAN = 200e-9

# Injection runs: step, ring periods after the pulse, periods left out after it, and pulse phases
# in output periods
# The phases are twice as dense from an eighth of a period ahead of the crossing to a
# sixteenth behind it, where the detector's edge moves fastest and the loop sets its lock
# point. A pulse half a period away lands on the falling crossing, where it moved the ring by
# under a picosecond at every corner, so that phase is left out and the curve wraps across it.
PRC_STEP = 20e-12
PRC_PERIODS = 4
PRC_RECOVERY = 2
PRC_PHASES = tuple(step / 32 for step in (-12, -10, -8, -6, -4, -3, -2, -1, 0, 1, 2, 4, 6, 8, 10, 12))

# Injection runs restart from a snapshot of the settled ring, taken this long after the kick
# The open bank units take about 12 ns to pump up to their own level, and every injected
# run would otherwise repeat that start-up.
SNAPSHOT_AT = 14e-9
SNAPSHOT_SPAN = 6e-9
RESTART_LEAD = 1.2e-9
INJECTION_VECTORS = "v(op) v(on) v(source) v(ring_inj) v(gate) v(refd) v(clk)"

# Blocks that only the free run times, left out of the injected runs
# They load nothing but clk, clkb and refd, and they double an injected run's time. The
# detector stays as refd's load, with its div input held low.
TIMING_ONLY = ("xdetector", "xdivider", "xhalf", "xspine", "vr0", "vr1", "vsync", "ven_out")
DIVIDER_BITS = {6: (0, 0), 7: (1, 0), 8: (0, 1)}

# Detector offset sweep, ps
DETECTOR_SKEWS = tuple(range(-24, 25, 3))

# Model runs
RIPPLES = (1e6, 2e6, 5e6, 10e6, 15e6)
RIPPLE_PP = 0.010
WARM_UP = 1500
FIT_RIPPLE_PERIODS = 24
CAPTURE_PHASES = 16
CAPTURE_LIMIT = 3000
COLD_START_LIMIT_US = 30
DRIFT_RAMPS = {"temp": 12000, "vdd": 2000}
LOCK_POINT_PERIODS = 600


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
        began = time.time()
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True,
                              env=environment)
        report(f"  {name}: {time.time() - began:.0f} s")
        log.write_text(done.stdout + done.stderr)
        output = done.stdout + done.stderr

        # Let pass a step failure exactly at a run's stop time
        # ngspice 45 can fail on its very last step after writing every point before it, and the
        # later commands in the deck still run.
        stops = [spice_number(value) for value in re.findall(r"(?m)^tran \S+ (\S+)", text)]
        for time_found in re.findall(r"Timestep too small; time = (\S+),", output):
            if any(abs(float(time_found) - stop) <= 1e-6 * stop for stop in stops):
                output = output.replace(f"Timestep too small; time = {time_found},", "end step at the stop time,")
                output = output.replace("tran simulation(s) aborted", "")
        bad = [line for line in output.splitlines()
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

    def ring_lines(self, band_param="band", code_param="code", kick=True, converters=False):
        """Ring and DAC; converters=False puts MIM stand-ins for the converters' inputs."""
        lines = [
            "vsupply vdd 0 {supply}",
            "vground vss 0 0",
            "vinj ring_inj vss 0",
            *[f"vb{bit} b{bit} vss {{supply*(floor({band_param}/{1 << bit})%2)}}" for bit in range(3)],
            *[f"vd{bit} d{bit} vss {{supply*(floor({code_param}/{1 << bit})%2)}}" for bit in range(6)],
            self.instance("ring_core", "ring", inj="ring_inj", b0="b0", b1="b1", b2="b2", itune="itune",
                          vbn="vbn", dp="op", dn="on", cp="cp", cn="cn", gate="gate"),
            self.instance("idac", "dac", **{f"d{bit}": f"d{bit}" for bit in range(6)}, vbn="vbn", itune="itune"),
        ]
        if not converters:
            pairs = [("op", "on")] + ([("cp", "cn")] if "cp" in self.ports["ring_core"] else [])
            lines.append("* the converters' input load, about 4 fF a side")
            for positive, negative in pairs:
                lines += [f"xload{positive} {positive} vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43",
                          f"xload{negative} {negative} vss sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43"]
        if converters:
            # Hold clk low in the operating point: with clk high the divider's flops are
            # transparent round its Johnson loop, and the operating point may not converge.
            # op and on are the shadow's outputs here, and stage 4 starts where they do.
            lines.append(f".ic v(op)=0.45 v(on)={self.vdd} v(xring.op)=0.45 v(xring.on)={self.vdd}")
        if kick:
            lines.append("ikick vss cp pulse(0 200u 0.1n 20p 20p 200p 1)")
        return lines

    def output_pair(self):
        """The stage that clk_out reads: cp/cn where the ring has them, else op/on."""
        return ("cp", "cn") if "cp" in self.ports["ring_core"] else ("op", "on")

    def free_running(self, name, cases, middle=None):
        """Frequency at each (temp, supply, band, code) case, in one ngspice process.

        middle gives each band's frequency at code 32 where it is known, which shortens its runs
        and, in the lower bands, lengthens their steps to the top band's share of a period.
        """
        lines = self.top("Free-running ring at the model's points")
        lines += [f".param supply={self.vdd} band=0 code=32", *self.ring_lines(),
                  ".option method=trap noinit", ".control"]
        for index, (temp, supply, band, code) in enumerate(cases):
            if middle:
                stop = SETTLE + TABLE_PERIODS / (TABLE_LOW * middle[band])
            else:
                stop = SETTLE + 7 / (300e6 if band < 3 else 450e6)
            step = max(MAX_STEP, 1 / (TABLE_POINTS * middle[band])) if middle else MAX_STEP
            lines += [f"alterparam supply={supply:.4f}", f"alterparam band={band}", f"alterparam code={code}",
                      "reset", f"option temp={temp:g}", f"tran 10p {stop:.4e} 0 {step:.3e}",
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
        for group, found in zip((first, second), pool.map(lambda item: self.free_running(*item, middle),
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
        return frequency, slopes, chosen, middle

    # Supply ripple and DAC step

    def ripple(self, band, frequency, periods):
        """Ring frequency modulation under a sinusoidal supply ripple."""
        stop = SETTLE + 3e-9 + periods / frequency
        name = f"ripple_{frequency / 1e6:g}MHz"
        lines = self.top("Ring under supply ripple")
        lines += [f".param supply={self.vdd} band={band} code=32", *self.ring_lines()]
        lines[lines.index("vsupply vdd 0 {supply}")] = (
            f"vsupply vdd 0 dc {self.vdd} sin({self.vdd} {RIPPLE_VOLTS / 2} {frequency:.4e} {SETTLE + 3e-9:.4e})")
        lines += [".option method=trap noinit", ".control", f"tran 10p {stop:.4e} 0 {MAX_STEP:.3e}",
                  f"write {name}.raw v(op) v(on)", "quit", ".endc", ".end"]
        self.spice(name, "\n".join(lines) + "\n")
        omega = 2 * np.pi * frequency
        times, frequency = instantaneous_frequency(self.folder / f"{name}.raw", SETTLE + 3e-9)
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
            if low != high:
                ring[ring.index(old)] = f"vd{bit} d{bit} vss pulse({low} {high} {DAC_STEP_AT:.4e} 50p 50p 1 2)"
            else:
                ring[ring.index(old)] = f"vd{bit} d{bit} vss {low}"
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

    def injection_deck(self, settings, runs, state=None, timing=True):
        """Ring, DAC, reference buffer, pulse generator, converters and divider, one reference edge.

        settings gives band, code and ratio, and each run gives the reference edge's delay. With a
        state, the runs start from those node voltages instead of the kick. Without timing, the
        divider, detector and spine are left out.
        """
        positive, negative = self.output_pair()
        low, high = DIVIDER_BITS[settings["ratio"]]
        lines = self.top("Ring with one injected pulse")
        lines += [f".param supply={self.vdd} band={settings['band']} code={settings['code']}",
                  *self.ring_lines(converters=True, kick=state is None)]
        lines.remove("vinj ring_inj vss 0")
        lines += [
            "* one reference edge through 50 ohm, 200 ps edges",
            f"vref source vss pulse(0 {self.vdd} {runs[0][0]} 200p 200p 4.8n 1)",
            "rsource source ref_in 50",
            "vwin win_on vss {supply}", "ven inj_en vss {supply}",
            "vt2 t2 vss {supply}", "vt1 t1 vss 0", "vt0 t0 vss 0",
            self.instance("refbuf", "refbuf", ref_in="ref_in", ref="ref"),
            self.instance("pulsegen", "pulsegen", ref="ref", win="win_on", inj_en="inj_en", t0="t0", t1="t1",
                          t2="t2", gate="gate", pulse="ring_inj", refd="refd"),
            self.instance("bbpd", "detector", div="div", refd="refd"),
            "* converters, divider and the spine",
            f"vr0 r0 vss {self.vdd * low:g}", f"vr1 r1 vss {self.vdd * high:g}", "vsync sync vss 0",
            "ven_out en vss {supply}",
            self.instance("d2c", "divconv", op="op", on="on", clk="clk"),
            self.instance("div678", "divider", clk="clk", r0="r0", r1="r1", sync="sync", div="div", win="win"),
            self.instance("div2", "half", div="div", cnt="cnt"),
        ]
        if positive == "op":
            lines.append(self.instance("spine_buf", "spine", clk="clk", en="en", clk_out="clk_out"))
        else:
            lines += [self.instance("d2c", "outconv", op=positive, on=negative, clk="clkb"),
                      self.instance("spine_buf", "spine", clk="clkb", en="en", clk_out="clk_out")]
        lines.append("xspine clk_out vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8")
        if not timing:
            lines = [line for line in lines if line.split()[0].lower() not in TIMING_ONLY]
            lines.append(self.instance("bbpd", "detector", div="vss", refd="refd"))
        if state is not None:
            driven = {line.split()[1].lower() for line in lines if line[:1].lower() == "v"}
            instances = {line.split()[0].lower() for line in lines if line[:1].lower() == "x"}
            nets = {net.lower() for line in lines if line[:1].lower() == "x" for net in line.split()[1:]}
            lines = [line for line in lines if not line.startswith(".ic ")]
            lines += [f".ic v({node})={value:.6g}" for node, value in sorted(state.items())
                      if node not in driven and (node in nets or node.split(".")[0] in instances)]
        lines += [".option method=trap noinit", ".control"]

        # Move the reference edge with alter, because reset parses the whole deck again
        for index, (delay, stop, start, raw, vectors) in enumerate(runs):
            if index:
                lines.append(f"alter @vref[pulse] = [ 0 {self.vdd} {delay} 200p 200p 4.8n 1 ]")
            lines += [f"tran 5p {stop:.4e} {start:.4e} {PRC_STEP:.3e}", f"write {raw} {vectors}".rstrip()]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def settled_state(self, ratio, band, code):
        """Every node voltage of the injection deck once the ring has settled, without a pulse.

        Returns the node voltages at the end of the settling run and the ring's last crossings,
        timed from that end.
        """
        name = f"prc_{ratio}_settle_{code}"
        settings = {"band": band, "code": code, "ratio": ratio}
        self.spice(name, self.injection_deck(settings, [(1, SNAPSHOT_AT, SNAPSHOT_AT - SNAPSHOT_SPAN,
                                                         f"{name}.raw", "")]))
        plot = rawfile.read(self.folder / f"{name}.raw")
        state = {}
        for vector in plot.names:
            match = re.fullmatch(r"v\(([^()#]+)\)|([^()#]+)", vector.lower())
            if match and vector.lower() != "time":
                state[match.group(1) or match.group(2)] = float(plot[vector][-1])
        if "op" not in state or "on" not in state:
            raise Failure(f"{name}.raw holds no ring outputs to restart from")
        crossings = edges.crossings(plot["time"], plot["v(op)"] - plot["v(on)"], 0.0, "rise")
        if crossings.size < 3:
            raise Failure(f"ratio {ratio}: the ring made {crossings.size} crossings in the last "
                          f"{SNAPSHOT_SPAN * 1e9:g} ns before the snapshot")
        return state, crossings - plot["time"][-1]

    def converter_scale(self, band, row):
        """Frequency with the converters and divider over the table's, from ratio 8's settled ring.

        The free-running decks load the ring with stand-ins for the converters, which load it
        more than the converters do, so each ratio's code is taken from the table scaled by this.
        """
        code = lock_code(row, 8 * model.F_REF)
        state, before = self.settled_state(8, band, code)
        settled = 1 / float(np.mean(np.diff(before)))
        scale = settled / table_frequency(row, code)
        report(f"ratio 8: band {band} code {code} settles at {settled / 1e6:.1f} MHz with the converters, "
               f"{(scale - 1) * 100:+.1f} % off the table")
        return scale, code, (state, before)

    def injection_start(self, ratio, band, row, scale, probe=None):
        """The settled ring at the ratio's own frequency, and its free run from the snapshot.

        probe is a settled state at a known code, used where the ratio takes that code.
        """
        target_frequency = ratio * model.F_REF
        code = lock_code([value * scale for value in row], target_frequency)
        if probe and probe[0] == code:
            state, before = probe[1]
        else:
            state, before = self.settled_state(ratio, band, code)

        # Settle again where the band's own scale puts the ratio more than a code away
        settled = 1 / float(np.mean(np.diff(before)))
        own = lock_code([value * settled / table_frequency(row, code) for value in row], target_frequency)
        report(f"ratio {ratio}: band {band} code {code} settles at {settled / 1e6:.1f} MHz"
               + (f", so it settles again at code {own}" if abs(own - code) > 1 else ""))
        if abs(own - code) > 1:
            code = own
            state, before = self.settled_state(ratio, band, code)
            settled = 1 / float(np.mean(np.diff(before)))

        # Run on from the snapshot without a pulse, as the injected runs' reference
        period = float(np.mean(np.diff(before)))
        expected = before[-1] + period * np.arange(1, PRC_PERIODS + 8)
        stop = float(expected[expected > RESTART_LEAD][0]) + (PRC_PERIODS + 2.5) * period
        positive, negative = self.output_pair()
        name = f"prc_{ratio}_free"
        self.spice(name, self.injection_deck({"band": band, "code": code, "ratio": ratio},
                                             [(1, stop, 0.0, f"{name}.raw",
                                               f"{INJECTION_VECTORS} v(div) v({positive}) v({negative}) v(clk_out)")],
                                             state))
        free = rawfile.read(self.folder / f"{name}.raw")
        base = edges.crossings(free["time"], free["v(op)"] - free["v(on)"], 0.0, "rise")
        target = float(base[base > RESTART_LEAD][0])
        return {"band": band, "code": code, "state": state, "target": target, "stop": stop,
                "period": float(np.mean(np.diff(base))), "scale": settled / table_frequency(row, code)}

    def injection_runs(self, ratio, start, pulse_delay):
        """Two decks of one pulse at each phase, restarted from the settled state.

        The first run passes no pulse, and its crossings are the ones that the others shift.
        """
        runs = [("1", start["stop"], 0.0, f"prc_{ratio}_base.raw", INJECTION_VECTORS)]
        for index, error in enumerate(PRC_PHASES):
            # The source reaches half supply half-way up its 200 ps edge
            delay = start["target"] - error * start["period"] - pulse_delay - 100e-12
            runs.append((f"{delay:.6e}", start["stop"], 0.0, f"prc_{ratio}_{index}.raw", INJECTION_VECTORS))
        settings = {"band": start["band"], "code": start["code"], "ratio": ratio}
        middle = len(runs) // 2
        return [(f"prc_{ratio}_{half}", self.injection_deck(settings, part, start["state"], timing=False))
                for half, part in (("a", runs[:middle]), ("b", runs[middle:]))]

    def phase_response(self, ratio, target):
        """Crossing shift against pulse phase, the ring's window, refd and the output path."""
        supply = self.vdd
        positive, negative = self.output_pair()
        free_plot = rawfile.read(self.folder / f"prc_{ratio}_free.raw")
        free_time = free_plot["time"]
        base = edges.crossings(free_time, free_plot["v(op)"] - free_plot["v(on)"], 0.0, "rise")
        period = float(np.mean(np.diff(base)))

        # Time the converter, the divider's flop and the output path in the free run
        # clk_out is timed from the output stage's own crossing, because the ring's crossing to
        # clk_out lies near a whole period at some corners.
        free_clock = edges.crossings(free_time, free_plot["v(clk)"], supply / 2, "rise")
        converter = float(free_clock[free_clock > target][0] - target)
        flop = follow_delay(free_clock, edges.crossings(free_time, free_plot["v(div)"], supply / 2, "rise"),
                            fewest=1)
        output = edges.crossings(free_time, free_plot[f"v({positive})"] - free_plot[f"v({negative})"], 0.0, "rise")
        output_delay = (follow_delay(base, output)
                        + follow_delay(output, edges.crossings(free_time, free_plot["v(clk_out)"], supply / 2, "rise")))

        # Shift the injected runs' crossings against the run without a pulse, from the same deck
        base_plot = rawfile.read(self.folder / f"prc_{ratio}_base.raw")
        base = edges.crossings(base_plot["time"], base_plot["v(op)"] - base_plot["v(on)"], 0.0, "rise")
        target = float(base[np.argmin(np.abs(base - target))])
        base_clock = edges.crossings(base_plot["time"], base_plot["v(clk)"], supply / 2, "rise")
        own_edge = base_clock[base_clock > target][0]

        errors, shifts, detector, reached, delays, refds = [], [], [], [], [], []
        for index, error in enumerate(PRC_PHASES):
            plot = rawfile.read(self.folder / f"prc_{ratio}_{index}.raw")
            time_axis = plot["time"]
            rises = edges.crossings(time_axis, plot["v(op)"] - plot["v(on)"], 0.0, "rise")
            pulse = edges.crossings(time_axis, plot["v(ring_inj)"], supply / 2, "both")
            if pulse.size != 2:
                raise Failure(f"ratio {ratio}, injected run {index}: the pulse crossed half supply "
                              f"{pulse.size} times")
            centre = pulse.mean()
            source = edges.crossings(time_axis, plot["v(source)"], supply / 2, "rise")[0]
            refd = edges.crossings(time_axis, plot["v(refd)"], supply / 2, "rise")
            delays.append(centre - source)
            refds.append(refd[refd > source][0] - centre)
            after = rises[(rises > centre + PRC_RECOVERY * period) & (rises < base[-1])]
            if after.size < 3:
                raise Failure(f"ratio {ratio}, injected run {index}: {after.size} crossings after the pulse")
            nearest = base[np.abs(base[None, :] - after[:, None]).argmin(axis=1)]
            errors.append((target - centre) / period)
            shifts.append(float(np.mean(after - nearest)) / period)
            reached.append(gate_pulse(time_axis, plot["v(gate)"], supply, pulse))

            # Time the divider's converter edge for the wanted crossing against the run without a pulse
            clock = edges.crossings(time_axis, plot["v(clk)"], supply / 2, "rise")
            detector.append(float(clock[np.argmin(np.abs(clock - own_edge))] - own_edge) / period)
        order = np.argsort(errors)
        errors = [float(errors[i]) for i in order]
        reached = [reached[i] for i in order]
        return {"frequency": 1 / period, "errors": errors, "shifts": [float(shifts[i]) for i in order],
                "detector": [float(detector[i]) for i in order], "reached": reached,
                "window": window_spans(errors, [peak for peak, _ in reached], supply / 2),
                "converter": converter, "flop": flop, "pulse_delay": float(np.median(delays)),
                "refd": float(np.median(refds)), "output_delay": output_delay}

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
                          t2="t2", gate="vss", pulse="pulse", refd="refd"),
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
        """Output stage crossing to clk_out at three supplies."""
        stop = SETTLE + PATH_SPAN
        positive, negative = self.output_pair()
        lines = self.top("Output stage to clk_out")
        lines += [f".param supply={self.vdd} band={band} code={code}", *self.ring_lines(converters=True)]
        lines += [
            "ven en vss {supply}",
            self.instance("d2c", "divconv", op="op", on="on", clk="clk"),
            self.instance("d2c", "outconv", op=positive, on=negative, clk="clkb"),
            self.instance("spine_buf", "spine", clk="clkb", en="en", clk_out="clk_out"),
            "* the 200 fF spine",
            "xspine clk_out vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8",
            ".option method=trap noinit",
            ".control",
        ]
        for index, scale in enumerate((1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)):
            lines += [f"alterparam supply={self.vdd * scale:.4f}", "reset", f"tran 10p {stop:.4e} 0 {MAX_STEP:.3e}",
                      f"write path_{index}.raw v({positive}) v({negative}) v(clk_out)"]
        lines += ["quit", ".endc", ".end"]
        self.spice("path", "\n".join(lines) + "\n")
        found = []
        for index, scale in enumerate((1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)):
            plot = rawfile.read(self.folder / f"path_{index}.raw")
            time = plot["time"]
            output = edges.crossings(time, plot[f"v({positive})"] - plot[f"v({negative})"], 0.0, "rise")
            output = output[output > SETTLE]
            found.append(follow_delay(output, edges.crossings(time, plot["v(clk_out)"], self.vdd * scale / 2, "rise")))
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
                f"xpi{net} i{net} s{net} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
                f"xni{net} i{net} s{net} vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26")],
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
            frequency, slopes, chosen, _ = self.tables(pool)
            band = chosen[8]
            report(f"ratio 8 runs in band {band}: ripple, DAC step and timing runs; injection runs in "
                   + ", ".join(f"band {chosen[ratio]} for ratio {ratio}" for ratio in model.RATIOS))
            rows = {ratio: frequency[self.temp][chosen[ratio]] for ratio in model.RATIOS}
            probe = pool.submit(self.converter_scale, band, rows[8])
            ripples = [pool.submit(self.ripple, band, frequency, periods) for frequency, periods in RIPPLE_RUNS]
            step = pool.submit(self.dac_step, band)
            timing = pool.submit(lambda: (self.pulse_timing(), self.detector_offset()))
            paths = pool.submit(self.path_timing, band, 32)
            scale, code, settled = probe.result()
            starts = {ratio: pool.submit(self.injection_start, ratio, chosen[ratio], rows[ratio], scale,
                                         (code, settled) if ratio == 8 else None)
                      for ratio in model.RATIOS}
            dynamic = {frequency: run.result() for (frequency, _), run in zip(RIPPLE_RUNS, ripples)}
            poles, dac_gain = step.result()
            (pulse, offset), path = timing.result(), paths.result()
            starts = {ratio: run.result() for ratio, run in starts.items()}

            # Scale the tables to the ring with its converters, each band by the nearest settled one
            # The stand-ins of the free-running runs load the ring more than the converters do,
            # and at ss ratio 8 the unscaled table put 800 MHz beyond the top code.
            measured = {}
            for start in starts.values():
                measured.setdefault(start["band"], []).append(start["scale"])
            measured = {band: float(np.mean(values)) for band, values in measured.items()}
            for scaled in range(8):
                factor = measured[min(measured, key=lambda known: abs(known - scaled))]
                for temp in frequency:
                    frequency[temp][scaled] = [value * factor for value in frequency[temp][scaled]]
            report("tables scaled to the ring with its converters: "
                   + ", ".join(f"band {known} {(value - 1) * 100:+.2f} %" for known, value in sorted(measured.items())))

            # Inject at every phase for each ratio, two decks a ratio
            report(f"injection runs: {len(PRC_PHASES)} phases at each ratio, restarted from the settled ring")
            decks = [deck for ratio in model.RATIOS for deck in self.injection_runs(ratio, starts[ratio], pulse[1][0])]
            list(pool.map(lambda deck: self.spice(*deck), decks))
        injections = {ratio: self.phase_response(ratio, starts[ratio]["target"]) for ratio in model.RATIOS}

        # Refer the detector's zero to the ring's phase before the pulse
        # div follows the shadow's crossing by the converter and the divider's flop, and early
        # means div - refd below the detector's own zero. Pulse, refd and converter come from
        # the same injected runs.
        ratios = {}
        for ratio, injection in injections.items():
            f_prc = injection["frequency"]
            report(f"ratio {ratio}: phase response at {f_prc / 1e6:.1f} MHz (shift of later crossings, gate "
                   f"flag's peak and time above half supply, and the divider's converter edge for the wanted "
                   f"crossing):")
            for error, shift, (peak, width), seen in zip(injection["errors"], injection["shifts"],
                                                         injection["reached"], injection["detector"]):
                report(f"  lag {error:+.4f} T: shift {shift:+.4f} T ({shift / f_prc * 1e12:+.1f} ps), "
                       f"gate {peak:.2f} V for {width * 1e12:.0f} ps, converter edge {seen / f_prc * 1e12:+.1f} ps")
            moved = max(abs(seen) for seen in injection["detector"])
            report(f"ratio {ratio}: the gate flag rises for pulses at lags "
                   + (", ".join(f"{low:+.4f} to {high:+.4f} T" for low, high in injection["window"]) or "none")
                   + f"; the divider's converter edge moves by at most {moved / f_prc * 1e12:.1f} ps")
            converter, flop, refd = injection["converter"], injection["flop"], injection["refd"]
            ratios[ratio] = {
                "prc_error": injection["errors"], "prc_shift": injection["shifts"],
                "window": injection["window"], "skew": converter + flop - refd - offset,
                "pulse_delay": injection["pulse_delay"], "count_delay": converter + flop,
                "output_delay": injection["output_delay"],
            }
            report(f"ratio {ratio}: pulse centre {injection['pulse_delay'] * 1e12:.1f} ps after the reference edge, "
                   f"refd {refd * 1e12:.1f} ps after it; crossing to converter edge {converter * 1e12:.1f} ps, "
                   f"converter to div {flop * 1e12:.1f} ps, crossing to clk_out "
                   f"{injection['output_delay'] * 1e12:.1f} ps; referred skew {ratios[ratio]['skew'] * 1e12:+.1f} ps")

        # Keep ratio 8's figures at the top level as the table's default
        supply_span = 2 * SUPPLY_STEP * self.vdd
        table = {
            "corner": self.corner, "vdd": self.vdd, "temp": self.temp,
            "source": f"signoff sim signoff/ullic.toml model --corner {self.corner} ({self.vdd:g} V, "
                      f"{self.temp:g} C), schematic",
            "codes": list(TABLE_CODES),
            "frequency": {temp: rows for temp, rows in frequency.items()},
            "supply_sensitivity": {int(band): value for band, value in slopes.items()},
            "dynamic_sensitivity": {0.0: (slopes[band], 0.0), **dynamic},
            "dac_poles": list(poles),
            **ratios[8],
            "pulse_delay_supply": (pulse[2][0] - pulse[0][0]) / supply_span,
            "output_delay_supply": (path[2] - path[0]) / supply_span,
            "ratios": ratios,
        }
        for frequency, (gain, phase) in dynamic.items():
            report(f"dynamic supply sensitivity at {frequency / 1e6:g} MHz: {gain:.4f} %/% at {phase:.0f} degrees")
        report(f"DAC gain {dac_gain / 1e6:.3f} MHz a code in band {band}")
        report(f"band {band} at code 32: output stage to clk_out " + ", ".join(
            f"{delay * 1e12:.1f} ps at {self.vdd * scale:.3f} V"
            for delay, scale in zip(path, (1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP))))
        report(f"detector zero {offset * 1e12:+.1f} ps (div minus refd)")
        report(f"pulse delay {table['pulse_delay_supply'] * 1e12:+.1f} ps/V, clk_out delay "
               f"{table['output_delay_supply'] * 1e12:+.1f} ps/V")
        report(f"block runs took {time.time() - started:.0f} s")
        (self.folder / "model_params.json").write_text(json.dumps(table, indent=1))
        return table


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def subcircuit_ports(text):
    ports = {}
    for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)\s+([^\n]*)", text):
        ports[match.group(1).lower()] = [port for port in match.group(2).split() if "=" not in port]
    return ports


def gate_pulse(time, gate, supply, pulse):
    """Peak of ring_core's gate flag around one pulse, and how long it stayed above half supply."""
    near = (time > pulse[0] - 0.2e-9) & (time < pulse[1] + 1e-9)
    peak = float(np.max(gate[near]))
    if peak < supply / 2:
        return peak, 0.0
    high = np.where(near, gate, 0.0)
    rises = edges.crossings(time, high, supply / 2, "rise")
    falls = edges.crossings(time, high, supply / 2, "fall")
    return peak, float(np.sum(falls - rises[:falls.size]))


def window_spans(lags, peaks, level):
    """Lag spans, in output periods, over which the gate flag rises past level.

    lags are the sampled lags in rising order, taken round the period, and peaks the flag's
    peak at each. Each span's edge lies where the peak, interpolated linearly between a sample
    that reached level and the next that did not, crosses level. A span may wrap.
    """
    count = len(lags)
    reached = [peak >= level for peak in peaks]
    if not any(reached):
        return []
    if all(reached):
        return [[-0.5, 0.5]]

    # Start the round just after a missed sample, so that every span lies inside it
    first = reached.index(False)
    order = [(first + step) % count for step in range(count + 1)]
    unwrapped = [lags[index] + (1.0 if step and index <= first else 0.0) for step, index in enumerate(order)]

    def edge(inside, outside):
        inner, outer = peaks[order[inside]], peaks[order[outside]]
        share = (inner - level) / (inner - outer)
        return unwrapped[inside] + share * (unwrapped[outside] - unwrapped[inside])

    spans = []
    step = 1
    while step < count:
        if not reached[order[step]]:
            step += 1
            continue
        start = step
        while reached[order[step]]:
            step += 1
        low, high = edge(start, start - 1), edge(step - 1, step)
        shift = math.floor(low + 0.5)
        spans.append([low - shift, high - shift])
    return spans


def nearest_band(middle, target):
    return min(middle, key=lambda band: abs(middle[band] - target))


def table_frequency(row, code):
    """A band's frequency at a code, from its row at TABLE_CODES, as the model fits it."""
    return float(np.polyval(np.polyfit(TABLE_CODES, row, len(TABLE_CODES) - 1), code))


def lock_code(row, target):
    """The whole DAC code nearest the target on a band's row at TABLE_CODES."""
    codes = np.arange(model.CODES, dtype=float)
    curve = np.array([table_frequency(row, code) for code in codes])
    return int(round(float(np.clip(np.interp(target, curve, codes), 0, model.CODES - 1))))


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


def follow_delay(ring, later, fewest=2):
    """Median delay from each edge in later back to the ring crossing before it."""
    later = later[later > ring[0]]
    if later.size < fewest:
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

    # A loop that lets pulses miss still gives edges, whose error then shows the slips
    misses = int(np.count_nonzero(~run.hits))
    if misses:
        report(f"ratio {ratio}, ripple {frequency / 1e6:g} MHz: {misses} of {run.hits.size} pulses missed their window")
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

    # Ramp slowly enough for the fine step, which moves the code by 0.39 LSB a microsecond
    codes, misses = [], 0
    for target in (end, start):
        origin = getattr(loop.plant, quantity)
        ramp = DRIFT_RAMPS[quantity]
        for index in range(1, ramp + 1):
            setattr(loop.plant, quantity, origin + (target - origin) * index / ramp)
            run = loop.run(1)
            codes.append(int(run.codes[0]))
            misses += int(not run.hits[0])
        run = loop.run(WARM_UP)
        codes += [int(code) for code in run.codes]
        misses += int(np.count_nonzero(~run.hits))
    margin = min(min(codes), model.CODES - 1 - max(codes))
    return (0 if misses else margin), band, min(codes), max(codes), misses

def run_model(table, folder):
    params = model.from_table(table)
    started = time.time()

    # Report each ratio's lock point
    # The correction is printed as the loop bench prints it, positive where the pulse advances
    # the ring, which is the opposite sense of the model's own shift.
    for ratio in model.RATIOS:
        own = params.for_ratio(ratio)
        run = settle_locked(params, ratio).run(LOCK_POINT_PERIODS)
        output_period = model.T_REF / ratio
        report(f"model at {params.corner}, ratio {ratio}: beta {own.beta():.3f}, skew {own.skew * 1e12:+.1f} ps; "
               f"lock with correction {-np.mean(run.corrections) * 1e12:+.1f} ps a period at lag "
               f"{-np.mean(run.errors) / output_period:+.4f} T, "
               f"{int(np.count_nonzero(run.hits))} of {run.hits.size} pulses in their window")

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
            margin, band, low, high, misses = drift_margin(params, ratio, start, end, quantity)
            report(f"ratio {ratio}, band {band}: lock at {start:g}, move to {end:g} and back "
                   f"({quantity}): code {low} to {high}, {misses} pulses missed their window, margin {margin}")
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
            extracted.require_merged("bench_model")
            bench = Bench(environment())
            report(f"model bench at {bench.corner}, {bench.vdd} V, {bench.temp:g} C")
            table = bench.measure()
            folder = bench.folder
        run_model(table, folder)
        if not args.no_cold_start:
            times = cold_start(table, folder)
            for ratio, value in sorted(times.items()):
                report(f"cold start, ratio {ratio}: " + (f"lock after {value:.2f} us" if value is not None
                                                          else f"no lock within {COLD_START_LIMIT_US:g} us"))

            # A ratio that never locks has no lock time, so the row gets no figure and fails
            if all(value is not None for value in times.values()):
                print(f"lock_us = {max(times.values()):.3f}")
    except (Failure, ValueError, OSError, rawfile.RawfileError) as error:
        print(f"bench_model: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
