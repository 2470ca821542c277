"""Narrow switch fault"""

import argparse
import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "ip/ring/ring_inject.sp"
PATCH = ROOT / "tests" / "faults" / "narrow_switch.patch"
SWITCH_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
SMALLEST_WIDTH = 0.42

HEADER = """\
Deliberate test bug: the injection switch in ring_inject is ten times too narrow.
Each low-threshold device across stage 4 keeps a tenth of its width (an nmos stops at
the kit's 0.42 um minimum), so each pulse pulls the ring less. Made by
python3 tests/faults/make_narrow_switch.py from the cell as it stood.

"""


def narrowed(line, factor):
    fields = dict(re.findall(r"\b(w|ad|as|pd|ps)=([0-9.]+)", line))
    width = float(fields["w"])
    new = max(width / factor, SMALLEST_WIDTH)
    values = {"w": new, "ad": float(fields["ad"]) * new / width, "as": float(fields["as"]) * new / width,
              "pd": float(fields["pd"]) - 2 * (width - new), "ps": float(fields["ps"]) - 2 * (width - new)}
    for key, value in values.items():
        line = re.sub(rf"\b{key}=[0-9.]+", f"{key}={value:.4g}", line)
    return re.sub(r"\$.*$", "$ deliberate test bug: ten times too narrow", line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the narrow switch fault against the current cell")
    parser.add_argument("devices", nargs="*", help="switch device names (default: every low-threshold device)")
    args = parser.parse_args(argv)
    original = (ROOT / CELL).read_text().splitlines(keepends=True)
    changed, touched = [], []
    for line in original:
        name = line.split()[0] if line.strip() else ""
        chosen = name in args.devices if args.devices else any(model in line for model in SWITCH_MODELS)
        if chosen and not line.lstrip().startswith("*"):
            line = narrowed(line.rstrip("\n"), 10) + "\n"
            touched.append(name)
        changed.append(line)
    if not touched:
        raise SystemExit(f"no switch device found in {CELL}")
    print(f"narrowing {', '.join(touched)} in {CELL}")
    diff = difflib.unified_diff(original, changed, f"a/{CELL}", f"b/{CELL}")
    PATCH.write_text(HEADER + "".join(diff))
    print(f"wrote {PATCH}")


if __name__ == "__main__":
    main()
