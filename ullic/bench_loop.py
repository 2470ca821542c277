"""Closed-loop bench"""

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from ullic import edges, extracted, rawfile, spur
from ullic.spice import run_spice

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
T_REF = 1 / F_REF
CELLS = ["refbuf", "pulsegen", "ring_core", "idac", "d2c", "spine_buf", "div678", "div2", "bbpd"]
RATIO_BITS = {6: (0, 0), 7: (1, 0), 8: (0, 1)}

# Run plan, in reference periods
# The run stops at its cap whether or not it has settled. The first pulses pull the
# ring in from a sixteenth of a period behind, the trend window then shows that the
# correction has stopped moving, and the judged window follows it.
FIRST_PULSE = 5
PULL_IN_PERIODS = 3
START_LAG = 1 / 16
TREND_PERIODS = 32
JUDGED_PERIODS = 32
LOOP_PERIODS = PULL_IN_PERIODS + TREND_PERIODS + JUDGED_PERIODS

# Lock bounds, as shares of an output period
SLIP_LIMIT = 0.25
CORRECTION_LIMIT = 0.03
TREND_LIMIT = 0.01

# Fewest periods of the judged window in which the detector must give each decision
# A detector held on one side walks the code at the fine step, so the correction still
# grows at about 10 ps a period every 64 periods while the trend test passes.
BALANCE_SHARE = 1 / 8

# Gear of the locked preset: 2 is 1/64 LSB a period, shifted to 1/256 LSB after four toggles
LOCKED_GEAR = 2

# Reference periods in each step of the printed code trajectory
TRAJECTORY_PERIODS = 8

# Frequency step after the judged window, for the comparison with the model
# A run takes the step only with ULLIC_LOOP_STEP=1 (make agreement). The step's 64 periods and
# the model's block runs beside them cost about 20 core-minutes, which CI's 2-core budget
# can't take yet.
STEP = 1e-3
STEP_PERIODS = 64
FRACTION_ADDRESS = 0xB

# Logic interface: drivers for the timed outputs, a source resistance for the codes
TIMED_OUTPUTS = ("sync", "inj_en", "en")
CODE_RESISTANCE = 1000

SPINE_LOAD = "x{name} {node} vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8"


def report(text):
    print(f"[loop] {text}", flush=True)


class Setting:
    def __init__(self, args):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.ratio = int(float(os.environ.get("SIGNOFF_RATIO", args.ratio)))
        if self.ratio not in RATIO_BITS:
            raise SystemExit(f"ratio {self.ratio} is not one of 6, 7, 8")
        self.behavioural = [name for name in (args.behavioural or "").split(",") if name]
        for name in self.behavioural:
            if name not in CELLS:
                raise SystemExit(f"{name} is not a leaf cell")
        self.plot = not args.no_plot
        self.step = args.step or os.environ.get("ULLIC_LOOP_STEP") == "1"


