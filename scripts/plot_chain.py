#!/usr/bin/env python3
"""Plots chain errors against overdrive from chain testbench runs: plot_chain.py OUT.png LABEL=RUN_FOLDER ...

Each label starts with its corner (tt, ss or ff), which sets the supply that the run used.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chain  # noqa: E402
import waves  # noqa: E402

SUPPLY = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def main(out, *runs):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for run in runs:
        label, _, folder = run.partition("=")
        if label[:2] not in SUPPLY or not folder:
            sys.exit(f"plot_chain: '{run}' is not LABEL=RUN_FOLDER with a label that starts with {', '.join(SUPPLY)}")
        result = chain.figures(waves.read(pathlib.Path(folder) / "chain_wave.txt"), SUPPLY[label[:2]])
        steps = result["steps"]
        axis.plot([step.overdrive_mv for step in steps], [step.errors / step.bits * 100 for step in steps], "o-",
                  label=f"{label}: {steps[0].bits} bits at 20 mV, {steps[1].bits} a step")
    axis.set_xlabel("smallest overdrive past the selected threshold (mV)")
    axis.set_ylabel("bits in error (%)")
    axis.set_xlim(0, 22)
    axis.set_ylim(-2, 60)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("sampler-to-select chain at 16 Gb/s, transistor schematics, trims at code 0", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
