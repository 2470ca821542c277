"""Merge parallel fingers of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MARKER = "* merged extraction of ring_core"
JUNCTION = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class NetlistError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{text!r} is not a plain number") from None


def join_continuations(lines):
    """Fold every + line into the line above it."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("the netlist begins with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def parse_device(line):
    """Split an X line of a kit transistor into nets, model and parameters."""
    fields = line.split("$", 1)[0].split()
    if len(fields) < 6:
        raise NetlistError(f"device line has too few fields: {line}")
    name, drain, gate, source, body, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        parameters[match.group(1).lower()] = match.group(2)
    missing = [key for key in ("w", "l", *JUNCTION) if key not in parameters]
    if missing:
        raise NetlistError(f"device {name} lacks {', '.join(missing)}")
    return name, drain, gate, source, body, model, parameters


def is_transistor(line):
    fields = line.split("$", 1)[0].split()
    return (line[:1].lower() == "x" and len(fields) >= 6
            and re.search(r"__[np]fet_", fields[5]) is not None)


def merge_key(device):
    """Group key: the four nets with source and drain unordered, model and sizes."""
    _, drain, gate, source, body, model, parameters = device
    sizes = tuple(sorted((key, value) for key, value in parameters.items()
                         if key not in JUNCTION and key != "m"))
    return (min(drain, source), max(drain, source), gate, body, model, sizes)


def merge_group(devices):
    """One device with m for a group of parallel fingers, areas averaged per finger."""
    name, drain, gate, source, body, model, parameters = devices[0]
    total_m = 0.0
    sums = dict.fromkeys(JUNCTION, 0.0)
    for _, other_drain, _, other_source, _, _, other in devices:
        m = number(other.get("m", "1"))
        total_m += m

        # Swap areas and perimeters of a finger written source first
        swapped = other_drain != drain
        sums["ad"] += m * number(other["as" if swapped else "ad"])
        sums["as"] += m * number(other["ad" if swapped else "as"])
        sums["pd"] += m * number(other["ps" if swapped else "pd"])
        sums["ps"] += m * number(other["pd" if swapped else "ps"])

    merged = dict(parameters)
    for key in JUNCTION:
        merged[key] = f"{sums[key] / total_m:.6g}"
    merged["m"] = f"{total_m:g}"
    fields = [name, drain, gate, source, body, model]
    fields += [f"{key}={value}" for key, value in merged.items()]
    return " ".join(fields)


def merge(text):
    """Return the merged netlist and the device counts before and after."""
    lines = join_continuations(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist holds no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("the netlist holds no .ends")

    # Gather the transistors of each group in order of appearance
    groups = {}
    slots = []
    for line in lines:
        if is_transistor(line):
            device = parse_device(line)
            key = merge_key(device)
            if key not in groups:
                groups[key] = []
                slots.append(key)
            groups[key].append(device)
        else:
            slots.append(line)
    if not groups:
        raise NetlistError("the netlist holds no kit transistor")

    # Write each group where its first finger stood
    output = [MARKER]
    for slot in slots:
        output.append(merge_group(groups[slot]) if isinstance(slot, tuple) else slot)
    fingers = sum(len(devices) for devices in groups.values())
    return "\n".join(output) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="Magic's flat netlist")
    parser.add_argument("merged", type=Path, help="netlist to write")
    arguments = parser.parse_args()

    if not arguments.extracted.is_file():
        sys.exit(f"merge: {arguments.extracted} is missing, run make layout extract")
    try:
        text, fingers, devices = merge(arguments.extracted.read_text())
    except NetlistError as error:
        sys.exit(f"merge: {arguments.extracted}: {error}")
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(text)
    print(f"merge: {fingers} fingers into {devices} devices, written to {arguments.merged}")


if __name__ == "__main__":
    main()
