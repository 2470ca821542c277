"""Injection bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ullic import edges, extracted, rawfile, ringdeck

# Ring setting: the band nearest 800 MHz at DAC code 32
TARGET = 800e6
CANDIDATE_BANDS = range(8)
CODE = 32

# Transient timing in seconds
# The open bank units float and pump up to their own level over the first 10 ns or so.
# Every run after the band's pick restarts from the free ring's state at SETTLE, and its
# time counts from there.
SETTLE = 12e-9
SNAPSHOT_SPAN = 0.5e-9
INJECT_AFTER = 2e-9
PERIODS_AFTER = 8
MAX_STEP = 5e-12
SWEEP_STEP = 15e-12
PICK_STEP = 20e-12

# Injection errors as fractions of the ring period, fitted for beta and the kick
ERRORS = (-1 / 16, -1 / 32, 0.0, 1 / 32, 1 / 16)

# Errors swept over one whole period for the phase response
# Runs only in the sweep take a coarser step to hold the bench near three minutes.
SWEEP = tuple(step / 16 for step in range(-8, 8))

# Restoring zeros are sought within an eighth of a period of the crossing
RESTORING_REACH = 1 / 8

# Crossings left out after the pulse while the swing recovers
RECOVERY = 4

# A reference edge during start-up, long before any measurement, times the path to inj
CALIBRATION_DELAY = 1e-9

# Switch devices whose junction current to their raised well is reported
# The nfet_01v8_lvt half of the transmission gate sits in the p-well at pw. The extraction
# names its devices afresh, so they are found by model and body. The shadow's open copy has
# its own well, xinject5_pw.
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SWITCH_WELL = "xinject_pw"
WELL = (f"v(xring.{SWITCH_WELL})", "v(xring.vlow)")
WAVES = "v(op) v(on) v(inj)"

# The pulse generator's gate input takes the place of the stand-in load on gate, and a
# restarted run takes the snapshot's node voltages in place of the kick.
GATE_LOAD = "XCgate gate 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43\n"
KICK = "* kick the ring out of its balanced operating point\nIkick 0 cp pulse(0 200u 0.1n 20p 20p 200p 1)\n"
for piece in (GATE_LOAD, KICK):
    if piece not in ringdeck.RING:
        raise RuntimeError(f"ringdeck.RING no longer holds {piece.strip().splitlines()[-1]}")

# Nodes that a source drives, which take no initial condition
DRIVEN = ("0", "vdd", "b0", "b1", "b2", "d0", "d1", "d2", "d3", "d4", "d5", "source", "win", "inj_en",
          "t0", "t1", "t2")

DECK = """\
* ring_core injected from the reference path
.include {header}
.include {netlist}
.param supply={vdd} band=0 code={code} delay=1

""" + ringdeck.CONTROLS + """\

* one reference edge through 50 ohm, 200 ps edges
Vref source 0 pulse(0 {{supply}} {{delay}} 200p 200p 4.8n 1)
Rsource source ref_in 50

* window, injection enable and mid-code trim, held high as in the locked loop
Vwin win 0 {{supply}}
Ven inj_en 0 {{supply}}
Vt2 t2 0 {{supply}}
Vt1 t1 0 0
Vt0 t0 0 0

* reference buffer and pulse generator, which drives ring_core's inj
xrefbuf ref_in ref vdd 0 refbuf
xpulsegen ref win inj_en t0 t1 t2 gate inj refd hit vdd 0 pulsegen

