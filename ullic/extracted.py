"""Check that a bench holds the drawn ring"""

import os
import re
from pathlib import Path

MARKER = "* merged extraction of ring_core"

# signoff drops every comment of the project's netlist and heads it with this line instead
SIGNOFF_MARKER = "* ring_core, extracted by the project"


def ring_core_body(lines):
    """Lines of the ring_core subcircuit, without its .subckt and .ends lines."""
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", "ring_core"]:
            start = index
        elif start is not None and words[:1] == [".ends"]:
            return lines[start + 1:index]
    return None


def subcircuit(line):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    return [word for word in line.split() if "=" not in word][-1]


def joined_lines(text):
    """Lines with every continuation folded into the line above."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def ring_devices(path, model, body):
    """Names of ring_core's kit devices of one model whose body is the flat net body."""
    body_lines = ring_core_body(joined_lines(Path(path).read_text()))
    if body_lines is None:
        raise ValueError(f"{path} holds no ring_core subcircuit")
    names = []
    for line in body_lines:
        words = line.split()
        if line[:1].lower() == "x" and len(words) >= 6 and words[5].lower() == model.lower() \
                and words[4].lower() == body.lower():
            names.append(words[0].lower())
    return names


def require_merged(bench, path=None):
    """Stop the bench unless $SIGNOFF_NETLIST holds the merged extraction of ring_core."""
    path = Path(path or os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise SystemExit(f"{bench}: SIGNOFF_NETLIST {path} is not a file")
    lines = joined_lines(path.read_text())
    body = ring_core_body(lines)
    if body is None:
        raise SystemExit(f"{bench}: {path} holds no ring_core subcircuit")

    # Reject the schematic, which instantiates the ring's own subcircuits
    children = [line.split()[0] for line in body
                if line[:1].lower() == "x" and subcircuit(line).lower().startswith("ring_")]
    if children:
        raise SystemExit(f"{bench}: ring_core in {path} is the schematic (it instantiates "
                         f"{', '.join(children[:3])}), not the merged extraction of the layout. Give the "
                         "cell its layout and extracted keys, and run make layout extract")

    if not any(line[:1].lower() == "c" for line in body):
        raise SystemExit(f"{bench}: ring_core in {path} holds no wiring capacitor, so it is "
                         "not an extraction of the layout")

    # Find Magic's unmerged fingers
    transistors = [line for line in body if line[:1].lower() == "x" and re.search(r"__[np]fet_", line)]
    unmerged = [line.split()[0] for line in transistors
                if not re.search(r"\sm=", line, re.I)]
    if not transistors or unmerged:
        raise SystemExit(f"{bench}: ring_core in {path} is Magic's netlist with every finger "
                         "a device, not the merged one; point the cell's extracted key at "
                         "build/extracted/ring_core_merged.spice")

    if MARKER not in lines and SIGNOFF_MARKER not in lines:
        raise SystemExit(f"{bench}: {path} does not say that ring_core is the project's "
                         f"merged extraction (neither {MARKER!r} nor {SIGNOFF_MARKER!r})")
    return path
