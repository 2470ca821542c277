"""Oscillator bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ullic import edges, extracted, loopgain, oscillator, rawfile, ringdeck

SUPPLIES = (1.71, 1.80, 1.89)
BANDS = range(8)
CODE_LOW, CODE_MID, CODE_HIGH = 0, 32, 63

# Transient timing in seconds
# The open bank units float and pump up over the first 10 ns or so, so the window starts late.
# They then creep on for over a microsecond, which leaves the frequency about 0.1 % below its
# settled value (tt, band 6). Lower bands run longer to hold at least five periods.
SETTLE = 12e-9

# Band 7 takes a 12 ps step, about 1/75 of its fastest period at tt. Each band below is about
# 12 % slower, so its step grows by that much to keep the same steps a period. The step's
# error in frequency then falls alike on every band and cancels in the overlap.
MAX_STEP = 12e-12
BAND_STEP_RATIO = 1.12

# Smallest swing of v(op) - v(on) that counts as a settled oscillation
MIN_SWING = 1.0

# Supply ripple, every tone in one transient of each polarity
# Each tone is 1.3 mV peak, so the five together, all starting at zero phase, peak at 5.0 mV,
# no further than the single 10 mV pp tone of the row. Over the 1 us window every tone
# has whole periods, and each is read by its own Fourier coefficient.
# The ring drifts by about 0.1 % over that window, far more than a 1 MHz tone moves it, so a
# second transient with every tone inverted is run and half the difference of the two fits is kept.
RIPPLE_TONES = (1e6, 2e6, 5e6, 10e6, 15e6)
RIPPLE_AMPLITUDE = 1.3e-3
RIPPLE_SPAN = 1e-6
RIPPLE_TARGET = 800e6
RIPPLE_SETTLE = 30e-9
# A 40 ps step is coarser than the usual fiftieth of a period. It moves the mean frequency
# by 0.4 % but the ripple figure by under 0.5 % against 12 ps, and saves a third of the time.
RIPPLE_STEP = 40e-12

DECK = """\
* ring_core and idac free-running
.include {header}
.include {netlist}
.param supply={vdd} band=0 code=0
.option klu

""" + ringdeck.CONTROLS + """\
Vinj inj 0 0

""" + ringdeck.RING

# The ripple sources sit in series with the supply source
SUPPLY_LINE = "Vdd vdd 0 {{supply}}\n"
RIPPLE_LINES = "Vdd vsupply0 0 {{supply}}\n" + "".join(
    f"Vripple{index} {'vdd' if index == len(RIPPLE_TONES) - 1 else f'vsupply{index + 1}'} "
    f"vsupply{index} sin(0 {{{{{RIPPLE_AMPLITUDE}*polarity}}}} {tone:g})\n"
    for index, tone in enumerate(RIPPLE_TONES))
if SUPPLY_LINE not in ringdeck.CONTROLS:
    raise ImportError("bench_osc: the shared controls no longer hold the supply line")

RIPPLE_DECK = """\
* ring_core and idac free-running with supply ripple
.include {header}
.include {netlist}
.param supply={vdd} band={band} code={code} polarity=1
.option klu

""" + ringdeck.CONTROLS.replace(SUPPLY_LINE, RIPPLE_LINES) + """\
Vinj inj 0 0

