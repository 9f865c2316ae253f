#!/usr/bin/env python3
"""Strobe delay per thermometer code from the delay bench waveform.

The bench writes time, the input clock v(ck_p)-v(ck_n) and ck0 with wrdata. Each
rising zero crossing of the input clock launches one ck0 rising edge; the delay of
an edge is the time from the input crossing to the ck0 rising crossing that it
launched. Code k is applied from start + k*hold to start + (k+1)*hold. An edge belongs to
code k when it was launched and arrived at ck0 within that window, so that it met
no other code on its way; the first such edge of each code is left out.

After the last code the bench steps every clock supply, one window of the same length
each, in the order of SUPPLY_WINDOWS. The strobe shift for a supply step is the delay in
the stepped window less the delay at the same code and the nominal supply. ck0 is read
at one level in every window (half the nominal supply with --vdd), because the sampling
switches turn off at a level set by the pad, which does not move with the clock supply.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np


# window timing of testbench/delay_bench.sp
START_PS = 1130.0
HOLD_PS = 625.0
PERIOD_PS = 125.0

# (code, supply) of each window after the sweep, where "last" is the highest code; None is
# a window that is not measured, while the highest code settles or the codes fall to 0
SUPPLY_WINDOWS = (None, ("last", "down"), None, ("last", "up"), None, (0, "nominal"), (0, "down"), (0, "up"))


class DelayError(Exception):
    """The waveform is missing, garbled or cannot give a delay for every code."""


def load_wave(path):
    """Return (time, vin, ck0) arrays from a wrdata file with one scale column."""
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"{path}: no such file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                # wrdata puts the vector names on the first line only
                if number == 1 and not rows:
                    continue
                raise DelayError(f"{path}:{number}: not a number row") from None
            if len(values) != 3:
                raise DelayError(f"{path}:{number}: {len(values)} columns, expected time, vin, ck0")
            rows.append(values)
    if len(rows) < 3:
        raise DelayError(f"{path}: no waveform data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DelayError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DelayError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def rising_crossings(time, value, level, hysteresis):
    """Times where value rises through level, after being below level - hysteresis."""
    crossings = []
    armed = value[0] < level - hysteresis
    for index in range(1, len(value)):
        if not armed:
            armed = value[index] < level - hysteresis
            continue
        if value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def falling_crossings(time, value, level, hysteresis):
    """Times where value falls through level, after being above level + hysteresis."""
    return rising_crossings(time, -np.asarray(value), -level, hysteresis)


def pair_edges(t_in, t_out, period):
    """Pair each ck0 rising edge with the input edge that launched it.

    The first ck0 edge after the first input edge belongs to that input edge, and
    each later ck0 edge to the next input edge. A gap of n periods between ck0 edges
    means n-1 lost edges; two ck0 edges closer than half a period are one doubled
    edge, and the second one is not paired. Returns (pairs, missing) where pairs is
    a list of (input index, delay).
    """
    t_out = t_out[t_out > t_in[0]]
    pairs = []
    missing = 0
    if len(t_out) == 0:
        return pairs, missing
    index = 0
    pairs.append((index, t_out[0] - t_in[index]))
    last = t_out[0]
    for edge in t_out[1:]:
        gap = edge - last
        if gap < 0.5 * period:
            missing += 1
            continue
        steps = int(round(gap / period))
        missing += steps - 1
        index += steps
        last = edge
        if index >= len(t_in):
            missing += 1
            break
        pairs.append((index, edge - t_in[index]))
    return pairs, missing


def analyse(wave, start_ps, hold_ps, codes=64, period_ps=125.0, threshold=None, supply_windows=0):
    """Delay per code and edge check.

    wave is a path or a (time, vin, ck0) tuple, times in seconds. threshold is the
    ck0 crossing level (vdd/2); by default the midpoint of the levels of ck0.
    supply_windows more windows follow the codes. Returns a dict with delays_ps (one
    per code), supply_delays_ps (one per supply window), duty_errors_ps (one per code)
    and missing_edges. The duty error is the ck0 high time less half the period, from
    the same edges as the delay.
    """
    time, vin, ck0 = load_wave(wave) if isinstance(wave, (str, Path)) else map(np.asarray, wave)
    period = period_ps * 1e-12
    start = start_ps * 1e-12
    hold = hold_ps * 1e-12
    windows = codes + supply_windows
    if time[-1] < start + windows * hold:
        last = "supply window" if supply_windows else "code window"
        raise DelayError(f"waveform ends before the last {last}")
    if threshold is None:
        low, high = np.percentile(ck0, [1, 99])
        threshold = 0.5 * (low + high)
    swing = np.max(ck0) - np.min(ck0)
    t_in = rising_crossings(time, vin, 0.0, 0.02 * (np.max(vin) - np.min(vin)))
    t_out = rising_crossings(time, ck0, threshold, 0.02 * swing)
    t_fall = falling_crossings(time, ck0, threshold, 0.02 * swing)
    if len(t_in) < 2 or len(t_out) < 1:
        raise DelayError("no clock edges in the waveform")
    pairs, missing = pair_edges(t_in, t_out, period)
    if not pairs:
        raise DelayError("no ck0 edge follows the input clock")

    # edges lost after the last ck0 edge leave no gap behind them
    longest = max(delay for _, delay in pairs)
    last = pairs[-1][0]
    missing += sum(1 for index in range(last + 1, len(t_in))
                   if t_in[index] + longest + period < time[-1])

    delays, duties = [], []
    for window in range(windows):
        begin = start + window * hold
        # an edge still in the path when the next window begins saw two codes or supplies
        members = sorted((t_in[index], delay) for index, delay in pairs
                         if begin <= t_in[index] and t_in[index] + delay < begin + hold)
        if len(members) < 2:
            name = f"code {window}" if window < codes else f"supply window {window - codes}"
            raise DelayError(f"{name}: fewer than two edges launched and arrived within its window")
        delays.append(1e12 * float(np.mean([delay for _, delay in members[1:]])))
        if window < codes:
            duties.append(duty_error(members, t_out, t_fall, begin + hold, period, window))
    return {"delays_ps": delays[:codes], "supply_delays_ps": delays[codes:], "duty_errors_ps": duties,
            "missing_edges": missing}


def duty_error(members, t_out, t_fall, end, period, code):
    """Mean ck0 high time less half the period, in ps, over the edges of one code window after its first.
    A high phase must end before the next rising edge and inside the window. When the delay is so long that
    only the first edge's high phase ends inside the window, that one is taken alone."""
    errors = high_phases(members[1:], t_out, t_fall, end, period, code)
    if not errors:
        errors = high_phases(members[:1], t_out, t_fall, end, period, code)
    if not errors:
        raise DelayError(f"code {code}: no ck0 high phase ends inside its window")
    return 1e12 * float(np.mean(errors))


