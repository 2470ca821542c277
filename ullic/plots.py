"""Documentation plots"""

import argparse
import re
from pathlib import Path

import numpy as np

from ullic import model

PHASES = 16


def read_phase_responses(folder):
    """Phase response curves printed by the injection bench, one per run folder."""
    curves = {}
    for log in sorted(Path(folder).glob("*/command.log")):
        values = dict(re.findall(r"(?m)^(prc_\d\d_ps|frequency_mhz) = (\S+)$", log.read_text()))
        if len(values) != PHASES + 1:
            raise SystemExit(f"{log} holds {len(values)} of the {PHASES + 1} phase response figures")
        shifts = np.array([float(values[f"prc_{index:02d}_ps"]) for index in range(PHASES)])
        curves[log.parent.name] = (float(values["frequency_mhz"]), shifts)
    if not curves:
        raise SystemExit(f"no injection bench logs under {folder}")
    return curves


def draw_phase_responses(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for name, (frequency, shifts) in curves.items():
        # Phase k means the crossing lags the pulse centre by k/16 of a period; wrap to -0.5..0.5
        phases = np.arange(PHASES) / PHASES
        phases = np.where(phases >= 0.5, phases - 1, phases)
        order = np.argsort(phases)
        axis.plot(phases[order], shifts[order], marker=".", linewidth=0.9,
                  label=f"{name.replace('_temp_', ', ')} C, {frequency:.0f} MHz")
    axis.set_xlabel("crossing after the pulse centre (output periods)")
    axis.set_ylabel("shift of the ring (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Phase response of one pulse, schematic (inject bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def draw_acquisition(path, corner="tt", ratio=8, start_phase=0.25):
    """Acquisition in the model from divider sync to lock, with its committed tables."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = model.corner_params(corner)
    run = model.capture(params, ratio, start_phase)
    time = np.arange(len(run.errors)) * model.T_REF * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4.2), sharex=True)
    axes[0].plot(time, np.asarray(run.errors) * 1e12, linewidth=0.8)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(time, run.accumulators, linewidth=0.8)
    axes[1].set_ylabel("accumulator (LSB)")
    axes[1].set_xlabel("time after divider sync (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        if run.locked:
            axis.axvline(time[run.lock_period], color="0.5", linewidth=0.8)
    figure.suptitle(f"Acquisition in the model, {corner}, ratio {ratio}, "
                    f"start {start_phase:g} of a period behind (committed tables)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ullic documentation plots")
    parser.add_argument("--inject", required=True, help="folder of injection bench runs, one per corner")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    print("plots: phase responses")
    draw_phase_responses(read_phase_responses(args.inject), doc / "phase_response.png")
    print("plots: model acquisition")
    run = draw_acquisition(doc / "model_acquisition.png")
    print(f"plots: model acquisition {'locked' if run.locked else 'did not lock'} "
          f"after {run.lock_period} periods")


if __name__ == "__main__":
    main()