def cells_text(setting):
    """The leaf cells to simulate, with any behavioural stand-ins swapped in."""
    text = setting.netlist.read_text()
    for name in setting.behavioural:
        pattern = re.compile(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?")
        text = pattern.sub("", text)
        text += "\n" + (ROOT / "benches" / "behavioural" / f"{name}.sp").read_text()
    path = setting.folder / "loop_cells.spice"
    path.write_text(text)
    return path


def code_bits(prefix, value, width):
    return [(f"{prefix}{bit}", (value >> bit) & 1) for bit in range(width)]


# Free-running ring

def kick(setting, path):
    """Start the ring from unbalanced outputs. The behavioural ring kicks itself."""
    if "ring_core" in setting.behavioural:
        return []

    # Hold clkd low in the DC solution: with clkd high the divider's flops are transparent
    # around the Johnson loop, and the operating point does not converge. The shadow
    # starts where stage 4, which drives the same stage, starts.
    return [f".ic v({path}xring.op)=0.45 v({path}xring.on)={setting.vdd} "
            f"v({path}dp)=0.45 v({path}dn)={setting.vdd}"]


def filter_probe(setting, path=""):
    """The node of idac's second pole, whose level sets the ring's tuning current."""
    return "" if "idac" in setting.behavioural else f"v({path}xidac.m2)"


def filter_level(setting, name, index):
    """The mean level of idac's second pole after the start-up transient."""
    raw = rawfile.read(setting.folder / f"{name}{index}.raw")
    late = raw["time"] > 15e-9
    return float(np.mean(raw[filter_probe(setting)][late]))


def free_run_deck(setting, cells, points, stop_ns, name):
    """A deck that runs the ring, its DAC and its converter at each (band, code) point."""
    vdd = setting.vdd
    lines = [
        "* Free-running ring at chosen codes",
        f".include {setting.header}",
        f".include {cells}",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vinj pulse vss 0",
        "vb0 b0 vss 0", "vb1 b1 vss 0", "vb2 b2 vss 0",
        *[f"vd{bit} d{bit} vss 0" for bit in range(6)],
        "xring pulse b0 b1 b2 itune vbn dp dn cp cn gate vdd vss ring_core",
        "xidac d0 d1 d2 d3 d4 d5 vbn itune vdd vss idac",
        "xd2cdiv dp dn clkd vdd vss d2c",
        "cgate gate vss 5f",
        "xd2cout cp cn clk vdd vss d2c",
        "cclkd clkd vss 10f",
        "cclk clk vss 10f",
        *kick(setting, ""),
        ".option method=trap",
        ".control",
        "set noaskquit",
    ]
    for index, (band, code) in enumerate(points):
        for bit_name, level in code_bits("b", band, 3) + code_bits("d", code, 6):
            lines.append(f"alter v{bit_name} dc = {vdd if level else 0}")
        lines += [f"tran 5p {stop_ns}n 0 20p", f"write {name}{index}.raw v(dp) v(dn) {filter_probe(setting)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def free_running(setting, cells, points, name, stop_ns=45):
    """Free-running frequency at each point, from the crossings after the start-up transient."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(free_run_deck(setting, cells, points, stop_ns, name))
    run_spice(deck, setting.folder / f"{name}.log")
    found = []
    for index, (band, code) in enumerate(points):
        raw = rawfile.read(setting.folder / f"{name}{index}.raw")
        rising = edges.crossings(raw["time"], raw["v(dp)"] - raw["v(dn)"], 0.0, "rise")
        rising = rising[rising > 15e-9]
        if len(rising) < 10:
            raise SystemExit(f"the ring did not oscillate at band {band}, code {code}")
        found.append((len(rising) - 1) / (rising[-1] - rising[0]))
    return found


def phase_probe(setting, cells, band, code, fraction, stop):
    """Crossing times of the free-running ring from the same start as the loop run.

    The loop's ring runs at the dithered code's mean from the start, so the crossings of the
    two codes around it are interpolated.
    """
    free_running(setting, cells, [(band, code), (band, code + 1)], "phase", stop * 1e9)
    found = []
    for index in (0, 1):
        raw = rawfile.read(setting.folder / f"phase{index}.raw")
        found.append(edges.crossings(raw["time"], raw["v(dp)"] - raw["v(dn)"], 0.0, "rise"))
    count = min(len(found[0]), len(found[1]))
    return found[0][:count] + fraction / 256 * (found[1][:count] - found[0][:count])


def calibrate(setting, cells):
    """Pick the band and code nearest the target, as the band search and DAC set will."""
    target = setting.ratio * F_REF
    report(f"calibrating the free-running ring for {target / 1e6:.0f} MHz")
    measured = {}

    def middle(band):
        if band not in measured:
            (measured[band],) = free_running(setting, cells, [(band, 32)], f"band{band}")
            report(f"band {band} code 32: {measured[band] / 1e6:.1f} MHz")
        return measured[band]

    # Bracket the target in three binary steps, then take the nearer band
    low, high = 0, 7
    while high - low > 1:
        half = (low + high) // 2
        if middle(half) > target:
            high = half
        else:
            low = half
    band = min((low, high), key=lambda candidate: abs(middle(candidate) - target))

    # Set the code from the slope towards the target, then correct it once from a probe
    end_code = 63 if target > middle(band) else 0
    (end,) = free_running(setting, cells, [(band, end_code)], "end")
    slope = (end - middle(band)) / (end_code - 32)
    guess = int(np.clip(round(32 + (target - middle(band)) / slope), 0, 63))
    (probe,) = free_running(setting, cells, [(band, guess)], "probe")
    estimate = float(np.clip(guess + (target - probe) / slope, 0, 62.999))

    # Interpolate between the two codes around the estimate for the fraction
    code = int(np.floor(estimate))
    below, above = free_running(setting, cells, [(band, code), (band, code + 1)], "fraction")
    share = float(np.clip((target - below) / (above - below), 0, 255 / 256))
    fraction = int(round(share * 256)) if share * 256 < 255.5 else 255
    report(f"preset band {band}, code {code} + {fraction}/256 "
           f"(codes {code} and {code + 1} give {below / 1e6:.2f} and {above / 1e6:.2f} MHz)")

    # Preset idac's filter at the level that the dithered code will hold
    level = None
    if filter_probe(setting):
        low, high = filter_level(setting, "fraction", 0), filter_level(setting, "fraction", 1)
        level = low + fraction / 256 * (high - low)
        report(f"idac filter preset {level:.4f} V (codes {code} and {code + 1}: {low:.4f} and {high:.4f} V)")
    return band, code, fraction, level


def pulse_delay(setting, cells):
    """Delay from the reference source's edge to the centre of the injection pulse."""
    vdd = setting.vdd
    deck = setting.folder / "pulse.sp"
    deck.write_text("\n".join([
        "* Reference to pulse delay",
        f".include {setting.header}",
        f".include {cells}",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vref source vss pulse(0 {vdd} 1n 200p 200p 4.8n 10n)",
        "rsource source ref_in 50",
        f"vwin win vss {vdd}",
        f"ven inj_en vss {vdd}",
        f"vt2 t2 vss {vdd}", "vt1 t1 vss 0", "vt0 t0 vss 0",
        "xrefbuf ref_in ref vdd vss refbuf",
        "xpulsegen ref win inj_en t0 t1 t2 vss pulse refd hit vdd vss pulsegen",
        "xload pulse vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5",
        ".option method=trap",
        ".control",
        "tran 2p 25n 0 10p",
        f"meas tran rise when v(pulse)={vdd / 2} rise=2",
        f"meas tran fall when v(pulse)={vdd / 2} fall=2",
        "print rise fall",
        ".endc",
        ".end",
    ]) + "\n")
    text = run_spice(deck, setting.folder / "pulse.log")
    rise = re.search(r"(?m)^rise\s*=\s*(\S+)", text)
    fall = re.search(r"(?m)^fall\s*=\s*(\S+)", text)
    if not rise or not fall:
        raise SystemExit("the pulse generator gave no pulse")
    return (float(rise[1]) + float(fall[1])) / 2 - 11.1e-9


# Closed loop

OUTPUTS = ["inj_en", "sync", "r1", "r0", "b2", "b1", "b0", "d5", "d4", "d3", "d2", "d1", "d0", "en", "t2", "t1", "t0",
           *[f"rdata{bit}" for bit in range(7, -1, -1)]]
INPUTS = ["ref", "rst_n", "early", "cnt", "hit", "we", *[f"addr{bit}" for bit in (3, 2, 1, 0)],
          *[f"wdata{bit}" for bit in range(7, -1, -1)]]
ANALOG_INPUTS = ["early", "cnt", "hit"]

# Kit inverters for the logic's drivers and input loads
LOGIC_CELLS = """\
.subckt logic_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_inverter
.subckt logic_buffer a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends logic_buffer
"""


def preset_levels(setting, band, code):
    """The logic's outputs in reset, which the DC solution must already see."""
    r0, r1 = RATIO_BITS[setting.ratio]
    levels = {"r0": r0, "r1": r1, "t2": 1}
    levels.update(code_bits("b", band, 3))
    levels.update(code_bits("d", code, 6))
    return levels


def compile_logic(setting, band, code, fraction):
    """Build the logic for a run that leaves reset in lock at the preset codes."""
    r0, r1 = RATIO_BITS[setting.ratio]
    levels = preset_levels(setting, band, code)
    invert = sum(1 << (len(OUTPUTS) - 1 - index) for index, name in enumerate(OUTPUTS) if levels.get(name))
    target = setting.folder / "ullic_ctrl.vvp"
    top = "ullic_ctrl_cosim"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top,
               f"-P{top}.RATIO_PRESET={r1 * 2 + r0}", f"-P{top}.BAND_PRESET={band}",
               f"-P{top}.CODE_PRESET={code}", f"-P{top}.FRACTION_PRESET={fraction}", f"-P{top}.START_LOCKED=1", f"-P{top}.LOCKED_GEAR={LOCKED_GEAR}",
               f"-P{top}.OUTPUT_INVERT={invert}",
               str(ROOT / "rtl" / "ullic_ctrl.sv"), str(ROOT / "rtl" / "ullic_ctrl_cosim.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed: {done.stderr.strip()}")
    return target, levels


def reference_source(setting, ref_delay, stop):
    """The reference, with its frequency stepped by STEP after the judged window when asked."""
    vdd = setting.vdd
    if not setting.step:
        return f"vref source vss pulse(0 {vdd} {ref_delay:.6e} 200p 200p 4.8n 10n)"
    points, edge, period, index = [], ref_delay, T_REF, 0
    while edge < stop:
        high = 4.8e-9 * period / T_REF
        points += [(edge, 0), (edge + 200e-12, vdd), (edge + 200e-12 + high, vdd), (edge + 400e-12 + high, 0)]
        index += 1
        if index == FIRST_PULSE + LOOP_PERIODS:
            period = T_REF / (1 + STEP)
        edge += period
    return "vref source vss pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def driven(names):
    """The node each logic output bridge drives: rdata is left bare, the rest meet a driver."""
    return [name if name.startswith("rdata") else f"{name}_logic" for name in names]


def loop_deck(setting, cells, logic, levels, ref_delay, stop, filter_preset=None):
    vdd = setting.vdd
    t_out = T_REF / setting.ratio
    inputs = [f"l_{name}" for name in INPUTS]
    outputs = [f"l_{name}" for name in OUTPUTS]
    straight = [name for name in OUTPUTS if not levels.get(name)]
    inverted = [name for name in OUTPUTS if levels.get(name)]
    lines = [
        "* Closed loop",
        f".include {setting.header}",
        f".include {cells}",
        f".include {ROOT / 'ip' / 'ullic.sp'}",
        "",
        "* supplies",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* reference through 50 ohm, 200 ps edges",
        reference_source(setting, ref_delay, stop),
        "rsource source ref_in 50",
        "",
        "* reset, released between reference edges",
        f"vreset rst_n vss pwl(0 0 {ref_delay + 5e-9:.6e} 0 {ref_delay + 5.2e-9:.6e} {vdd})",
        "",
        "* register bus, reading the accumulator's fraction throughout",
        "vwe we vss 0",
        *[f"vaddr{bit} addr{bit} vss {vdd if FRACTION_ADDRESS >> bit & 1 else 0}" for bit in range(4)],
        *[f"vwdata{bit} wdata{bit} vss 0" for bit in range(8)],
        "",
        "* analog top and spine load",
        "xtop ref_in ref early cnt hit clk_out b0 b1 b2 d0 d1 d2 d3 d4 d5 r0 r1 sync inj_en en t0 t1 t2 vdd vss ullic",
        SPINE_LOAD.format(name="spine", node="clk_out"),
        "",
        "* logic drivers and input loads",
        LOGIC_CELLS,
        f"vlogic vdd_logic 0 {vdd}",
        *[f"xdrive_{name} {name}_logic {name} vdd_logic vss logic_buffer" for name in TIMED_OUTPUTS],
        *[f"rdrive_{name} {name}_logic {name} {CODE_RESISTANCE}" for name in OUTPUTS
          if name not in TIMED_OUTPUTS and not name.startswith("rdata")],
        *[f"xload_{name} {name} {name}_load vdd_logic vss logic_inverter" for name in ANALOG_INPUTS],
        "",
        "* logic",
        "* Outputs whose reset value is 1 leave the logic inverted and are inverted again by their",
        "* bridge, so the DC solution, which sees every digital output at 0, starts from the presets.",
        f".model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        f".model logic_out_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)",
        f".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=100p)",
        f"ain [{' '.join(INPUTS)}] [{' '.join(inputs)}] logic_in",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
        f"aout [{' '.join('l_' + name for name in straight)}] [{' '.join(driven(straight))}] logic_out",
        f"aoutn [{' '.join('l_' + name for name in inverted)}] [{' '.join(driven(inverted))}] logic_out_inverted",
        *[f"rdummy{bit} rdata{bit} vss 1meg" for bit in range(8)],
        "",
        "* ring start, as in the phase probe, with idac's filter at the dithered code's mean",
        *kick(setting, "xtop."),
        *([] if filter_preset is None else
          [f".ic v(xtop.xidac.m1)={filter_preset:.5f} v(xtop.xidac.m2)={filter_preset:.5f}"]),
        ".option method=trap klu",
        f".save v(ref) v(clk_out) v(xtop.dp) v(xtop.dn) v(xtop.pulse) v(xtop.div) v(xtop.refd) v(early) "
        "v(hit) v(en) v(xtop.gate) v(xtop.win) v(sync) v(inj_en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vsupply) "
        + " ".join(f"v(rdata{bit})" for bit in range(8)),
        f".tran 5p {stop:.6e} 0 {t_out / 50:.3e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class NoLock(Exception):
    """The run ended without the injection holding the ring."""


def nearest(times, targets):
    """For each target, the time in times nearest to it."""
    index = np.clip(np.searchsorted(times, targets), 1, len(times) - 1)
    before, after = times[index - 1], times[index]
    return np.where(np.abs(before - targets) <= np.abs(after - targets), before, after)


def analyse(setting, raw):
    vdd, ratio = setting.vdd, setting.ratio
    t_out = T_REF / ratio
    time = raw["time"]
    refs = edges.crossings(time, raw["v(ref)"], vdd / 2, "rise")
    ring = edges.crossings(time, raw["v(xtop.dp)"] - raw["v(xtop.dn)"], 0.0, "rise")
    if raw["v(xtop.pulse)"].max() < vdd / 2:
        raise NoLock("no injection pulse reached the ring")
    rises = edges.crossings(time, raw["v(xtop.pulse)"], vdd / 2, "rise")
    falls = edges.crossings(time, raw["v(xtop.pulse)"], vdd / 2, "fall")
    falls = falls[falls > rises[0]][:len(rises)]
    pulses = (rises[:len(falls)] + falls) / 2
    refds = edges.crossings(time, raw["v(xtop.refd)"], vdd / 2, "rise")
    divs = edges.crossings(time, raw["v(xtop.div)"], vdd / 2, "rise")
    outs = edges.crossings(time, raw["v(clk_out)"], vdd / 2, "rise")
    out_falls = edges.crossings(time, raw["v(clk_out)"], vdd / 2, "fall")
    if len(refs) < JUDGED_PERIODS + 2:
        raise SystemExit(f"the run gave {len(refs)} reference edges, too few to judge")
    if len(pulses) < JUDGED_PERIODS:
        raise NoLock(f"only {len(pulses)} pulses reached the ring")

    # Find the pulses that reached the switch, from the ring's gate flag
    gates = edges.crossings(time, raw["v(xtop.gate)"], vdd / 2, "rise")
    passed = np.array([np.any(np.abs(gates - pulse) < 0.5 * t_out) for pulse in pulses])
    first_passed = int(np.flatnonzero(passed)[0]) if passed.any() else -1

    # Read hit where the logic samples it, at the reference edge after each pulse
    hit_missed = 0
    if first_passed >= 0:
        for pulse in pulses[first_passed:]:
            following = refs[refs > pulse + T_REF / 4]
            if following.size:
                level = raw["v(hit)"][np.searchsorted(time, following[0] - 1e-9)]
                hit_missed += int(level < vdd / 2)

    # Initial error, from the free-running crossings before the first pulse
    before = ring[ring < pulses[0] - 0.5 * t_out][-6:]
    period = np.mean(np.diff(before))
    predicted = before[-1] + period * np.round((pulses[0] - before[-1]) / period)
    initial = (predicted - pulses[0]) / period * 360

    # Detector error and correction of every reference period
    slips = nearest(divs, refds) - refds
    corrections = []
    for start, end in zip(pulses[:-1], pulses[1:]):
        inside = ring[(ring > start - 0.5 * t_out) & (ring < end + 0.5 * t_out)]
        corrections.append(ratio * np.median(np.diff(inside)) - (end - start))
    corrections = np.array(corrections)

    # Split the run into its trend and judged windows, which end at the step if there is one
    last = len(refs) - 1 - (STEP_PERIODS if setting.step else 0)
    window = refs[last - JUDGED_PERIODS], refs[last]
    trend_window = refs[last - JUDGED_PERIODS - TREND_PERIODS], window[0]
    starts = pulses[:-1]
    judged_slips = slips[(refds >= window[0]) & (refds < window[1])]
    judged_corrections = corrections[(starts >= window[0]) & (starts < window[1])]
    trend_corrections = corrections[(starts >= trend_window[0]) & (starts < trend_window[1])]

    # Test settling: the fitted drift of the correction across the trend window
    if len(trend_corrections) >= TREND_PERIODS - 1:
        slope = np.polyfit(np.arange(len(trend_corrections)), trend_corrections, 1)[0]
        trend = abs(slope) * TREND_PERIODS
    else:
        trend = np.inf
    settled = trend < TREND_LIMIT * t_out

    # Read lock from the logic: en follows lock and never reopens once cleared
    en_high = raw["v(en)"] > vdd / 2
    opened = time[np.flatnonzero(en_high)[0]] if en_high.any() else np.inf
    after_open = time >= opened
    lock_held = bool(en_high.any() and en_high[after_open & (time <= window[1])].all() and opened < window[0])

    # A period with no pulse has no correction, so it counts as out of lock
    complete = len(judged_slips) >= JUDGED_PERIODS - 1 and len(judged_corrections) >= JUDGED_PERIODS - 1
    slip_ok = np.abs(judged_slips) < SLIP_LIMIT * t_out
    correction_ok = np.abs(judged_corrections) < CORRECTION_LIMIT * t_out
    # Read each decision half a period after its refd edge
    judged_refds = refds[(refds >= window[0]) & (refds < window[1] - T_REF / 2)]
    decisions = raw["v(early)"][np.searchsorted(time, judged_refds + T_REF / 2)] > vdd / 2
    early_share = float(np.mean(decisions)) if len(decisions) else 0.0
    balanced = min(early_share, 1 - early_share) >= BALANCE_SHARE
    locked = bool(settled and balanced and lock_held and complete and slip_ok.all() and correction_ok.all())
    if not len(judged_corrections):
        judged_corrections = np.array([np.nan])

    # Lock time: the first pulse after which every period passes
    good = (np.abs(nearest(refds, starts) - nearest(divs, starts)) < SLIP_LIMIT * t_out) & \
        (np.abs(corrections) < CORRECTION_LIMIT * t_out)
    failing = np.flatnonzero(~good)
    settle = pulses[failing[-1] + 1] if failing.size else pulses[0]

    # Spur and power over the judged window
    judged_outs = outs[(outs >= window[0]) & (outs < window[1])]
    if len(judged_outs) < JUDGED_PERIODS * ratio // 2:
        raise NoLock(f"clk_out gave {len(judged_outs)} edges in the judged window, "
                     f"because the logic cleared lock {(opened_last_fall(time, en_high) or 0) * 1e9:.0f} ns into the run")
    spur_dbc = spur.waveform_spur_dbc(outs, out_falls, window, F_REF, ratio)
    rising_ps, falling_ps = spur.edge_displacements_ps(outs, out_falls, window, F_REF, ratio)

    # Read the rising edges alone for the side figure
    # The rising-edge reading needs the edge that closes the window's last output period.
    closing = outs[outs >= window[1]]
    if not closing.size:
        raise NoLock("clk_out gave no rising edge after the judged window")
    spur_rising_dbc = spur.reference_spur_dbc(np.append(judged_outs, closing[0]), F_REF, ratio)
    inside = (time >= window[0]) & (time <= window[1])
    power = -np.trapezoid(raw["i(vsupply)"][inside], time[inside]) / (window[1] - window[0]) * vdd

    return {
        "locked": int(locked), "spur_dbc": spur_dbc, "power_mw": power * 1e3,
        "spur_rising_dbc": spur_rising_dbc, "rising_ps": rising_ps, "falling_ps": falling_ps,
        "trend_ps": trend * 1e12, "settled": int(settled), "lock_held": int(lock_held),
        "early_share": early_share, "balanced": int(balanced),
        "initial_phase_deg": initial, "lock_ns": (settle - pulses[0]) * 1e9,
        "first_passed": first_passed, "passed": int(np.count_nonzero(passed)), "pulses": len(pulses),
        "hit_missed": hit_missed,
        "slip_max_ps": np.max(np.abs(judged_slips)) * 1e12, "slip_mean_ps": np.mean(judged_slips) * 1e12,
        "correction_max_ps": np.max(np.abs(judged_corrections)) * 1e12,
        "correction_mean_ps": np.mean(judged_corrections) * 1e12,
        "refs": refs, "last": last,
        "series": {"time": starts, "corrections": corrections, "slip_time": refds, "slips": slips,
                   "window": window, "trend_window": trend_window, "pulses": pulses, "crossings": ring},
    }


def opened_last_fall(time, high):
    """The time at which a logic level last fell, or None if it never fell."""
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    return time[falls[-1] + 1] if falls.size else None


def accumulator_path(raw, vdd, refs, start):
    """The accumulator in LSB at each reference period, from the fraction register and its preset.

    rdata reads 0 in reset, so the path starts at the first period after the sync. The
    fraction moves by a few 1/256 steps a period at most, so its wraps are unwrapped.
    """
    index = np.searchsorted(raw["time"], refs[:-1] + T_REF / 2)
    fraction = sum((raw[f"v(rdata{bit})"][index] > vdd / 2).astype(int) << bit for bit in range(8))
    first = FIRST_PULSE
    steps = (np.diff(fraction[first:]) + 128) % 256 - 128
    offset = ((fraction[first] - round((start % 1) * 256)) + 128) % 256 - 128
    path = start + (offset + np.concatenate([[0], np.cumsum(steps)])) / 256
    return np.concatenate([np.full(first, path[0]), path])


def measure_model(setting):
    """Start the model bench's block runs beside the loop run, for the step comparison."""
    from concurrent.futures import ThreadPoolExecutor

    from ullic import bench_model

    bench = bench_model.Bench(dict(os.environ, SIGNOFF_DIR=str(setting.folder / "model")))
    pool = ThreadPoolExecutor(1)
    future = pool.submit(bench.measure)
    pool.shutdown(wait=False)
    return future


def compare_with_model(setting, raw, result, band, code, fraction, table):
    """Agreement of the model with the transistors after the reference frequency step, in %.

    The model starts from the transistors' state at the first pulse after the step: the
    accumulator, the shadow's phase against that pulse, and the ring's free-running frequency,
    which the mean correction of the four periods before the step gives (the model's ring is
    detuned to it). Both loops then run STEP_PERIODS periods, and two paths are compared in DAC
    LSBs: the accumulator's move, and the per-period correction (N ring periods less the
    reference period), read as the frequency error that the injection removes. The figure is
    the larger of the mean absolute difference of the accumulator paths and the difference of
    the mean corrections, over the step's own expected response, STEP in LSBs at the lock code.
    """
    from ullic import model

    params = model.from_table(table)
    refs, last = result["refs"], result["last"]
    ratio = setting.ratio
    series = result["series"]
    period_after = T_REF / (1 + STEP)

    # Transistor paths from the first pulse after the step
    after = (series["time"] >= refs[last]) & (series["time"] < refs[last] + STEP_PERIODS * period_after)
    before = np.flatnonzero(series["time"] < refs[last])[-4:]
    measured_correction = series["corrections"][after][:STEP_PERIODS]
    path = accumulator_path(raw, setting.vdd, refs, code + fraction / 256)
    start = path[last]
    measured_accumulator = path[last:last + STEP_PERIODS] - start

    # Shadow's lead on the first pulse after the step, and the ring's frequency before it
    pulse = series["pulses"][series["pulses"] >= refs[last]][0]
    crossings = series["crossings"]
    lead = pulse - crossings[np.argmin(np.abs(crossings - pulse))]
    free = ratio / (T_REF + float(np.mean(series["corrections"][before])))

    # Size the expected response from the model's own DAC gain at the lock code
    whole = int(np.floor(start))
    own = params.for_ratio(ratio)
    lsb = (own.free_running(band, whole + 1) - own.free_running(band, whole)) / own.free_running(band, whole)
    expected = STEP / lsb

    # Run the model from the same state
    loop = model.start_locked(params, ratio, band, whole, int(round((start - whole) * 256)), error=lead)
    loop.plant.detune = free / own.free_running(band, start) - 1
    loop.plant.reference_scale = 1 + STEP
    run = loop.run(STEP_PERIODS)
    model_correction = ratio / np.asarray(run.frequencies) - period_after
    model_accumulator = np.asarray(run.accumulators) - run.accumulators[0]

    # Compare both paths in LSBs
    count = min(len(measured_correction), len(model_correction), len(measured_accumulator))
    to_lsb = 1 / (T_REF * lsb)
    walk = float(np.mean(np.abs(measured_accumulator[:count] - model_accumulator[:count]))) / expected
    area = abs(float(np.mean(measured_correction[:count] - model_correction[:count]))) * to_lsb / expected
    report(f"step of {STEP * 100:g} % is {expected:.3f} LSB at code {whole} ({lsb * 100:.3f} % a code); model "
           f"started {lead * 1e12:+.1f} ps ahead of the pulse and detuned {loop.plant.detune * 100:+.3f} % to the "
           f"transistors' {free / 1e6:.2f} MHz")
    report(f"over {count} periods after the step: accumulator {measured_accumulator[count - 1]:+.3f} LSB "
           f"(model {model_accumulator[count - 1]:+.3f}), mean correction "
           f"{np.mean(measured_correction[:count]) * 1e12:+.2f} ps (model {np.mean(model_correction[:count]) * 1e12:+.2f} ps)")
    for index in range(0, count, 8):
        report(f"  period {index:2d}: accumulator {measured_accumulator[index]:+.3f} LSB "
               f"(model {model_accumulator[index]:+.3f}), correction {measured_correction[index] * 1e12:+6.2f} ps "
               f"(model {model_correction[index] * 1e12:+6.2f} ps)")
    report(f"accumulator paths differ by {walk * 100:.1f} % and mean corrections by {area * 100:.1f} % "
           f"of the expected response")
    return 100 * max(walk, area)


def decoded_code(raw, vdd, times):
    """The DAC code in the middle of each reference period, away from its bit edges."""
    index = np.searchsorted(raw["time"], times + T_REF / 2)
    index = index[index < len(raw["time"])]
    return sum((raw[f"v(d{bit})"][index] > vdd / 2).astype(int) << bit for bit in range(6))


def trajectory(raw, vdd, result, start):
    """Accumulator, mean DAC code, early share and correction over each group of reference periods."""
    refs, corrections = result["refs"], result["series"]["corrections"]
    path = accumulator_path(raw, vdd, refs, start)
    rows = []
    for first in range(FIRST_PULSE, len(refs) - 1, TRAJECTORY_PERIODS):
        last = min(first + TRAJECTORY_PERIODS, len(refs) - 1)
        middles = refs[first:last]
        codes = decoded_code(raw, vdd, middles)
        index = np.searchsorted(raw["time"], middles + T_REF / 2)
        early = raw["v(early)"][index[index < len(raw["time"])]] > vdd / 2
        shares = corrections[first - FIRST_PULSE:last - FIRST_PULSE]
        rows.append((first - FIRST_PULSE + 1, last - FIRST_PULSE, float(path[last - 1]), float(np.mean(codes)),
                     float(np.mean(early)), float(np.mean(shares)) if len(shares) else np.nan))
    return rows


def draw(setting, raw, result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    series = result["series"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    start = series["time"][0]
    after = series["slip_time"] >= start
    axes[0].plot(series["slip_time"][after] * 1e6, series["slips"][after] * 1e12, ".", markersize=3)
    axes[0].set_ylabel("div - refd (ps)")
    axes[1].plot(series["time"] * 1e6, series["corrections"] * 1e12, ".", markersize=3)
    axes[1].set_ylabel("correction (ps)")
    codes = decoded_code(raw, setting.vdd, series["time"])
    axes[2].step(series["time"][:len(codes)] * 1e6, codes, where="post", linewidth=0.8)
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.axvspan(series["trend_window"][0] * 1e6, series["trend_window"][1] * 1e6, color="0.95")
        axis.axvspan(series["window"][0] * 1e6, series["window"][1] * 1e6, color="0.85")
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Lock transient, ratio {setting.ratio}, {setting.corner} "
                    f"({setting.vdd:g} V, {setting.temp:g} C), schematic")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def run_loop(setting):
    setting.folder.mkdir(parents=True, exist_ok=True)
    cells = cells_text(setting)
    if setting.behavioural:
        report(f"behavioural stand-ins: {', '.join(setting.behavioural)}")
    band, code, fraction, filter_preset = calibrate(setting, cells)

    # Place the first injected pulse a sixteenth of a period before a rising shadow crossing
    t_out = T_REF / setting.ratio
    first_ref = FIRST_PULSE * T_REF + 100e-12
    crossings = phase_probe(setting, cells, band, code, fraction, first_ref + 10e-9)
    period = np.mean(np.diff(crossings[-20:]))
    pulse_offset = pulse_delay(setting, cells)
    wanted = crossings[-1] + period * np.ceil((first_ref - crossings[-1]) / period)
    ref_delay = (wanted - START_LAG * period - pulse_offset - first_ref) % period
    ref_delay += period * np.ceil((0.5e-9 - ref_delay) / period)
    report(f"free-running period {period * 1e12:.1f} ps against {t_out * 1e12:.1f} ps")
    report(f"pulse centre {pulse_offset * 1e12:.0f} ps after the reference edge; reference delayed {ref_delay * 1e12:.0f} ps")

    # Run the loop, with the model's block runs beside it when the step is taken
    model_runs = measure_model(setting) if setting.step else None
    logic, levels = compile_logic(setting, band, code, fraction)
    stop = ref_delay + (FIRST_PULSE + LOOP_PERIODS + (STEP_PERIODS if setting.step else 0)) * T_REF
    deck = setting.folder / "loop.sp"
    deck.write_text(loop_deck(setting, cells, logic, levels, ref_delay, stop, filter_preset))
    periods = FIRST_PULSE + LOOP_PERIODS + (STEP_PERIODS if setting.step else 0)
    report(f"closed loop for {periods} reference periods" + (f", the last {STEP_PERIODS} after a {STEP * 100:g} % step" if setting.step else ""))
    run_spice(deck, setting.folder / "loop.log", setting.folder / "loop.raw")
    raw = rawfile.read(setting.folder / "loop.raw")
    try:
        result = analyse(setting, raw)
    except NoLock as why:
        report(f"not locked: {why}; the spur is not measured")
        print(f"band = {band}")
        print(f"preset_code = {code}")
        print(f"preset_fraction = {fraction}")
        print("locked = 0")
        return None
    if setting.plot:
        draw(setting, raw, result, setting.folder / "lock.png")

    report(f"initial phase {result['initial_phase_deg']:.0f} degrees, settled {result['lock_ns']:.0f} ns after the first pulse")
    if result["first_passed"] >= 0:
        report(f"first pulse through the ring's window in period {result['first_passed'] + 1} of injection, "
               f"{result['passed']} of {result['pulses']} pulses passed, hit low after {result['hit_missed']} of them")
    else:
        report(f"none of {result['pulses']} pulses passed the ring's window")
    report(f"detector error in the judged window: mean {result['slip_mean_ps']:.1f} ps, worst {result['slip_max_ps']:.1f} ps")
    report(f"per-period correction: mean {result['correction_mean_ps']:.1f} ps, worst {result['correction_max_ps']:.1f} ps")
    report(f"correction trend over the {TREND_PERIODS} periods before the judged window: {result['trend_ps']:.1f} ps "
           f"(settled below {TREND_LIMIT * T_REF / setting.ratio * 1e12:.1f} ps: {'yes' if result['settled'] else 'no'})")
    report(f"detector early in {result['early_share'] * 100:.0f} % of the judged periods "
           f"(both decisions in at least {BALANCE_SHARE * 100:.1f} %: {'yes' if result['balanced'] else 'no'})")
    report(f"lock from the logic held through the run: {'yes' if result['lock_held'] else 'no'}")

    # Print clk_out's edges against an ideal clock, by position after the reference edge
    for kind in ("rising", "falling"):
        shifts = " ".join(f"{value:+.1f}" for value in result[f"{kind}_ps"])
        report(f"clk_out {kind} edges from an ideal clock over the judged window, "
               f"positions 0 to {setting.ratio - 1} after the reference edge: {shifts} ps")

    # Print the loop's path from the first pulse
    report(f"path from the first pulse, {TRAJECTORY_PERIODS} periods a line, preset at gear {LOCKED_GEAR}:")
    for first, last, accumulator, mean_code, early, correction in trajectory(raw, setting.vdd, result,
                                                                            code + fraction / 256):
        report(f"  periods {first:2d} to {last:2d}: accumulator {accumulator:7.3f} LSB, mean code {mean_code:6.3f}, "
               f"early {early * 100:3.0f} %, correction {correction * 1e12:+6.1f} ps")
    print(f"band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_fraction = {fraction}")
    print(f"trend_ps = {result['trend_ps']:.2f}")
    print(f"settled = {result['settled']}")
    print(f"balanced = {result['balanced']}")
    print(f"lock_held = {result['lock_held']}")
    print(f"locked = {result['locked']}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"spur_rising_dbc = {result['spur_rising_dbc']:.2f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"lock_ns = {result['lock_ns']:.1f}")
    print(f"first_pulse_period = {result['first_passed'] + 1}")
    print(f"hit_missed = {result['hit_missed']}")
    if setting.step:
        report("waiting for the model bench's block runs")
        table = model_runs.result()
        print(f"model_err_pct = {compare_with_model(setting, raw, result, band, code, fraction, table):.2f}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ullic closed-loop bench")
    parser.add_argument("command", choices=["loop"])
    parser.add_argument("--ratio", default="8")
    parser.add_argument("--behavioural", help="cells to replace by their behavioural stand-ins, comma-separated")
    parser.add_argument("--no-plot", action="store_true")
    parser.add_argument("--step", action="store_true",
                        help="step the reference frequency after the judged window and compare with the model")
    args = parser.parse_args(argv)

    # Check the drawn ring unless its behavioural stand-in takes its place
    if "ring_core" not in (args.behavioural or "").split(","):
        extracted.require_merged("bench_loop")
    setting = Setting(args)
    run_loop(setting)


if __name__ == "__main__":
    main()
