"""Power-up bench"""

import os
import re
from pathlib import Path

import numpy as np

from ullic import edges, extracted, rawfile
from ullic.spice import run_spice

ROOT = Path(__file__).resolve().parent.parent
T_REF = 10e-9

# Run plan, in reference periods
# The supply reaches 90 % after 90 periods. The run goes on for the row's 150 periods after
# that, then the final window, then 40 more, so that a figure at the bound is still judged
# against a final level that the slow tail of idac's filter has reached.
RAMP_PERIODS = 100
RUN_PERIODS = 300
FINAL_PERIODS = 20

# The ring's frequency is averaged over four reference periods, because at a 100 ps step
# its value over one period wanders by about 0.5 %. Over four it still wanders by 0.2 % rms
# at 1 GHz, so the two halves of the final window may differ by up to 0.5 %.
FREQUENCY_PERIODS = 4

# Settling bounds
SETTLED = 0.01
STEADY = 0.005
MIN_SWING = 0.5

# Cells on the ring's path
# Leave out the reference path, the divider and the detector. They neither load the ring nor
# act on it while inj_en is low, yet they cost about three quarters of the run, most of it in
# the divider's flops at the ring's rate. The nets that they drove are held at their idle
# level, and each converter output gets the clock inputs and wire that it drove (about 30 fF).
CELLS = ("ring_core", "idac", "d2c")
IDLE_LEVELS = {"pulse": 0}
CLOCK_LOADS = ("clk", "clkd", "gate")

# The logic's outputs after reset, each held through 1 kohm to vdd or vss
RESET_LEVELS = {
    "b0": 0, "b1": 0, "b2": 1,
    "d0": 0, "d1": 0, "d2": 0, "d3": 0, "d4": 0, "d5": 1,
}
SUPPLIES = ("vdd", "vss")

# Controller outputs, each as the gate drive that it sets
# The swing controller's vpb rides the supply, so the loads see vdd - vpb.
PROBES = {"vbn": "v(xtop.vbn)", "vpb": "v(xtop.xring.vpb)"}
FROM_SUPPLY = ("vpb",)

# The ring is read on the shadow's outputs, which the divider converter takes
RING_OUTPUTS = ("v(xtop.dp)", "v(xtop.dn)")