""" + ringdeck.RING

RIPPLE_RUN = """\
alterparam polarity={polarity}
reset
tran 10p {stop} 0 {step}
write {raw} v(op) v(on)
echo "ripple with polarity {polarity} done"
"""
POLARITIES = (1, -1)

# Controller loops, each opened at its amplifier's input pfet
# The ring stays at its balanced operating point, where every tail and load carries its bias
# current as it does on average while oscillating. The controllers see the ring only through the
# gates on vbn and vpb, and a small signal on either moves the stages in common mode, which
# does not excite the ring's own unstable differential mode.
LOOP_NETS = ("xbias_x", "xswing_y")
LOOP_BAND, LOOP_CODE = 4, CODE_MID
LOOP_HOLD = 0.05
LOOP_PROBES = ("vprobe_bias", "iprobe_bias", "vprobe_swing", "iprobe_swing")
RING_LINE = "xring inj b0 b1 b2 itune vbn op on cp cn gate vdd 0 ring_core\n"
LOOP_RING_LINE = ("xring inj b0 b1 b2 itune vbn op on cp cn gate vdd 0 "
                  "bias_x bias_gate swing_y swing_gate ring_core_open\n")
if RING_LINE not in ringdeck.RING:
    raise ImportError("bench_osc: the shared ring no longer holds the ring_core line")

# Drive one probe in each sweep, the others at rest, so both loops stay closed throughout
LOOP_RUN = """\
op
write {raw_op} v(bias_x) v(swing_y) v(xring.vlow)
alter @vprobe_bias[acmag]=1
ac dec 20 100 10g
write {raw_vprobe_bias} v(bias_x) v(bias_gate) i(vprobe_bias)
alter @vprobe_bias[acmag]=0
alter @iprobe_bias[acmag]=1
ac dec 20 100 10g
write {raw_iprobe_bias} v(bias_x) v(bias_gate) i(vprobe_bias)
alter @iprobe_bias[acmag]=0
alter @vprobe_swing[acmag]=1
ac dec 20 100 10g
write {raw_vprobe_swing} v(swing_y) v(swing_gate) i(vprobe_swing)
alter @vprobe_swing[acmag]=0
alter @iprobe_swing[acmag]=1
ac dec 20 100 10g
write {raw_iprobe_swing} v(swing_y) v(swing_gate) i(vprobe_swing)
echo "controller loops done"
"""

# Use the default solver here: with KLU, a trial operating point of this deck put vlow at
# -0.87 V, where the same deck without it gave 0.45 V.
LOOP_DECK = """\
* ring_core and idac at their operating point, both controller loops opened
.include {header}
.include {netlist}
.include {opened}
.param supply={vdd} band=%d code=%d

""" % (LOOP_BAND, LOOP_CODE) + ringdeck.CONTROLS + """\
Vinj inj 0 0

