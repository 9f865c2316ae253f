"""Bits recovered by the slice, compared with the bits sent."""

import dataclasses

import numpy as np

UNDECIDED = -1


class BitError(Exception):
    pass


@dataclasses.dataclass
class Comparison:
    errors: int
    compared: int
    offset: int    # received bit j was compared with sent bit j + offset


def rising_edges(time, volts, level):
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decide(volts, vdd, guard=0.2):
    """1 above vdd/2, 0 below; a value within guard*vdd of vdd/2 is undecided and never matches."""
    volts = np.asarray(volts, dtype=float)
    bits = (volts > vdd / 2).astype(int)
    bits[np.abs(volts - vdd / 2) < guard * vdd] = UNDECIDED
    return bits


def words(waves, data_names, clock_name, vdd, start, stop):
    """The parallel outputs sampled halfway between rising clock edges in [start, stop], serialised in bit order."""
    edges = rising_edges(waves.time, waves[clock_name], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise BitError(f"{clock_name} has fewer than two rising edges between {start:g} and {stop:g} s")
    periods = np.diff(edges)
    if periods.max() > 1.2 * np.median(periods) or periods.min() < 0.8 * np.median(periods):
        raise BitError(f"{clock_name} is not periodic between {start:g} and {stop:g} s")
    middles = edges[:-1] + periods / 2
    columns = [decide(waves.at(name, middles), vdd) for name in data_names]
    return np.array(columns).T.reshape(-1)


def compare(received, sent, first, count):
    """Errors over sent bits first..first+count-1, at the alignment with the lowest error rate.

    Only alignments that cover at least half of the largest possible overlap are tried, so a short capture
    is reported as such rather than matched against a few bits.
    """
    received, sent = np.asarray(received), np.asarray(sent)
    if count < 1 or first < 0 or first + count > len(sent):
        raise BitError("the bits to compare lie outside the bits sent")
    if len(received) == 0:
        raise BitError("nothing was received")
    j = np.arange(len(received))
    tried = []
    for offset in range(first - len(received) + 1, first + count):
        inside = (j + offset >= first) & (j + offset < first + count)
        compared = int(inside.sum())
        errors = int(np.sum(received[inside] != sent[j[inside] + offset]))
        tried.append((compared, errors, offset))
    enough = max(compared for compared, _, _ in tried) / 2
    compared, errors, offset = min((t for t in tried if t[0] >= enough), key=lambda t: (t[1] / t[0], -t[0]))
    return Comparison(errors, compared, offset)


def sampled(time, volts, bits, start, ui, earliest, latest, threshold, steps_per_ui=32):
    """Bits sent at start + k*ui, read from `volts` against `threshold` at the centre of the widest span of
    sampling offsets (earliest to latest) that gives the fewest errors."""
    bits = np.asarray(bits)
    step = ui / steps_per_ui
    offsets = np.arange(earliest, latest + step / 2, step)
    moments = start + np.arange(len(bits))[None, :] * ui + offsets[:, None]
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise BitError("the bits to be read run outside the waveform")
    decided = (np.interp(moments, time, volts) > threshold).astype(int)
    errors = np.sum(decided != bits[None, :], axis=1)
    fewest = errors.min()
    runs, begin = [], None
    for index, value in enumerate(list(errors) + [None]):
        if value == fewest and begin is None:
            begin = index
        elif value != fewest and begin is not None:
            runs.append((index - begin, begin))
            begin = None
    length, begin = max(runs)
    centre = begin + (length - 1) // 2
    return Comparison(int(errors[centre]), len(bits), 0), float(offsets[centre]), length * step / ui
