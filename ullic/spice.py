"""ngspice runs"""

import re
import subprocess
from pathlib import Path


def run_spice(deck, log, raw=None):
    """Run one deck in batch mode, and fail on any error that ngspice reports."""
    deck = Path(deck).resolve()
    command = ["ngspice", "-b", *(["-r", str(Path(raw).resolve())] if raw else []), str(deck)]
    done = subprocess.run(command, cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|could not find", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed on {deck.name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return text
