"""Controller loop gain"""

from dataclasses import dataclass

import numpy as np


class LoopError(Exception):
    pass


@dataclass
class Margins:
    dc_gain_db: float
    crossover_hz: float
    phase_margin_deg: float


def joined_lines(text):
    """Lines without comments, each continuation folded into the line above."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise LoopError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit_lines(text, name):
    """Port names and body lines of one subcircuit."""
    lines = joined_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", name.lower()]:
            start = index
        elif start is not None and words[:1] == [".ends"]:
            ports = [word for word in lines[start].split()[2:] if "=" not in word]
            return ports, lines[start + 1:index]
    raise LoopError(f"the netlist holds no complete subcircuit {name}")


def is_pfet(words):
    return words[0][:1].lower() == "x" and len(words) >= 6 and "__pfet_" in words[5].lower()


def input_devices(body, gate_net):
    """Indices of the pfet lines whose gate is gate_net, all fingers of one device."""
    wanted = gate_net.lower()
    if not any(wanted in (word.lower() for word in line.split()[1:]) for line in body):
        raise LoopError(f"net {gate_net} is missing from the subcircuit")
    found = [index for index, line in enumerate(body)
             if is_pfet(line.split()) and line.split()[2].lower() == wanted]
    if not found:
        raise LoopError(f"no pfet has its gate on {gate_net}")

    # Require one device, perhaps in fingers with source and drain either way round
    terminals = {(frozenset(word.lower() for word in (words[1], words[3])), words[4].lower())
                 for words in (body[index].split() for index in found)}
    if len(terminals) > 1:
        raise LoopError(f"{len(terminals)} different pfets have their gate on {gate_net}, "
                        "so the amplifier's input is ambiguous")
    return found


def open_subcircuit(text, gate_nets, name="ring_core", opened="ring_core_open"):
    """A copy of subcircuit name with each amplifier input moved off its gate net.

    Each gate net and its new input net are appended to the ports, in the order given, so the
    deck closes every loop outside the copy. Every other line, wiring capacitors included,
    stays on its original net.
    """
    ports, body = subcircuit_lines(text, name)
    lowered = {port.lower() for port in ports}
    added = []
    body = list(body)
    for gate_net in gate_nets:
        if gate_net.lower() in lowered:
            raise LoopError(f"{gate_net} is a port of {name}, not an inner net")
        loop_net = f"{gate_net}_loop"
        if any(loop_net.lower() in line.lower().split() for line in body):
            raise LoopError(f"net {loop_net} is already in {name}")

        # Move the input device's gate to the new net
        for index in input_devices(body, gate_net):
            words = body[index].split()
            words[2] = loop_net
            body[index] = " ".join(words)
        added += [gate_net, loop_net]
    return "\n".join([f".subckt {opened} {' '.join(ports + added)}", *body, f".ends {opened}"]) + "\n"


def probe_elements(label, return_net, input_net):
    """Voltage and current probes that close one opened loop at the top level, both at rest."""
    return (f"Vprobe_{label} {input_net} {return_net} dc 0 ac 0\n"
            f"Iprobe_{label} 0 {return_net} dc 0 ac 0\n")


def check_pair(first, second):
    first = np.asarray(first, dtype=complex)
    second = np.asarray(second, dtype=complex)
    if first.shape != second.shape or first.size == 0:
        raise LoopError("the probe's readings differ in length or are empty")
    if np.any(second == 0):
        raise LoopError("a probe reading is zero, so the injection reached nothing")
    return first, second


def voltage_ratio(returned, driven):
    """Voltage loop ratio, with the voltage probe driven."""
    returned, driven = check_pair(returned, driven)
    return -returned / driven


def current_ratio(probe_current, injected=1.0):
    """Current loop ratio, with the current probe driven into the return net.

    probe_current is ngspice's current through the voltage probe, from the input net to the
    return net, so the input side takes its negative and the return side the rest.
    """
    into_return, into_input = check_pair(injected + np.asarray(probe_current),
                                         -np.asarray(probe_current, dtype=complex))
    return into_return / into_input


def loop_gain(voltage, current):
    """Middlebrook's combination of the two ratios, exact whatever loads the input."""
    voltage, current = check_pair(voltage, current)
    total = voltage + current + 2
    if np.any(total == 0):
        raise LoopError("the two ratios sum to -2, so they do not combine")
    return (voltage * current - 1) / total


def margins(frequency, gain):
    """Low-frequency gain, first unity-gain crossing and phase margin of a loop gain."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != gain.shape:
        raise LoopError("the loop gain needs at least three frequencies, one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies must be positive and rising")

    # Check the loop is negative feedback at the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain starts at {phase[0]:.1f} degrees, not near 0, so the "
                        "loop is not negative feedback or its sign is swapped")
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain starts at {magnitude[0]:.1f} dB, so it never crosses unity")

    # Find the first fall through unity
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise LoopError(f"the loop gain stays above unity up to {frequency[-1]:.4g} Hz")
    after = below[0]
    before = after - 1
    logs = np.log10(frequency[[before, after]])
    share = magnitude[before] / (magnitude[before] - magnitude[after])
    crossover = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    phase_at = phase[before] + share * (phase[after] - phase[before])
    return Margins(dc_gain_db=float(magnitude[0]), crossover_hz=float(crossover),
                   phase_margin_deg=float(180 + phase_at))
