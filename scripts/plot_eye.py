#!/usr/bin/env python3
"""Plots the read eye at the pad from a lane run, folded on the prior bit: plot_eye.py RUN_FOLDER OUT.png"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import eye  # noqa: E402
import lane  # noqa: E402
import waves  # noqa: E402


def main(folder, out):
    folder = pathlib.Path(folder)
    result = waves.read(folder / "lane.txt")
    sent = lane.read_pattern(lane.READ_PRBS)
    first, last = len(lane.PREAMBLE) + 1, len(sent) - 6
    pad = eye.conditioned(result.time, result["v(dq)"], sent, lane.READ_START, lane.UI, first, last, 0.0, 1.5e-9)

    phase = np.linspace(-lane.UI, lane.UI, 161)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, before, threshold in ((axes[0], 1, pad.threshold_after_one), (axes[1], 0, pad.threshold_after_zero)):
        for k in range(first, last):
            if sent[k - 1] != before:
                continue
            moments = lane.READ_START + k * lane.UI + pad.centre + phase
            axis.plot(phase * 1e12, result.at("v(dq)", moments), color="tab:blue" if sent[k] else "tab:red", lw=0.4, alpha=0.5)
        axis.axhline(threshold, color="k", lw=0.8, ls="--")
        axis.axvline(0, color="k", lw=0.5)
        axis.set_title(f"after a {before}: threshold {threshold * 1e3:.0f} mV", fontsize=9)
        axis.set_xlabel("time from eye centre (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("v(dq) (V)")
    figure.suptitle(f"read eye at the pad, lane at {folder.name}: {pad.height * 1e3:.0f} mV, {pad.width_ui:.2f} UI "
                    f"(transistor lane, {last - first} PRBS7 bits)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
