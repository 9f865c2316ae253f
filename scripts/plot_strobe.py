#!/usr/bin/env python3
"""Plots the strobe delay against the delay code from delay testbench runs:
plot_strobe.py OUT.png CORNER=VDD=WAVE [CORNER=VDD=WAVE ...]

WAVE is the delay_wave.txt of one run of the delay testbench, and VDD the supply of its corner, at half of which
ck0 is read.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import delay  # noqa: E402


def parse(argument):
    parts = argument.split("=", 2)
    if len(parts) != 3 or not parts[0]:
        raise delay.DelayError(f"{argument}: expected CORNER=VDD=WAVE")
    corner, vdd, wave = parts
    try:
        vdd = float(vdd)
    except ValueError:
        raise delay.DelayError(f"{argument}: supply {vdd!r} is not a number") from None
    if not 0.5 < vdd < 0.9:
        raise delay.DelayError(f"{argument}: supply {vdd} V lies outside 0.5 to 0.9 V")
    return corner, vdd, wave


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    out, runs = argv[0], argv[1:]
    try:
        curves = []
        for corner, vdd, wave in map(parse, runs):
            result = delay.analyse(wave, delay.START_PS, delay.HOLD_PS, 64, delay.PERIOD_PS, vdd / 2,
                                   len(delay.SUPPLY_WINDOWS))
            values = delay.figures(result)
            curves.append((corner, result["delays_ps"], values))
    except delay.DelayError as error:
        print(f"plot_strobe.py: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for corner, delays, values in curves:
        label = f"{corner}: range {values['range_ps']:.1f} ps, largest step {values['max_step_ps']:.2f} ps"
        axis.plot(range(len(delays)), delays, marker=".", ms=3, lw=0.8, label=label)
    axis.set_xlabel("delay code")
    axis.set_ylabel("clock pins to ck0 (ps)")
    axis.set_xlim(0, 63)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("strobe delay, delay testbench (transistor schematics)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
