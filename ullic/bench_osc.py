"""Oscillator bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ullic import edges, oscillator, rawfile, ringdeck

SUPPLIES = (1.71, 1.80, 1.89)
BANDS = range(8)
CODE_LOW, CODE_MID, CODE_HIGH = 0, 32, 63

# Transient timing in seconds
# The open bank units float and pump up to their own level over the first 10 ns or so,
# so the window starts late. Lower bands run longer to hold at least five periods.
SETTLE = 12e-9
MAX_STEP = 12e-12

# Smallest swing of v(op) - v(on) that counts as a settled oscillation
MIN_SWING = 1.0

# Supply ripple, 10 mV peak to peak, and the ripple periods fitted at each frequency
RIPPLE_AMPLITUDE = 5e-3
RIPPLE_CYCLES = {1e6: 1, 2e6: 1, 5e6: 1, 10e6: 2, 15e6: 3}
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

""" + ringdeck.CONTROLS + """\
Vinj inj 0 0

""" + ringdeck.RING

# The ripple source sits in series with the supply source
SUPPLY_LINE = "Vdd vdd 0 {{supply}}\n"
RIPPLE_LINES = ("Vdd vsupply 0 {{supply}}\n"
                f"Vripple vdd vsupply sin(0 {RIPPLE_AMPLITUDE} {{{{fripple}}}})\n")
if SUPPLY_LINE not in ringdeck.CONTROLS:
    raise ImportError("bench_osc: the shared controls no longer hold the supply line")

RIPPLE_DECK = """\
* ring_core and idac free-running with supply ripple
.include {header}
.include {netlist}
.param supply={vdd} band={band} code={code} fripple=1e6

""" + ringdeck.CONTROLS.replace(SUPPLY_LINE, RIPPLE_LINES) + """\
Vinj inj 0 0

""" + ringdeck.RING

RIPPLE_RUN = """\
alterparam fripple={fripple}
reset
tran 10p {stop} 0 {step}
write {raw} v(op) v(on)
echo "ripple {index} done"
"""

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


def ripple_stop(fripple):
    return RIPPLE_SETTLE + RIPPLE_CYCLES[fripple] / fripple + 2e-9


def ripple_band(measured, vdd):
    """Band whose code 32, interpolated between its ends, lies nearest the target."""
    def middle(band):
        low, high = measured[(vdd, band, CODE_LOW)], measured[(vdd, band, CODE_HIGH)]
        return low + (high - low) * (CODE_MID - CODE_LOW) / (CODE_HIGH - CODE_LOW)
    return min(BANDS, key=lambda band: abs(middle(band) - RIPPLE_TARGET))


def ripple_sensitivities(path, fripple, vdd):
    plot = rawfile.read(path)
    time = plot["time"]
    difference = plot["v(op)"] - plot["v(on)"]
    late = time >= RIPPLE_SETTLE
    swing = difference[late].max() - difference[late].min()
    if swing < MIN_SWING:
        raise ValueError(f"{path}: swing {swing:.3f} V, the ring is not oscillating")
    rises = edges.crossings(time, difference, 0.0, "rise")
    return oscillator.ripple_sensitivity(rises, fripple, RIPPLE_AMPLITUDE / vdd,
                                         start=RIPPLE_SETTLE, cycles=RIPPLE_CYCLES[fripple])


def run_deck(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=deck.parent)
    if result.returncode != 0:
        raise SystemExit(f"bench_osc: ngspice failed with code {result.returncode}, see {log}")


def simulate_ripple(settings, vdd, band, folder):
    runs = []
    raws = {}
    for index, fripple in enumerate(RIPPLE_CYCLES):
        raws[fripple] = folder / f"ripple_{index}.raw"
        if raws[fripple].exists():
            raws[fripple].unlink()
        runs.append(RIPPLE_RUN.format(fripple=fripple, stop=ripple_stop(fripple),
                                      step=RIPPLE_STEP, raw=raws[fripple], index=index))
    deck = folder / "ripple.sp"
    deck.write_text(RIPPLE_DECK.format(header=settings["SIGNOFF_HEADER"],
                                       netlist=settings["SIGNOFF_NETLIST"], vdd=vdd, band=band,
                                       code=CODE_MID, runs="".join(runs)))
    print(f"running {len(runs)} ripple transients in {deck}", flush=True)
    run_deck(deck, folder / "ripple.log")
    return raws


def simulate(settings, listed, folder):
    runs = []
    for index, (vdd, band, code) in enumerate(listed):
        raw = folder / f"osc_{index:02d}.raw"
        if raw.exists():
            raw.unlink()
        runs.append(RUN.format(vdd=vdd, band=band, code=code, stop=stop_time(band), step=MAX_STEP,
                               raw=raw, index=index))
    deck = folder / "osc.sp"
    deck.write_text(DECK.format(header=settings["SIGNOFF_HEADER"],
                                netlist=settings["SIGNOFF_NETLIST"],
                                vdd=listed[0][0], runs="".join(runs)))

    # Run every case in one ngspice process
    print(f"running {len(listed)} transients in {deck}", flush=True)
    run_deck(deck, folder / "osc.log")
    return [folder / f"osc_{index:02d}.raw" for index in range(len(listed))]


def main():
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

    # Ripple the supply at each frequency
    band = ripple_band(measured, vdd)
    print(f"ripple runs in band {band} at code {CODE_MID}", flush=True)
    raws = simulate_ripple(settings, vdd, band, folder)
    dynamic = {}
    for fripple, raw in raws.items():
        try:
            result = ripple_sensitivities(raw, fripple, vdd)
        except (OSError, ValueError, KeyError, rawfile.RawfileError) as error:
            failures.append(str(error))
            continue
        dynamic[fripple] = result.sensitivity
        print(f"  {fripple / 1e6:4.0f} MHz ripple at {result.ring_frequency / 1e6:7.2f} MHz: "
              f"{result.sensitivity:.4f} %/% (in phase {result.in_phase:+.4f}, "
              f"quadrature {result.quadrature:+.4f})", flush=True)
    if failures:
        for failure in failures:
            print(f"failed: {failure}", file=sys.stderr)
        raise SystemExit(f"bench_osc: {len(failures)} ripple runs could not be measured")
    for fripple, value in dynamic.items():
        print(f"dyn_supply_sens_{fripple / 1e6:.0f}mhz = {value:.4f}")
    print(f"dyn_supply_sens = {max(dynamic.values()):.4f}")


if __name__ == "__main__":
    main()
