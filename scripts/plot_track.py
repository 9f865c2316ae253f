#!/usr/bin/env python3
"""Plots bit 0's strobe and error-free window edges over a model tracking run: plot_track.py TRACE OUT.png [CORNER]"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["time_ns", "temp_c", "vdd_v", "delay_code", "strobe_ps", "left_edge_ps", "right_edge_ps"]


class TraceError(Exception):
    pass


def read_trace(path):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split()[1:] != COLUMNS:
        raise TraceError(f"{path}: the first line does not name the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TraceError(f"{path} line {number}: not a row of numbers") from None
        if len(values) != len(COLUMNS) or not np.all(np.isfinite(values)):
            raise TraceError(f"{path} line {number}: expected {len(COLUMNS)} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two rows")
    return {name: np.array(column) for name, column in zip(COLUMNS, np.array(rows).T)}


def main(trace, out, corner="ss"):
    data = read_trace(trace)
    time = (data["time_ns"] - data["time_ns"][0]) / 1000
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[3, 1])
    top.fill_between(time, data["left_edge_ps"], data["right_edge_ps"], color="tab:green", alpha=0.2, lw=0, label="error-free window")
    top.plot(time, data["left_edge_ps"], color="tab:green", lw=0.8)
    top.plot(time, data["right_edge_ps"], color="tab:green", lw=0.8)
    top.plot(time, data["strobe_ps"], color="k", lw=1.0, label="strobe")
    top.set_ylabel("after launch (ps)")
    top.legend(fontsize=7, loc="upper left")
    top.grid(alpha=0.3)
    bottom.plot(time, data["temp_c"], color="tab:red", lw=0.8)
    bottom.set_ylabel("°C", color="tab:red")
    supply = bottom.twinx()
    supply.plot(time, data["vdd_v"] * 1e3, color="tab:blue", lw=0.8)
    supply.set_ylabel("mV", color="tab:blue")
    bottom.set_xlabel("time in tracking (µs)")
    figure.suptitle(f"bit 0 tracking at {corner} (model, 0.6 ps rms jitter, 2 mV rms noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except TraceError as error:
        sys.exit(f"plot_track: {error}")