def high_phases(members, t_out, t_fall, end, period, code):
    errors = []
    for launch, delay in members:
        rise = launch + delay
        later = t_fall[t_fall > rise]
        if len(later) == 0 or later[0] >= end:
            continue
        following = t_out[t_out > rise]
        if len(following) and following[0] < later[0]:
            raise DelayError(f"code {code}: ck0 rises twice without falling")
        errors.append(later[0] - rise - period / 2)
    return errors


def delays_per_code(wave, start_ps, hold_ps, codes=64, period_ps=125.0, threshold=None):
    """Delay from the input clock to ck0 for each code, in ps, lowest code first."""
    return analyse(wave, start_ps, hold_ps, codes, period_ps, threshold)["delays_ps"]


def supply_shifts(delays, supply_delays):
    """Strobe shift in ps for each supply step at the lowest and highest code, and the
    largest magnitude of them, from the code delays and the SUPPLY_WINDOWS delays."""
    if len(supply_delays) != len(SUPPLY_WINDOWS):
        raise DelayError(f"{len(supply_delays)} supply windows, expected {len(SUPPLY_WINDOWS)}")
    last = len(delays) - 1
    # code 0 is referred to a nominal window after the sweep, next to its own steps
    nominal = {last: delays[last]}
    stepped = {}
    for window, value in zip(SUPPLY_WINDOWS, supply_delays):
        if window is None:
            continue
        code, supply = window
        code = last if code == "last" else code
        if supply == "nominal":
            nominal[code] = value
        else:
            stepped[(code, supply)] = value
    shifts = {}
    for code in (0, last):
        for supply in ("down", "up"):
            shifts[f"supply_shift_{supply}_code{code}_ps"] = stepped[(code, supply)] - nominal[code]
    shifts["supply_shift_worst_ps"] = max(abs(value) for value in shifts.values())
    return shifts


def figures(result):
    delays = result["delays_ps"]
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    values = {
        "delay_code0_ps": delays[0],
        "delay_code63_ps": delays[-1],
        "range_ps": delays[-1] - delays[0],
        "max_step_ps": max(steps),
        "reversals": sum(1 for step in steps if step <= 0),
        "missing_edges": result["missing_edges"],
    }
    duties = result.get("duty_errors_ps")
    if duties:
        worst = max(range(len(duties)), key=lambda code: abs(duties[code]))
        values["duty_err_worst_ps"] = abs(duties[worst])
        values["duty_err_worst_code"] = worst
    if result.get("supply_delays_ps"):
        values.update(supply_shifts(delays, result["supply_delays_ps"]))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wave", help="wrdata file with time, vin and ck0")
    parser.add_argument("--start", type=float, default=START_PS, help="start of the code 0 window, ps")
    parser.add_argument("--hold", type=float, default=HOLD_PS, help="time each code is held, ps")
    parser.add_argument("--period", type=float, default=PERIOD_PS, help="clock period, ps")
    parser.add_argument("--codes", type=int, default=64, help="number of codes")
    parser.add_argument("--vdd", type=float, default=None, help="supply; ck0 is read at vdd/2")
    args = parser.parse_args(argv)
    try:
        result = analyse(args.wave, args.start, args.hold, args.codes, args.period,
                         None if args.vdd is None else args.vdd / 2, len(SUPPLY_WINDOWS))
        values = figures(result)
    except DelayError as error:
        print(f"delay.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        if isinstance(value, float) and not math.isfinite(value):
            print(f"delay.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