* probes closing both loops
""" + loopgain.probe_elements("bias", "bias_x", "bias_gate") \
    + loopgain.probe_elements("swing", "swing_y", "swing_gate") + "\n" \
    + ringdeck.RING.replace(RING_LINE, LOOP_RING_LINE).replace("{runs}", LOOP_RUN)

RUN = """\
alterparam supply={vdd}
alterparam band={band}
alterparam code={code}
reset
tran 10p {stop} 0 {step}
write {raw} v(op) v(on) v(vbn)
echo "case {index} done"
"""


def stop_time(band):
    return 20e-9 + 2e-9 * (7 - band)


def max_step(band):
    return MAX_STEP * BAND_STEP_RATIO ** (7 - band)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"bench_osc: missing environment {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise SystemExit(f"bench_osc: {name} {settings[name]} is not a file")
    return settings


def cases(vdd):
    # List every band at both ends of the DAC, then the supply points
    listed = []
    for band in BANDS:
        for code in (CODE_LOW, CODE_HIGH):
            listed.append((vdd, band, code))
    listed.append((vdd, 4, CODE_MID))
    for supply in SUPPLIES:
        for band in (0, 7):
            listed.append((supply, band, CODE_MID))
    return list(dict.fromkeys(listed))


def frequency(path):
    plot = rawfile.read(path)
    time = plot["time"]
    difference = plot["v(op)"] - plot["v(on)"]

    # Check the oscillation has grown to its full swing
    late = time >= SETTLE
    swing = difference[late].max() - difference[late].min()
    if swing < MIN_SWING:
        raise ValueError(f"{path}: swing {swing:.3f} V, the ring is not oscillating")
    if plot["v(vbn)"][late].min() < 0.2:
        raise ValueError(f"{path}: vbn below 0.2 V, the bias controller is stuck")

    # Average the period over the late window
    rises = edges.crossings(time[late], difference[late], 0.0, "rise")
    if rises.size < 5:
        raise ValueError(f"{path}: only {rises.size} rising crossings in the window")
    periods = np.diff(rises)

    # Compare both halves of the window to see the ring has settled
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[half:].mean()
    if abs(first - second) / second > 2e-3:
        raise ValueError(f"{path}: period still moving ({first:.4e} s then {second:.4e} s)")
    return (rises.size - 1) / (rises[-1] - rises[0])


def ripple_stop():
    return RIPPLE_SETTLE + RIPPLE_SPAN + 2e-9


def ripple_band(measured, vdd):
    """Band whose code 32, interpolated between its ends, lies nearest the target."""
    def middle(band):
        low, high = measured[(vdd, band, CODE_LOW)], measured[(vdd, band, CODE_HIGH)]
        return low + (high - low) * (CODE_MID - CODE_LOW) / (CODE_HIGH - CODE_LOW)
    return min(BANDS, key=lambda band: abs(middle(band) - RIPPLE_TARGET))


def ripple_rises(path):
    plot = rawfile.read(path)
    time = plot["time"]
    difference = plot["v(op)"] - plot["v(on)"]
    late = time >= RIPPLE_SETTLE
    swing = difference[late].max() - difference[late].min()
    if swing < MIN_SWING:
        raise ValueError(f"{path}: swing {swing:.3f} V, the ring is not oscillating")
    return edges.crossings(time, difference, 0.0, "rise")


def ripple_sensitivities(raws, vdd):
    upright, inverted = (ripple_rises(raw) for raw in raws)
    tones = {tone: RIPPLE_AMPLITUDE / vdd for tone in RIPPLE_TONES}
    return oscillator.ripple_sensitivities(upright, tones, start=RIPPLE_SETTLE, span=RIPPLE_SPAN,
                                           opposite=inverted)


def run_deck(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=deck.parent)
    if result.returncode != 0:
        raise SystemExit(f"bench_osc: ngspice failed with code {result.returncode}, see {log}")


def simulate_ripple(settings, vdd, band, folder):
    raws = [folder / f"ripple_{index}.raw" for index in range(len(POLARITIES))]
    for raw in raws:
        if raw.exists():
            raw.unlink()
    runs = "".join(RIPPLE_RUN.format(polarity=polarity, stop=ripple_stop(), step=RIPPLE_STEP,
                                     raw=raw)
                   for polarity, raw in zip(POLARITIES, raws))
    deck = folder / "ripple.sp"
    deck.write_text(RIPPLE_DECK.format(
        header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"], vdd=vdd,
        band=band, code=CODE_MID, runs=runs))
    print(f"running {len(RIPPLE_TONES)} ripple tones together, upright then inverted, in {deck}",
          flush=True)
    run_deck(deck, folder / "ripple.log")
    return raws


def simulate(settings, listed, folder):
    runs = []
    for index, (vdd, band, code) in enumerate(listed):
        raw = folder / f"osc_{index:02d}.raw"
        if raw.exists():
            raw.unlink()
        runs.append(RUN.format(vdd=vdd, band=band, code=code, stop=stop_time(band), step=max_step(band),
                               raw=raw, index=index))
    deck = folder / "osc.sp"
    deck.write_text(DECK.format(header=settings["SIGNOFF_HEADER"],
                                netlist=settings["SIGNOFF_NETLIST"],
                                vdd=listed[0][0], runs="".join(runs)))

    # Run every case in one ngspice process
    print(f"running {len(listed)} transients in {deck}", flush=True)
    run_deck(deck, folder / "osc.log")
    return [folder / f"osc_{index:02d}.raw" for index in range(len(listed))]


def simulate_loops(settings, vdd, folder):
    netlist = Path(settings["SIGNOFF_NETLIST"])
    try:
        opened = loopgain.open_subcircuit(netlist.read_text(), LOOP_NETS)
    except loopgain.LoopError as error:
        raise SystemExit(f"bench_osc: cannot open the controller loops in {netlist}: {error}")
    (folder / "ring_core_open.spice").write_text(opened)
    raws = {name: folder / f"loop_{name}.raw" for name in ("op",) + LOOP_PROBES}
    for raw in raws.values():
        if raw.exists():
            raw.unlink()
    deck = folder / "loops.sp"
    deck.write_text(LOOP_DECK.format(header=settings["SIGNOFF_HEADER"], netlist=netlist,
                                     opened=folder / "ring_core_open.spice", vdd=vdd,
                                     **{f"raw_{name}": raw for name, raw in raws.items()}))
    print(f"running both controller loops, opened, in {deck}", flush=True)
    run_deck(deck, folder / "loops.log")
    return raws


def loop_margins(raws):
    """Margins of the bias and swing loops, after checking each held its node at vlow."""
    held = rawfile.read(raws["op"])
    vlow = float(np.real(held["v(xring.vlow)"][0]))
    for node in ("bias_x", "swing_y"):
        level = float(np.real(held[f"v({node})"][0]))
        print(f"  {node} at {level:.4f} V against vlow {vlow:.4f} V", flush=True)
        if abs(level - vlow) > LOOP_HOLD:
            raise ValueError(f"{node} sits {level - vlow:+.4f} V from vlow, so its loop does not "
                             "hold it at the operating point")
    found = {}
    for label, returned, driven in (("bias", "bias_x", "bias_gate"),
                                    ("swing", "swing_y", "swing_gate")):
        voltage = rawfile.read(raws[f"vprobe_{label}"])
        current = rawfile.read(raws[f"iprobe_{label}"])
        frequency = np.real(voltage["frequency"])
        if not np.array_equal(frequency, np.real(current["frequency"])):
            raise ValueError(f"the two {label} injections were swept over different frequencies")
        gain = loopgain.loop_gain(
            loopgain.voltage_ratio(voltage[f"v({returned})"], voltage[f"v({driven})"]),
            loopgain.current_ratio(current[f"i(vprobe_{label})"]))
        found[label] = loopgain.margins(frequency, gain)
    return found


def main():
    extracted.require_merged("bench_osc")
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = round(float(settings["SIGNOFF_VDD"]), 4)
    print(f"osc bench at {settings['SIGNOFF_CORNER']}, {settings['SIGNOFF_TEMP']} C, "
          f"{vdd} V", flush=True)

    listed = cases(vdd)
    raws = simulate(settings, listed, folder)

    # Read every frequency
    measured = {}
    failures = []
    for case, raw in zip(listed, raws):
        try:
            measured[case] = frequency(raw)
        except (OSError, ValueError, KeyError, rawfile.RawfileError) as error:
            failures.append(str(error))
            continue
        supply, band, code = case
        print(f"  {supply:.2f} V band {band} code {code:2d}: {measured[case] / 1e6:8.2f} MHz",
              flush=True)
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        raise SystemExit(f"bench_osc: {len(failures)} of {len(listed)} cases could not be measured")

    # Reduce to the figures
    ranges = [(measured[(vdd, band, CODE_LOW)], measured[(vdd, band, CODE_HIGH)])
              for band in BANDS]
    overlap = oscillator.band_overlap(ranges)
    sensitivity = max(
        oscillator.supply_sensitivity([(supply, measured[(supply, band, CODE_MID)])
                                       for supply in SUPPLIES])
        for band in (0, 7))

    print(f"f_low_mhz = {ranges[0][0] / 1e6:.2f}")
    print(f"f_high_mhz = {ranges[-1][1] / 1e6:.2f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"supply_sens = {sensitivity:.4f}")
    print(f"f_center_mhz = {measured[(vdd, 4, CODE_MID)] / 1e6:.2f}", flush=True)

    # Open each controller loop at its amplifier's input
    raws = simulate_loops(settings, vdd, folder)
    try:
        loops = loop_margins(raws)
    except (OSError, ValueError, KeyError, rawfile.RawfileError, loopgain.LoopError) as error:
        raise SystemExit(f"bench_osc: the controller loops could not be measured: {error}")
    for name, found in loops.items():
        print(f"{name}_loop_gain_db = {found.dc_gain_db:.2f}")
        print(f"{name}_crossover_mhz = {found.crossover_hz / 1e6:.3f}")
        print(f"{name}_phase_margin_deg = {found.phase_margin_deg:.2f}", flush=True)

    # Ripple the supply with every tone at once, in both polarities
    band = ripple_band(measured, vdd)
    print(f"ripple run in band {band} at code {CODE_MID}", flush=True)
    raws = simulate_ripple(settings, vdd, band, folder)
    try:
        dynamic = ripple_sensitivities(raws, vdd)
    except (OSError, ValueError, KeyError, rawfile.RawfileError) as error:
        raise SystemExit(f"bench_osc: the ripple run could not be measured: {error}")
    for tone, result in dynamic.items():
        print(f"  {tone / 1e6:4.0f} MHz ripple at {result.ring_frequency / 1e6:7.2f} MHz: "
              f"{result.sensitivity:.4f} %/% (in phase {result.in_phase:+.4f}, "
              f"quadrature {result.quadrature:+.4f})", flush=True)
    for tone, result in dynamic.items():
        print(f"dyn_supply_sens_{tone / 1e6:.0f}mhz = {result.sensitivity:.4f}")
    print(f"dyn_supply_sens = {max(result.sensitivity for result in dynamic.values()):.4f}")

if __name__ == "__main__":
    main()
