"""Extracted ring at the top of its range"""

import os
import sys
from pathlib import Path

import numpy as np

from ullic import edges, extracted, rawfile, ringdeck, spice

ROOT = Path(__file__).resolve().parent.parent
IDAC = ROOT / "ip" / "idac.sp"
BAND = 7
CODE = 63

# Transient timing in seconds
# The extracted ring runs at 700 to 1100 MHz. From 15 to 35 ns a 700 MHz ring gives 14 rising
# crossings, and the bank's open units have pumped up well before the window starts.
SETTLE = 15e-9
STOP = 35e-9
MAX_STEP = 12e-12
MIN_RISES = 8
MIN_SWING = 1.0

DECK = """\
* extracted ring_core at band {band}, code {code}
.include {header}
.include {netlist}
.include {idac}
.param supply={vdd} band={band} code={code}
.option klu

""" + ringdeck.CONTROLS + """\
Vinj inj 0 0

""" + ringdeck.RING

RUN = """\
tran 10p {stop} 0 {step}
write {raw} v(op) v(on) v(vbn)
echo "ring run done"
"""


def write_deck(folder, header, netlist, vdd, stop=STOP, step=MAX_STEP):
    """Write the free-running deck and return it with the raw file it writes."""
    folder = Path(folder)
    raw = folder / "ring.raw"
    deck = folder / "ring.sp"
    runs = RUN.format(stop=stop, step=step, raw=raw)
    deck.write_text(DECK.format(header=header, netlist=netlist, idac=IDAC, vdd=vdd, band=BAND,
                                code=CODE, runs=runs))
    return deck, raw


def frequency(path, settle=SETTLE):
    """Mean frequency of the shadow's outputs over the window after settle."""
    plot = rawfile.read(path)
    time = plot["time"]
    difference = plot["v(op)"] - plot["v(on)"]
    late = time >= settle

    # Check the ring oscillates at full swing
    swing = difference[late].max() - difference[late].min()
    if swing < MIN_SWING:
        raise ValueError(f"{path}: swing {swing:.3f} V after {settle * 1e9:.0f} ns, "
                         "the ring is not oscillating")

    rises = edges.crossings(time[late], difference[late], 0.0, "rise")
    if rises.size < MIN_RISES:
        raise ValueError(f"{path}: only {rises.size} rising crossings after "
                         f"{settle * 1e9:.0f} ns, {MIN_RISES} needed")

    # Compare both halves of the window to see the ring has settled
    periods = np.diff(rises)
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[half:].mean()
    if abs(first - second) / second > 2e-3:
        raise ValueError(f"{path}: period still moving ({first:.4e} s then {second:.4e} s)")
    return (rises.size - 1) / (rises[-1] - rises[0])


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"bench_ring: missing environment {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise SystemExit(f"bench_ring: {name} {settings[name]} is not a file")
    if not IDAC.is_file():
        raise SystemExit(f"bench_ring: {IDAC} is missing")
    return settings


def main():
    extracted.require_merged("bench_ring")
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = round(float(settings["SIGNOFF_VDD"]), 4)
    print(f"ring bench at {settings['SIGNOFF_CORNER']}, {settings['SIGNOFF_TEMP']} C, {vdd} V, "
          f"band {BAND}, code {CODE}", flush=True)

    deck, raw = write_deck(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], vdd)
    if raw.exists():
        raw.unlink()
    print(f"running {STOP * 1e9:.0f} ns free-running in {deck}", flush=True)
    spice.run_spice(deck, folder / "ring.log")

    try:
        measured = frequency(raw)
    except (OSError, ValueError, KeyError, rawfile.RawfileError) as error:
        print(f"failed: {error}", file=sys.stderr)
        raise SystemExit("bench_ring: the ring's frequency could not be measured")
    print(f"f_high_mhz = {measured / 1e6:.2f}")


if __name__ == "__main__":
    main()