def report(text):
    print(f"[powerup] {text}", flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"bench_powerup: missing environment {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise SystemExit(f"bench_powerup: {name} {settings[name]} is not a file")
    return settings


def top_ports(path):
    """The port list of the analog top, read from its .subckt line."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(r"(?im)^\.subckt\s+ullic\s+(.*)$", text)
    if not found:
        raise SystemExit(f"bench_powerup: no .subckt ullic in {path}")
    return found[1].split()


def core_top(path):
    """The analog top cut down to CELLS, as subcircuit ullic_core, and the ports that it keeps."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(r"(?ims)^\.subckt\s+ullic\s.*?$(.*?)^\.ends", text)
    if not body:
        raise SystemExit(f"bench_powerup: no .subckt ullic in {path}")
    instances = [line.split() for line in body[1].splitlines() if line[:1].lower() == "x"]
    kept = [words for words in instances if words[-1] in CELLS]
    missing = set(CELLS) - {words[-1] for words in kept}
    if missing:
        raise SystemExit(f"bench_powerup: the top has no {', '.join(sorted(missing))}")

    # Keep the top's own port order
    nets = [net for words in kept for net in words[1:-1]]
    ports = [port for port in top_ports(path) if port in nets]

    # Hold or load every net that a left-out cell drove
    lines = [f".subckt ullic_core {' '.join(ports)}", *(" ".join(words) for words in kept)]
    for net in dict.fromkeys(nets):
        if net in ports:
            continue
        if net in IDLE_LEVELS:
            rail = "vdd" if IDLE_LEVELS[net] else "vss"
            lines.append(f"r{net} {net} {rail} 1k")
        elif net in CLOCK_LOADS:
            lines.append(f"xload{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8")
        elif nets.count(net) < 2:
            raise SystemExit(f"bench_powerup: net {net} of the top is left open once "
                             f"{', '.join(CELLS)} stand alone; add it to IDLE_LEVELS or CLOCK_LOADS")
    lines.append(".ends ullic_core")
    return ports, lines


def port_lines(ports):
    """The reset level of every port of the cut-down top, by name."""
    lines = []
    for port in ports:
        if port in RESET_LEVELS:
            rail = "vdd" if RESET_LEVELS[port] else "vss"
            lines.append(f"r{port} {port} {rail} 1k")
        elif port not in SUPPLIES:
            raise SystemExit(f"bench_powerup: the top's port {port} has no level here; "
                             "add it to RESET_LEVELS in ullic/bench_powerup.py")
    return lines


def deck(settings, top):
    vdd = float(settings["SIGNOFF_VDD"])
    ramp = RAMP_PERIODS * T_REF
    stop = RUN_PERIODS * T_REF
    ports, subcircuit = core_top(top)
    lines = [
        "* Power-up from zero",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        "",
        f"* analog top, the cells on the ring's path ({top.name})",
        *subcircuit,
        "",
        "* supply ramp through 1 ohm",
        f"vsupply source 0 pwl(0 0 {ramp:.6e} {vdd})",
        "rsupply source vdd 1",
        "vground vss 0 0",
        "",
        "* logic outputs as after reset",
        *port_lines(ports),
        "",
        f"xtop {' '.join(ports)} ullic_core",
        "",
        "* A 100 ps step reads the frequency 1.6 % low against a 20 ps step, but gives the same",
        "* settling time within two reference periods at a third of the cost.",
        ".option method=trap reltol=1e-3 klu",
        f".save v(vdd) {' '.join(RING_OUTPUTS)} {' '.join(PROBES.values())}",
        f".tran 100p {stop:.6e} 0 100p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_means(time, values, start, width):
    """Mean of values over consecutive windows of the given width from start."""
    bounds = np.arange(start, time[-1] - width / 2, width)
    means = []
    for low in bounds:
        inside = (time >= low) & (time < low + width)
        means.append(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return bounds + width / 2, np.array(means)


def settle_time(centres, values, final):
    """Centre of the last window outside the settling band, or of the first if none is."""
    outside = np.flatnonzero(np.abs(values / final - 1) > SETTLED)
    if outside.size == 0:
        return centres[0]
    if outside[-1] == len(values) - 1:
        return None
    return centres[outside[-1] + 1]


def steady(values):
    half = len(values) // 2
    return abs(values[:half].mean() / values[half:].mean() - 1) < STEADY


def analyse(raw, vdd):
    time = raw["time"]
    supply = raw["v(vdd)"]
    reached = edges.crossings(time, supply, 0.9 * vdd, "rise")[0]
    final_start = time[-1] - FINAL_PERIODS * T_REF
    results = {"supply_90_ns": reached * 1e9}
    started = True

    # Controllers, averaged over each reference period
    for name, probe in PROBES.items():
        drive = supply - raw[probe] if name in FROM_SUPPLY else raw[probe]
        centres, means = window_means(time, drive, reached, T_REF)
        late = centres >= final_start
        final = means[late].mean()
        settled = settle_time(centres, means, final)
        if not steady(means[late]) or settled is None:
            report(f"{name} has not settled by the end of the run (final drive {final:.3f} V)")
            started = False
            continue
        results[f"{name}_drive_v"] = final
        results[f"{name}_settle_ns"] = (settled - reached) * 1e9
        report(f"{name} settles to a drive of {final:.4f} V, within 1 % {results[f'{name}_settle_ns']:.0f} ns "
               "after 90 % supply")

    # Ring frequency, averaged over four reference periods
    difference = raw[RING_OUTPUTS[0]] - raw[RING_OUTPUTS[1]]
    late = time >= final_start
    swing = difference[late].max() - difference[late].min()
    if swing < MIN_SWING:
        report(f"the ring is not oscillating at the end of the run (swing {swing:.3f} V)")
        return results, False
    rises = edges.crossings(time, difference, 0.0, "rise")
    rises = rises[rises >= reached]
    if rises.size < 2:
        report("the ring gave no crossings after the supply reached 90 %")
        return results, False
    periods = np.diff(rises)
    width = FREQUENCY_PERIODS * T_REF
    centres, counts = [], []
    for low in np.arange(reached, time[-1] - width / 2, width):
        inside = (rises[:-1] >= low) & (rises[:-1] < low + width)
        if inside.any():
            centres.append(low + width / 2)
            counts.append(1 / periods[inside].mean())
    centres, frequencies = np.array(centres), np.array(counts)
    final = frequencies[centres >= final_start].mean()
    settled = settle_time(centres, frequencies, final)
    if not steady(frequencies[centres >= final_start]) or settled is None:
        report(f"the ring's frequency has not settled by the end of the run (final {final / 1e6:.1f} MHz)")
        return results, False
    results["f_final_mhz"] = final / 1e6
    results["startup_ns"] = (settled - reached) * 1e9
    report(f"ring at {final / 1e6:.1f} MHz, within 1 % {results['startup_ns']:.0f} ns after 90 % supply")
    return results, started


def main():
    extracted.require_merged("bench_powerup")
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(settings["SIGNOFF_VDD"])
    report(f"{settings['SIGNOFF_CORNER']} at {vdd:g} V, {float(settings['SIGNOFF_TEMP']):g} C")

    # Ramp the supply and run
    path = folder / "powerup.sp"
    path.write_text(deck(settings, ROOT / "ip" / "ullic.sp"))
    raw = folder / "powerup.raw"
    report(f"ramping the supply over {RAMP_PERIODS} reference periods, {RUN_PERIODS} periods in all, "
           f"cells {', '.join(CELLS)}")
    run_spice(path, folder / "powerup.log", raw)

    # Judge the start
    results, started = analyse(rawfile.read(raw), vdd)
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"started = {int(started)}")


if __name__ == "__main__":
    main()