""" + ringdeck.RING.replace(GATE_LOAD, "").replace(KICK, "{start}")

RUN = """\
alterparam band={band}
alterparam delay={delay}
reset
save {saves}
tran 5p {stop} {begin} {step}
write {raw} {saves}
echo "run {name} done"
"""


def header_supply(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise RuntimeError(f"{header} sets no .param vdd")
    return float(match.group(1))


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"bench_inject: missing environment {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def start_lines(state):
    if state is None:
        return KICK
    return "* restart from the settled ring\n" + "".join(
        f".ic v({node})={value:.6g}\n" for node, value in sorted(state.items()) if node not in DRIVEN)


def junction_probes(netlist):
    """Drain and source junction currents of every switch device in the netlist."""
    names = extracted.ring_devices(netlist, SWITCH_MODEL, SWITCH_WELL)
    if not names:
        raise RuntimeError(f"{netlist} holds no {SWITCH_MODEL} in ring_core with its body "
                           f"on {SWITCH_WELL}")
    probes = [f"@m.xring.{name}.m{SWITCH_MODEL}" for name in names]
    return tuple(f"{probe}[{current}]" for probe in probes for current in ("ibd", "ibs"))


def run_deck(header, netlist, folder, vdd, runs, name, state=None):
    deck = Path(folder) / f"{name}.sp"
    text = DECK.format(header=header, netlist=netlist, vdd=vdd, code=CODE, runs="".join(runs),
                       start=start_lines(state))
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed with code {result.returncode}, see {log}")


def ring_crossings(path):
    plot = rawfile.read(path)
    time = plot["time"]
    rises = edges.crossings(time, plot["v(op)"] - plot["v(on)"], 0.0, "rise")
    return plot, rises


def pick_band(header, netlist, folder, vdd):
    # Run the candidate bands free and keep the one nearest the target
    # The window is short, so a band below about 330 MHz shows too few crossings to
    # measure and is left out. The base run measures the chosen band again.
    stop = SETTLE + 6e-9
    runs = []
    for band in CANDIDATE_BANDS:
        raw = Path(folder) / f"free_{band}.raw"
        runs.append(RUN.format(band=band, delay=CALIBRATION_DELAY, begin=0, stop=stop, step=PICK_STEP,
                               raw=raw, name=f"free band {band}", saves=WAVES))
    run_deck(header, netlist, folder, vdd, runs, "inject_bands")

    frequencies = {}
    offsets, widths = [], []
    for band in CANDIDATE_BANDS:
        plot, rises = ring_crossings(Path(folder) / f"free_{band}.raw")
        start, end = pulse_edges(plot, vdd)
        offsets.append((start + end) / 2 - CALIBRATION_DELAY)
        widths.append(end - start)
        late = rises[rises > SETTLE]
        if late.size < 3:
            print(f"  band {band}: {late.size} crossings, too slow to measure", flush=True)
            continue
        frequencies[band] = (late.size - 1) / (late[-1] - late[0])
        print(f"  band {band}: {frequencies[band] / 1e6:.1f} MHz", flush=True)
    if not frequencies:
        raise RuntimeError("no band oscillates fast enough to measure")
    band = min(frequencies, key=lambda key: abs(frequencies[key] - TARGET))
    return band, frequencies[band], float(np.mean(offsets)), float(np.mean(widths))


def settle(header, netlist, folder, vdd, band):
    # Take every node voltage of the free ring at SETTLE
    raw = Path(folder) / "settle.raw"
    run = RUN.format(band=band, delay=1, begin=SETTLE - SNAPSHOT_SPAN, stop=SETTLE, step=PICK_STEP, raw=raw,
                     name="settle", saves="all")
    run_deck(header, netlist, folder, vdd, [run], "inject_settle")
    plot = rawfile.read(raw)
    state = {}
    for vector in plot.names:
        match = re.fullmatch(r"v\(([^()#]+)\)|([^()#@\[\]]+)", vector.lower())
        if match and vector.lower() != "time":
            state[match.group(1) or match.group(2)] = float(plot[vector][-1])
    if "op" not in state or "on" not in state:
        raise RuntimeError(f"{raw} holds no ring outputs to restart from")
    return state


def pulse_edges(plot, vdd):
    pulse = edges.crossings(plot["time"], plot["v(inj)"], vdd / 2, "both")
    if pulse.size != 2:
        raise RuntimeError(f"inj crossed half supply {pulse.size} times")
    return float(pulse[0]), float(pulse[1])


def pulse_centre(plot, vdd):
    return sum(pulse_edges(plot, vdd)) / 2


def measure_beta(header, netlist, folder, vdd=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = str(header), str(netlist)
    if vdd is None:
        vdd = header_supply(header)

    band, frequency, offset, width = pick_band(header, netlist, folder, vdd)
    period = 1 / frequency
    print(f"band {band} code {CODE} runs at {frequency / 1e6:.1f} MHz, reference edge to pulse "
          f"centre {offset * 1e12:.1f} ps, pulse {width * 1e12:.1f} ps wide at inj", flush=True)
    stop = INJECT_AFTER + (PERIODS_AFTER + 2) * period
    state = settle(header, netlist, folder, vdd, band)

    # Run the ring free once more with each step of the injected runs
    # A run is compared only with the free run of its own step, because the step alone
    # moves the period enough to show as a few picoseconds of shift.
    # The fine run also records the switch's junction currents.
    junction = junction_probes(netlist)
    runs = [RUN.format(band=band, delay=1, begin=0, stop=stop, step=step, raw=folder / f"base_{name}.raw",
                       name=f"base {name}", saves=saves)
            for name, step, saves in (("fine", MAX_STEP, " ".join((WAVES,) + junction + WELL)),
                                      ("coarse", SWEEP_STEP, WAVES))]
    run_deck(header, netlist, folder, vdd, runs, "inject_base", state)
    bases = {step: ring_crossings(folder / f"base_{name}.raw")[1]
             for name, step in (("fine", MAX_STEP), ("coarse", SWEEP_STEP))}
    base = bases[MAX_STEP]
    if np.count_nonzero(base > INJECT_AFTER) < PERIODS_AFTER:
        raise RuntimeError(f"band {band} stopped oscillating in the free run")
    target = base[base > INJECT_AFTER][0]
    period = float(np.mean(np.diff(base)))
    frequency = 1 / period
    junction_peak, junction_mean, well = junction_current(folder / "base_fine.raw", junction)

    # Centre one pulse at each error from the chosen crossing
    # The fitted errors and the sweep share their runs where they coincide.
    listed = sorted(set(ERRORS) | set(SWEEP))
    steps = {error: MAX_STEP if error in ERRORS else SWEEP_STEP for error in listed}
    runs = []
    for index, error in enumerate(listed):
        delay = target - error * period - offset
        step = steps[error]
        runs.append(RUN.format(band=band, delay=f"{delay:.6e}", begin=0, stop=stop, step=step,
                               raw=folder / f"inject_{index}.raw", name=f"error {error:+.4f} T",
                               saves=WAVES))
    print(f"running {len(runs)} injected transients", flush=True)
    run_deck(header, netlist, folder, vdd, runs, "inject_errors", state)

    # Compare each injected run with the free one
    measured = {}
    for index, error in enumerate(listed):
        plot, rises = ring_crossings(folder / f"inject_{index}.raw")
        centre = pulse_centre(plot, vdd)

        # Pair each crossing well after the pulse with the nearest free one
        base = bases[steps[error]]
        after = rises[(rises > centre + RECOVERY * period) & (rises < base[-1])]
        if after.size < 3:
            raise RuntimeError(f"run {index}: {after.size} crossings after the pulse")
        nearest = base[np.abs(base[None, :] - after[:, None]).argmin(axis=1)]
        measured[error] = (target - centre, float(np.mean(after - nearest)))

    # Print the phase response over one period
    print("  error/T   error ps   shift ps", flush=True)
    for error in listed:
        actual, shift = measured[error]
        print(f"  {error:+7.4f}  {actual * 1e12:9.1f}  {shift * 1e12:9.2f}", flush=True)

    # Fit both signs together, then each side alone
    errors = np.array([measured[error][0] for error in ERRORS])
    shifts = np.array([measured[error][1] for error in ERRORS])
    slope, intercept = np.polyfit(errors, shifts, 1)
    residual = shifts - (slope * errors + intercept)
    late = errors >= -1e-12
    early = errors <= 1e-12

    # Take the largest pull within an eighth of a period of the falling crossing
    # A ring that lags by a quarter to three eighths of a period is meant to be pulled in
    # towards the wanted crossing, so only the neighbourhood of a wrong lock counts.
    wrong = [abs(measured[error][1]) for error in SWEEP if abs(error) > 0.375 - 1e-9]
    zero = restoring_zero([measured[error][0] for error in listed], [measured[error][1] for error in listed],
                          RESTORING_REACH * period)
    return {
        "beta": float(-slope),
        "kick_ps": float(intercept * 1e12),
        "beta_late_crossing": float(-np.polyfit(errors[late], shifts[late], 1)[0]),
        "beta_early_crossing": float(-np.polyfit(errors[early], shifts[early], 1)[0]),
        "band": band,
        "code": CODE,
        "frequency_mhz": float(frequency / 1e6),
        "fit_residual_ps": float(np.max(np.abs(residual)) * 1e12),
        "sweep_errors_ps": [float(measured[error][0] * 1e12) for error in SWEEP],
        "sweep_shifts_ps": [float(measured[error][1] * 1e12) for error in SWEEP],
        "wrong_pull_ps": float(max(wrong) * 1e12),
        "junction_ua": junction_peak * 1e6,
        "junction_mean_ua": junction_mean * 1e6,
        "well_above_vlow_mv": well * 1e3,
        "pulse_width_ps": width * 1e12,
        "pulse_delay_ps": offset * 1e12,
        "restoring_zero_ps": None if zero is None else zero * 1e12,
    }


def restoring_zero(errors, shifts, reach):
    """Error within reach of zero at which the shift falls through zero, the one nearest zero."""
    order = np.argsort(errors)
    errors, shifts = np.asarray(errors, float)[order], np.asarray(shifts, float)[order]
    zeros = []
    for index in range(len(errors) - 1):
        before, after = shifts[index], shifts[index + 1]
        if before > 0 >= after:
            share = before / (before - after)
            zeros.append(errors[index] + share * (errors[index + 1] - errors[index]))
    zeros = [zero for zero in zeros if abs(zero) <= reach]
    if not zeros:
        return None
    return float(min(zeros, key=abs))


def junction_current(path, junction):
    # Sum the forward currents of every switch device's drain and source junctions
    # ngspice reports a device's junction current with its m already applied.
    plot = rawfile.read(path)
    keep = plot["time"] > 0
    total = sum(plot[f"i({probe})"][keep] for probe in junction)

    # Take the well's highest level above the swing reference
    well = np.max(plot[WELL[0]][keep] - plot[WELL[1]][keep])
    return float(max(total.max(), 0.0)), float(total.mean()), float(well)


def phase_index(error):
    return int(round(error * 16)) % 16


def plot_response(result, path):
    # Draw the shift against the error in periods, with the fitted line
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    period = 1e6 / result["frequency_mhz"]
    errors = np.array(result["sweep_errors_ps"]) / period
    shifts = np.array(result["sweep_shifts_ps"])
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.plot(errors, shifts, "o-", label="measured")
    line = np.array([-1 / 16, 1 / 16])
    axes.plot(line, -result["beta"] * line * period + result["kick_ps"], "--",
              label=f"beta {result['beta']:.3f}")
    axes.axvspan(-0.5, -0.375, color="0.9")
    axes.axvspan(0.375, 0.5, color="0.9")
    axes.set_xlabel("error (periods, positive: ring lags the pulse)")
    axes.set_ylabel("shift (ps)")
    axes.set_title(f"{os.environ.get('SIGNOFF_CORNER', '')} {os.environ.get('SIGNOFF_TEMP', '')} C, "
                   f"{result['frequency_mhz']:.0f} MHz")
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main():
    extracted.require_merged("bench_inject")
    settings = environment()
    print(f"injection bench at {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
    try:
        result = measure_beta(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                              settings["SIGNOFF_DIR"], float(settings["SIGNOFF_VDD"]))
    except (RuntimeError, ValueError, OSError, rawfile.RawfileError) as error:
        print(f"bench_inject: {error}", file=sys.stderr)
        raise SystemExit(1)
    print(f"band {result['band']} code {result['code']}, {result['frequency_mhz']:.1f} MHz, "
          f"fit residual {result['fit_residual_ps']:.2f} ps, one-sided beta "
          f"{result['beta_early_crossing']:.3f} early and {result['beta_late_crossing']:.3f} late")
    print(f"switch junction current {result['junction_mean_ua']:.4f} uA mean over the free run")
    print(f"beta = {result['beta']:.4f}")
    print(f"beta_early = {result['beta_early_crossing']:.4f}")
    print(f"beta_late = {result['beta_late_crossing']:.4f}")
    print(f"kick_ps = {abs(result['kick_ps']):.2f}")
    print(f"wrong_pull_ps = {result['wrong_pull_ps']:.2f}")
    print(f"junction_ua = {result['junction_ua']:.4f}")
    print(f"well_above_vlow_mv = {result['well_above_vlow_mv']:.1f}")
    print(f"frequency_mhz = {result['frequency_mhz']:.2f}")
    print(f"pulse_width_ps = {result['pulse_width_ps']:.1f}")
    print(f"pulse_delay_ps = {result['pulse_delay_ps']:.1f}")
    if result["restoring_zero_ps"] is None:
        print("no restoring zero: the shift does not fall through zero within an eighth of a period")
    else:
        print(f"restoring_zero_ps = {result['restoring_zero_ps']:.1f}")

    # Print the phase response by phase index, k/16 of a period of lag
    for error, shift in sorted(zip(SWEEP, result["sweep_shifts_ps"]), key=lambda pair: phase_index(pair[0])):
        print(f"prc_{phase_index(error):02d}_ps = {shift:.2f}")
    plot_response(result, Path(settings["SIGNOFF_DIR"]) / "prc.png")


if __name__ == "__main__":
    main()
