#!/usr/bin/env python3
"""Offset of the four samplers before and after the logic's calibration, with a seeded threshold mismatch.

Run by signoff as a command bench (offset), or by hand with --corner. Every device of cs_sampler, strongarm and
rs_latch gets a threshold shift (delvtrand) drawn from fixed seeds, in per-instance copies of the cells, and the
four samplers of rx_slice run in a copy of rx_slice that gives each sampler its own pad and cal_en net. The dfe muxes
and the retime flops are left out of that copy, because the bench reads each decision at the rs_latch ahead of them,
and each rx_retime keeps only its first clock stage, its load on the strongarm clock. ref_dac itself runs only in an
operating point and an ac run at the two working codes, and the seed and table decks carry each of its outputs as a
source with that output resistance and decoupling.

Every sampler's calibration sweep is simulated from code -31. With --from-table the trim table runs first and
each sweep starts at the first code that the table and the sampler's untrimmed threshold do not show to read 1
(first_code); that halves the CPU time but moved one code of 40 at tt, so it is not the default.
"""

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIGMA = 12e-3
SEEDS = tuple(range(1, 11))
SAMPLERS = ("e_hi", "e_lo", "o_hi", "o_lo")
MISMATCHED = {"cs_sampler": "Xsampler", "strongarm": "Xstrongarm", "rs_latch": "Xlatch"}
# a copy of rx_retime that keeps only its first clock stage
RETIME_INPUT = "rx_retime_input"
SUPPLIES = {"vdd", "vss", "0"}

# register reset values: Vref code 68 and h1 16
HI_CODE, LO_CODE = 84, 52
TRIM_TOP = 31
# the logic takes 64 decisions a step; a transient has no noise, so one decision stands for all of them
DECISIONS = 64

PERIOD = 125e-12
CLOCK_START = 0.2e-9
# ck0 rises about this long after the bench clock's rising crossing (clk_buf), and ck180 half a period later
BUFFER_DELAY = 12e-12
# a decision is read this long after its sampling edge, and the next input is set at the same moment, 19.5 ps
# before the same phase's next sampling edge. The rs latch's falling output takes up to 120 ps at ss with doubled
# wires, so a read between levels is taken again a period later (late_read). The read falls on a corner of the
# bench clock, where ngspice places a time point anyway, because a pause between corners costs about five more.
READ_AFTER = PERIOD - 7.5e-12 - BUFFER_DELAY
WARMUP = 4
# cal_en reaches the wide calibration select through a minimum inverter, so a change of mode takes more than the
# half UI between a decision and the next sampling edge; the decisions of these periods are not used
MODE_SETTLE = 2
# periods at one trim code before a decision counts as settled
SETTLED = 6
STEP = 2e-12

# pad share of one sampler: the DRAM driver against the termination (40 and 60 ohm) and a quarter of the pad
PAD_OHM = 24
PAD_CAP = "50f"
BIG = 0.15
SPAN = 0.128
SPAN_STEPS = 10
NEAR_SPAN = 0.016
NEAR_STEPS = 7
TABLE_STEP = 0.01
# a calibration decision is taken as 1 without simulation when the threshold predicted from the untrimmed one and
# the trim table lies this far below the input, plus this share of the trim step
SKIP_MARGIN = 6e-3
SKIP_WEIGHT = 0.25
# a sweep that starts below code 0 has just moved the whole bank to the other output, whose floating plates
# settle over tens of periods; a sweep from -31 had done so long before it reached the flip
SIGN_SETTLE = 12
# a fall of the threshold smaller than half of this is not counted as a reversal
RESOLUTION = 2 * SPAN / 2 ** SPAN_STEPS


class OffsetError(Exception):
    pass


# set when one run fails, so that the runs beside it stop at their next pause
ABORT = threading.Event()


# codes

def dac_volts(code, vdd):
    if not 0 <= code <= 127:
        raise OffsetError(f"ref_dac code {code} lies outside 0 to 127")
    return vdd * (0.45 + code * 0.5 / 127)


def trim_bits(code, sign=None):
    """Bits 0 to 4 the magnitude, bit 5 set raises the threshold. The logic sends code 0 with bit 5 set; sign
    picks the other zero."""
    if not -TRIM_TOP <= code <= TRIM_TOP:
        raise OffsetError(f"trim code {code} lies outside -{TRIM_TOP} to {TRIM_TOP}")
    positive = code >= 0 if sign is None else bool(sign)
    if code and positive != (code > 0):
        raise OffsetError(f"trim code {code} cannot have sign {sign}")
    return [(abs(code) >> bit) & 1 for bit in range(5)] + [1 if positive else 0]


def table_codes():
    """All 64 codes in order of threshold: -31 to -0, then +0 to +31, as (code, sign)."""
    return [(-magnitude, 0) for magnitude in range(TRIM_TOP, -1, -1)] + [(magnitude, 1) for magnitude in range(TRIM_TOP + 1)]


# netlists

def subcircuits(text):
    """Subcircuit bodies by name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in joined.split("\n"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise OffsetError(f"subcircuit {current[0]} has no .ends before {words[1] if len(words) > 1 else '.subckt'}")
            if len(words) < 2:
                raise OffsetError("a .subckt line names no subcircuit")
            current = (words[1].lower(), [line])
        elif keyword.startswith(".ends"):
            if current is None:
                raise OffsetError(".ends without .subckt")
            found[current[0]] = current[1] + [line]
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise OffsetError(f"subcircuit {current[0]} has no .ends")
    return found


def devices(lines):
    return [line for line in lines[1:-1] if line.split() and line.split()[0][0] in "nN"]


def with_mismatch(lines, name, shifts):
    """A copy of a subcircuit under a new name, each device with its own threshold shift in volts."""
    body = devices(lines)
    if len(shifts) != len(body):
        raise OffsetError(f"{len(shifts)} threshold shifts for {len(body)} devices of {lines[0].split()[1]}")
    header = lines[0].split()
    copied, index = [" ".join([header[0], name] + header[2:])], 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "nN":
            text, _, comment = line.partition("$")
            if "delvtrand" in text.lower():
                raise OffsetError(f"{words[0]} of {header[1]} already sets delvtrand")
            if not re.search(r"\b[np]mos_\w+\b", text):
                raise OffsetError(f"{words[0]} of {header[1]} names no device model")
            line = f"{text.rstrip()} delvtrand={shifts[index]:.6e}" + (f" ${comment}" if comment else "")
            index += 1
        copied.append(line)
    return copied + [lines[-1]]


def draw(seed, counts):
    """Threshold shifts for every device of the four chains, in sampler order and then cell order."""
    generator = np.random.default_rng(seed)
    return {(sampler, cell): generator.normal(0.0, SIGMA, count)
            for sampler in SAMPLERS for cell, count in counts.items()}


def slice_copy(text, name, cells):
    """rx_slice under a new name, with each sampler's pad and cal_en on its own port and its cells renamed.

    cells maps (sampler, cell) to the name of that instance's copy.
    """
    bodies = subcircuits(text)
    if "rx_slice" not in bodies:
        raise OffsetError("circuits/rx_slice.sp holds no subcircuit rx_slice")
    lines = bodies["rx_slice"]
    ports = lines[0].split()[2:]
    for port in ("pad", "cal_en"):
        if port not in ports:
            raise OffsetError(f"rx_slice has no port {port}")
    ports = [port for port in ports if port not in ("pad", "cal_en")]
    ports = [f"pad_{sampler}" for sampler in SAMPLERS] + [f"cal_en_{sampler}" for sampler in SAMPLERS] + ports
    copied, seen = [f".subckt {name} " + " ".join(ports)], set()
    for line in lines[1:-1]:
        words = line.split()
        for cell, prefix in MISMATCHED.items():
            for sampler in SAMPLERS:
                if words and words[0].lower() == f"{prefix}_{sampler}".lower():
                    if words[-1].lower() != cell:
                        raise OffsetError(f"{words[0]} of rx_slice is not a {cell}")
                    if cell == "cs_sampler":
                        if words[1] != "pad" or words[5] != "cal_en":
                            raise OffsetError(f"{words[0]} of rx_slice does not take pad and cal_en first and fifth")
                        words[1], words[5] = f"pad_{sampler}", f"cal_en_{sampler}"
                    words[-1] = cells[(sampler, cell)]
                    line = " ".join(words)
                    seen.add((sampler, cell))
        copied.append(line)
    missing = [f"{MISMATCHED[cell]}_{sampler}" for sampler in SAMPLERS for cell in MISMATCHED if (sampler, cell) not in seen]
    if missing:
        raise OffsetError(f"rx_slice has no instance {', '.join(missing)}")
    return copied + [".ends"]


def retime_input(lines):
    """The input stage of rx_retime, as RETIME_INPUT: the devices that its clock drives and the capacitors on their
    nets. That stage is the retime's load on the strongarm clock."""
    ports = lines[0].split()[2:]
    for port in ("clk", "vdd", "vss"):
        if port not in ports:
            raise OffsetError(f"rx_retime has no port {port}")
    elements = [line for line in lines[1:-1] if line.split("$")[0].split() and not line.lstrip().startswith("*")]
    stage = [line for line in elements if line.split()[0][0] in "nN" and line.split()[2] == "clk"]
    if not stage:
        raise OffsetError("rx_retime has no device driven by its clock")
    nets = {net for line in stage for net in line.split()[1:5]}
    stage += [line for line in elements if line.split()[0][0] in "cC" and set(line.split()[1:3]) <= nets | SUPPLIES]
    left = [line.split()[0] for line in elements if line not in stage and "clk" in line.split("$")[0].split()[1:]]
    if left:
        raise OffsetError(f"{', '.join(left)} of rx_retime also loads its clock")
    return [f".subckt {RETIME_INPUT} clk vdd vss", *stage, f".ends {RETIME_INPUT}"]


def pruned(lines, retime_ports):
    """The slice copy without its dfe muxes, with each retime cut down to its input stage, and without the nets and
    ports that are then left with nothing on them. retime_ports is the port list of rx_retime."""
    kept = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "dfe_mux":
            continue
        if words and words[0][0] in "xX" and words[-1].lower() == "rx_retime":
            if len(words) != len(retime_ports) + 2:
                raise OffsetError(f"{words[0]} of rx_slice has {len(words) - 2} nets for the {len(retime_ports)} ports "
                                  "of rx_retime")
            nets = dict(zip(retime_ports, words[1:-1]))
            line = " ".join([words[0], nets["clk"], nets["vdd"], nets["vss"], RETIME_INPUT])
        kept.append(line)
    used = set()
    for line in kept:
        words = line.split()
        if words and words[0][0] in "xX":
            used |= set(words[1:-1])
        elif words and words[0][0] in "nN":
            used |= set(words[1:5])
    kept = [line for line in kept if not line.split() or line.split()[0][0] not in "cC"
            or set(line.split()[1:3]) - {"vss"} <= used]
    ports = [port for port in lines[0].split()[2:] if port in used]
    return [" ".join(lines[0].split()[:2] + ports), *kept, lines[-1]]


# searches

@dataclasses.dataclass
class Probe:
    level: float = 0.0           # pad minus reference, volts; ignored in calibration
    code: int = 0
    sign: int = None
    calibrate: bool = False
    phase: str = "untrimmed"     # the search the period belongs to, for the profile of the run


@dataclasses.dataclass
class Seen:
    decision: int                # 1 when the input lies above the threshold
    difference: float = 0.0      # out_ref minus out_pad when the strongarm fired, volts


def bisect(code, centre, span, steps, phase="untrimmed"):
    """Threshold by halving [centre - span, centre + span]; None when every decision had the same value, so the
    threshold lies outside."""
    low, high, answers = centre - span, centre + span, set()
    for _ in range(steps):
        middle = (low + high) / 2
        seen = yield Probe(middle, code, phase=phase)
        answers.add(seen.decision)
        if seen.decision:
            high = middle
        else:
            low = middle
    return (low + high) / 2 if len(answers) == 2 else None


def nearer_code(step, count, previous):
    """The logic's choice at the first step whose majority is 0: the step or the one before it, whichever count
    lies nearer to half the decisions, the one before on a tie."""
    half = DECISIONS // 2
    return step - 1 if abs(count - half) >= abs(previous - half) else step


def walk(start=-TRIM_TOP):
    """The logic's calibration: the trim swept up from -31 with the input tied to the threshold.

    Returns the code it keeps and whether it flagged a calibration failure. The sweep is simulated from start on;
    the codes below start are those that first_code found to read 1. The first periods in calibration only let
    cal_en and the trim settle. A step's decision is taken in the second period at its code. A trim capacitor
    whose plate is let go or the sign that moves the bank takes several periods to settle, and the logic's 64
    decisions a step are dominated by the settled ones, so a step that reads 0 is held for SETTLED periods and
    its last decision taken; from a settled 0 the codes below are checked the same way until one reads 1.
    """
    if not -TRIM_TOP <= start <= TRIM_TOP:
        raise OffsetError(f"the calibration sweep cannot start at code {start}")
    for _ in range(MODE_SETTLE + (SIGN_SETTLE if -TRIM_TOP < start < 0 else 0)):
        yield Probe(code=start, calibrate=True, phase="calibration")

    def settled(step):
        for _ in range(SETTLED - 1):
            yield Probe(code=step, calibrate=True, phase="calibration")
        seen = yield Probe(code=step, calibrate=True, phase="calibration")
        return seen.decision

    for step in range(start, TRIM_TOP + 1):
        yield Probe(code=step, calibrate=True, phase="calibration")
        seen = yield Probe(code=step, calibrate=True, phase="calibration")
        if seen.decision or (yield from settled(step)):
            if step == TRIM_TOP:
                return TRIM_TOP, True
            continue
        flip = step
        while flip > -TRIM_TOP and not (yield from settled(flip - 1)):
            flip -= 1
        if flip == -TRIM_TOP:
            return -TRIM_TOP, True
        return nearer_code(flip, 0, DECISIONS), False
    raise OffsetError("the calibration sweep ended without a decision")


def table_index(code):
    """Place of a logic code in the trim table; the logic sends code 0 as +0."""
    if not -TRIM_TOP <= code <= TRIM_TOP:
        raise OffsetError(f"trim code {code} lies outside -{TRIM_TOP} to {TRIM_TOP}")
    return code + TRIM_TOP if code < 0 else code + TRIM_TOP + 1


def predicted_step(table, code):
    """How far a trim code moves the threshold from code 0, by the table of the sampler without mismatch."""
    table = np.asarray(table, dtype=float)
    if len(table) != 2 * (TRIM_TOP + 1) or not np.all(np.isfinite(table)):
        raise OffsetError(f"a trim table must hold {2 * (TRIM_TOP + 1)} finite thresholds")
    return float(table[table_index(code)] - table[table_index(0)])


def skip_bound(step):
    return SKIP_MARGIN + SKIP_WEIGHT * abs(step)


def first_code(untrimmed, table):
    """The lowest code whose calibration decision is not known to be 1, where the simulated sweep starts.

    The codes below it are not simulated. Each is taken to read 1 because the sampler's own untrimmed threshold,
    moved by that code's step in the trim table of the sampler without mismatch, lies below the tied input by
    more than skip_bound of the step. The table carries the trim's reversals; the bound covers a mismatched
    sampler's trim weight, the calibration path against the pad path and the table's own error, and calibrated
    checks it again at the code the sweep keeps.
    """
    for code in range(-TRIM_TOP, TRIM_TOP + 1):
        step = predicted_step(table, code)
        if untrimmed + step >= -skip_bound(step):
            return code
    return TRIM_TOP


@dataclasses.dataclass
class Result:
    untrimmed: float
    trimmed: float
    code: int
    failed: bool
    start: int = -TRIM_TOP
    predicted: float = None      # trimmed threshold by the table, when the sweep was started from it
    swept_again: bool = False    # the table missed the sampler and every code was simulated


def calibrated(table=None):
    """Untrimmed threshold, the logic's calibration and the trimmed threshold of one sampler, relative to its
    reference. table, when given, returns the trim table of the sampler without mismatch at the same reference,
    and the sweep starts at first_code; without it every code from -31 is simulated. When the trimmed threshold
    lies further from the table's prediction than the bound of first_code, the sweep is run again from -31."""
    untrimmed = yield from bisect(0, 0.0, SPAN, SPAN_STEPS)
    if untrimmed is None:
        upper = yield Probe(BIG, 0)
        lower = yield Probe(-BIG, 0)
        if upper.decision == lower.decision:
            raise OffsetError(f"the sampler chain reads +{BIG * 1e3:.0f} mV and -{BIG * 1e3:.0f} mV alike")
        raise OffsetError(f"the untrimmed threshold lies beyond {SPAN * 1e3:.0f} mV")
    known = None if table is None else table()
    start = -TRIM_TOP if known is None else first_code(untrimmed, known)
    code, failed, trimmed = yield from swept(start)
    if known is None:
        return Result(untrimmed, trimmed, code, failed)
    step = predicted_step(known, code)
    predicted = untrimmed + step
    if abs(trimmed - predicted) < skip_bound(step):
        return Result(untrimmed, trimmed, code, failed, start, predicted)
    # the table misses this sampler, so the codes passed over are not shown to read 1: the whole sweep is run
    code, failed, trimmed = yield from swept(-TRIM_TOP)
    return Result(untrimmed, trimmed, code, failed, -TRIM_TOP, None, True)


def swept(start):
    """The logic's sweep from start and the threshold at the code it keeps."""
    code, failed = yield from walk(start)
    for _ in range(MODE_SETTLE):
        yield Probe(0.0, code, phase="trimmed")
    trimmed = None if failed else (yield from bisect(code, 0.0, NEAR_SPAN, NEAR_STEPS, "trimmed"))
    if trimmed is None:
        trimmed = yield from bisect(code, 0.0, SPAN, SPAN_STEPS, "trimmed")
    if trimmed is None:
        raise OffsetError(f"the threshold at trim code {code} lies beyond {SPAN * 1e3:.0f} mV")
    return code, failed, trimmed


def trim_table(codes):
    """Threshold at each (code, sign) from the chain's output at the strongarm clock, TABLE_STEP either side, after
    one period for each trim bit that changed."""
    table, bits = [], None
    for code, sign in codes:
        changed = 1 if bits is None else sum(old != new for old, new in zip(bits, trim_bits(code, sign)))
        bits = trim_bits(code, sign)
        for _ in range(changed):
            yield Probe(TABLE_STEP, code, sign, phase="table")
        above = yield Probe(TABLE_STEP, code, sign, phase="table")
        below = yield Probe(-TABLE_STEP, code, sign, phase="table")
        gain = (above.difference - below.difference) / (2 * TABLE_STEP)
        if gain <= 0:
            raise OffsetError(f"the sampler output does not rise with its input at trim code {code}")
        table.append(-(above.difference + below.difference) / 2 / gain)
    return np.array(table)


# figures

def worst(values):
    """The value of greatest size, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no finite offsets to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def reversals(thresholds):
    """Code steps whose threshold falls by more than half the search resolution."""
    return int(np.sum(np.diff(np.asarray(thresholds, dtype=float)) < -RESOLUTION / 2))


def range_sides(thresholds):
    """How far the trim moves the threshold down (from -0 to -31) and up (from +0 to +31), in table order."""
    thresholds = np.asarray(thresholds, dtype=float)
    if len(thresholds) != 2 * (TRIM_TOP + 1):
        raise OffsetError(f"a trim table has {len(thresholds)} codes, not {2 * (TRIM_TOP + 1)}")
    return thresholds[TRIM_TOP] - thresholds[0], thresholds[-1] - thresholds[TRIM_TOP + 1]


def joined_table(first, second):
    """One table of 64 codes from two samplers of the same design: the first measured over codes -31 to +0, the
    second over -0 to +31. Each step is taken within one sampler, and the second half is shifted onto the first
    at +0."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    half = TRIM_TOP + 1
    if len(first) != half + 1 or len(second) != half + 1:
        raise OffsetError("each half of a trim table must hold 33 codes")
    return np.concatenate([first, second[2:] - second[1] + first[-1]])


# ngspice

@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rfac: float
    cfac: float
    wire: float
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path


def check_output(name, lines):
    bad = [line for line in lines if re.search(r"(?i)\berror\b|aborted|timestep too small|singular", line)]
    if bad:
        raise OffsetError(f"ngspice failed on {name}: {bad[0].strip()[:160]}")


def echoed(name, lines, prefix):
    """Values echoed as 'prefix key value'."""
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == prefix:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise OffsetError(f"{name}: unreadable line {line.strip()!r}") from None
            if not np.isfinite(found[words[1]]):
                raise OffsetError(f"{name}: {words[1]} is not finite")
    return found


def printed(name, lines, expressions):
    """Values of 'print EXPRESSION' in the order asked, from lines 'EXPRESSION = value'."""
    values = []
    for expression in expressions:
        pattern = re.compile(r"^(?:ngspice \d+ -> )?" + re.escape(expression) + r"\s*=\s*(\S+)\s*$")
        hits = [pattern.match(line.strip()) for line in lines]
        hits = [hit for hit in hits if hit]
        if len(hits) != 1:
            raise OffsetError(f"{name}: ngspice printed {expression} {len(hits)} times, not once")
        try:
            values.append(float(hits[0].group(1)))
        except ValueError:
            raise OffsetError(f"{name}: {expression} is not a number ({hits[0].group(1)!r})") from None
        if not np.isfinite(values[-1]):
            raise OffsetError(f"{name}: {expression} is not finite")
    return values


class Session:
    """One ngspice process driven through its standard input, paused at given times between sampling edges."""

    def __init__(self, corner, name, text):
        self.name, self.count = name, 0
        (corner.folder / f"{name}.sp").write_text(text)
        self.log = open(corner.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=corner.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, commands):
        self.count += 1
        marker = f"offset_sync_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise OffsetError(f"ngspice stopped early on {self.name}.sp, see its log") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise OffsetError(f"ngspice stopped early on {self.name}.sp, see its log")
            self.log.write(line)
            if line.strip() == marker or line.strip().endswith(f"-> {marker}"):
                break
            lines.append(line)
        check_output(f"{self.name}.sp", lines)
        return lines

    def close(self):
        """Ends the run and returns its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        if self.process.returncode != 0:
            raise OffsetError(f"ngspice exited with {self.process.returncode} on {self.name}.sp")
        return usage.ru_utime + usage.ru_stime

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def batch(corner, name, text):
    """A plain ngspice run; returns its output lines and CPU seconds."""
    (corner.folder / f"{name}.sp").write_text(text)
    with open(corner.folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    lines = (corner.folder / f"{name}.log").read_text(errors="replace").split("\n")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise OffsetError(f"ngspice exited with {code} on {name}.sp")
    check_output(f"{name}.sp", lines)
    return lines, usage.ru_utime + usage.ru_stime


def includes(corner):
    return [f".include {corner.header}", f".include {corner.netlist}"]


def source(name, node, value, ohms):
    return [f"v{name} {node}_src 0 {value}", f"r{name} {node}_src {node} {ohms}"]


# reference

def reference_run(corner):
    """ref_dac at codes 84 and 52: each output's open-circuit voltage, and its impedance at 1 Hz (the output
    resistance) and at 1 GHz (the decoupling)."""
    vdd = corner.vdd
    body = [".options noopiter gminsteps=0 srcsteps=1", "vsupply vdd 0 {vdd}", "ihi 0 vref_hi dc 0 ac 1",
            "ilo 0 vref_lo dc 0 ac 1"]
    for name, code in (("hi", HI_CODE), ("lo", LO_CODE)):
        for bit in range(7):
            body += source(f"{name}{bit}", f"{name}_code_{bit}", f"dc {vdd * ((code >> bit) & 1)}", 1000)
    ports = " ".join([f"hi_code_{bit}" for bit in range(7)] + [f"lo_code_{bit}" for bit in range(7)])
    body += [f"xdac {ports} vref_hi vref_lo vdd 0 ref_dac"]
    control = [".control", "op", "echo \"offset_ref hi_v $&v(vref_hi)\"", "echo \"offset_ref lo_v $&v(vref_lo)\"",
               "alter ilo acmag = 0", "ac dec 1 1 1g", "let rhi = mag(v(vref_hi)[0])", "let zhi = mag(v(vref_hi)[9])",
               "echo \"offset_ref hi_r $&rhi\"", "echo \"offset_ref hi_z $&zhi\"",
               "alter ilo acmag = 1", "alter ihi acmag = 0", "ac dec 1 1 1g", "let rlo = mag(v(vref_lo)[0])",
               "let zlo = mag(v(vref_lo)[9])", "echo \"offset_ref lo_r $&rlo\"", "echo \"offset_ref lo_z $&zlo\"",
               ".endc"]
    lines, cpu = batch(corner, "offset_reference", "\n".join(["offset bench: ref_dac outputs", *includes(corner), *body,
                                                              *control, ".end", ""]))
    values = echoed("offset_reference.sp", lines, "offset_ref")
    missing = [key for key in ("hi_v", "lo_v", "hi_r", "lo_r", "hi_z", "lo_z") if key not in values]
    if missing:
        raise OffsetError(f"offset_reference.sp printed no {', '.join(missing)}")
    references = {}
    for name, code in (("hi", HI_CODE), ("lo", LO_CODE)):
        volts = values[f"{name}_v"]
        if abs(volts - dac_volts(code, vdd)) > 0.01:
            raise OffsetError(f"vref_{name} is {volts * 1e3:.1f} mV at code {code}, not near {dac_volts(code, vdd) * 1e3:.1f} mV")
        ohms = values[f"{name}_r"]
        farads = 1 / (2 * np.pi * 1e9 * values[f"{name}_z"])
        if not 1e3 < ohms < 1e6 or not 0.1e-12 < farads < 100e-12:
            raise OffsetError(f"vref_{name} has {ohms:.3g} ohm and {farads:.3g} F, out of any sensible range")
        references[name] = (volts, ohms, farads)
    return references, cpu


# offset decks

def sample_time(index, odd):
    return CLOCK_START + 7.5e-12 + BUFFER_DELAY + index * PERIOD + (PERIOD / 2 if odd else 0)


def deck(corner, title, cells, slice_lines, slice_name, references, first):
    """The slice copy between its clocks, references and per-sampler pads; first holds each sampler's first Probe."""
    vdd = corner.vdd
    ports = slice_lines[0].split()[2:]
    known = {f"pad_{s}" for s in SAMPLERS} | {f"cal_en_{s}" for s in SAMPLERS} | {
        "vref_hi", "vref_lo", "ck0", "ck180", "dfe_force_0", "dfe_force_1", "d_even", "d_odd", "vdd", "vss"} | {
        f"trim_{s}_{bit}" for s in SAMPLERS for bit in range(6)}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise OffsetError(f"rx_slice has ports that the offset bench does not drive: {', '.join(unknown)}")
    body = ["vsupply vdd 0 {vdd}",
            f"vclock clock_src 0 pulse(0 {{vdd}} {CLOCK_START:.6e} 15p 15p 47.5p {PERIOD:.6e})",
            "rclock clock_src clock 100", "xbuffer clock ck0 ck180 vdd 0 clk_buf",
            "* the divider and the rest of the slice on each phase",
            "cck0_rest ck0 0 {15f*cfac}", "cck180_rest ck180 0 {15f*cfac}"]
    ics = []
    for name in ("hi", "lo"):
        volts, ohms, farads = references[name]
        body += [f"vref_{name} vref_{name}_src 0 dc {volts:.6f}", f"rref_{name} vref_{name}_src vref_{name} {ohms:.6g}",
                 f"cref_{name} vref_{name} 0 {farads:.6g}"]
        ics.append(f"v(vref_{name})={volts:.6f}")
    for sampler in SAMPLERS:
        volts = references[sampler[2:]][0]
        probe = first[sampler]
        body += [f"vpad_{sampler} pad_{sampler}_src 0 dc {volts + probe.level:.6f}",
                 f"rpad_{sampler} pad_{sampler}_src pad_{sampler} {{{PAD_OHM}*rfac}}",
                 f"cpad_{sampler} pad_{sampler} 0 {{{PAD_CAP}*cfac}}"]
        body += source(f"cal_{sampler}", f"cal_en_{sampler}", f"dc {vdd if probe.calibrate else 0}", 1000)
        for bit, on in enumerate(trim_bits(probe.code, probe.sign)):
            body += source(f"trim_{sampler}_{bit}", f"trim_{sampler}_{bit}", f"dc {vdd * on}", 1000)
        ics += [f"v(xslice.xsampler_{sampler}.{node})={volts:.6f}" for node in ("in_ref", "samp_ref", "in_pad", "samp_pad")]
    for bit in range(2):
        if f"dfe_force_{bit}" in ports:
            body += source(f"force{bit}", f"dfe_force_{bit}", "dc 0", 1000)
    body += [f"xslice {' '.join('0' if port == 'vss' else port for port in ports)} {slice_name}", ".ic " + " ".join(ics)]
    saved = [f"v(xslice.dec_{s})" for s in SAMPLERS] + ["v(vref_hi)", "v(vref_lo)", "v(xslice.ck_sa_even)",
                                                         "v(xslice.ck_sa_odd)"]
    saved += [f"v(xslice.cs_{s}_{side})" for s in SAMPLERS for side in ("pad", "ref")]
    body += [".save " + " ".join(saved)]
    return "\n".join([title, *includes(corner), *cells, *slice_lines, *body, ".end", ""])


def run_deck(corner, name, cells, slice_lines, slice_name, references, procedures, analog=False):
    """Runs the four samplers' procedures together, one sampling edge each a period, and returns their results,
    the mean of each reference, the CPU seconds of the run, the count of unsettled decisions and the periods
    spent in each search."""
    vdd, probes, results, readings = corner.vdd, {}, {}, {s: [] for s in SAMPLERS}
    unsettled = {"again": 0, "as_it_stands": 0}
    periods, late = {"deck": 0}, {s: 0 for s in SAMPLERS}
    for sampler, procedure in procedures.items():
        probes[sampler] = next(procedure)
    limit = WARMUP + 4 + 4 * MODE_SETTLE + 2 * SPAN_STEPS + 4 * TRIM_TOP + 2 * TRIM_TOP * SETTLED + NEAR_STEPS + 12 * (TRIM_TOP + 2)
    stop = sample_time(limit + 2, True)
    session = Session(corner, name, deck(corner, f"offset bench: {name}", cells, slice_lines, slice_name, references,
                                         probes))
    try:
        index, odd = WARMUP, False
        session.send([f"stop when time > {sample_time(index, odd) + READ_AFTER:.6e}",
                      f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e} uic"])
        while len(results) < len(procedures):
            if ABORT.is_set():
                raise OffsetError(f"{name}: stopped because another run failed")
            if index >= limit:
                raise OffsetError(f"{name}: the searches took more than {limit} periods")
            moment = sample_time(index, odd) + READ_AFTER
            phase = [s for s in SAMPLERS if (s[0] == "o") == odd and s not in results]
            expressions = ["time[length(time)-1]", "v(vref_hi)[length(time)-1]", "v(vref_lo)[length(time)-1]"]
            expressions += [f"v(xslice.dec_{s})[length(time)-1]" for s in phase]
            commands = [f"print {expression}" for expression in expressions]
            if analog:
                clock = "ck_sa_odd" if odd else "ck_sa_even"
                for s in phase:
                    commands += [f"meas tran offset_{s}_{side} find v(xslice.cs_{s}_{side}) when "
                                 f"v(xslice.{clock})={vdd / 2:.4f} rise=last" for side in ("ref", "pad")]
            lines = session.send(commands)
            values = printed(name, lines, expressions + ([f"offset_{s}_{side}" for s in phase for side in ("ref", "pad")]
                                                          if analog else []))
            now, vref = values[0], {"hi": values[1], "lo": values[2]}
            if not moment <= now < moment + 3 * STEP:
                raise OffsetError(f"{name}: paused at {now:.4e} s, not just after {moment:.4e} s")
            alters = []
            for number, sampler in enumerate(phase):
                level = values[3 + number]
                difference = values[3 + len(phase) + 2 * number] - values[4 + len(phase) + 2 * number] if analog else 0.0
                reference = vref[sampler[2:]]
                readings[sampler].append(reference)
                periods[probes[sampler].phase] = periods.get(probes[sampler].phase, 0) + 1
                if not analog and late_read(level, vdd, late[sampler]):
                    late[sampler] += 1
                    unsettled["again"] += 1
                    continue
                unsettled["as_it_stands"] += late[sampler] > 0 and 0.2 * vdd < level < 0.8 * vdd
                late[sampler] = 0
                seen = Seen(1 if level > vdd / 2 else 0, difference)
                try:
                    probe = procedures[sampler].send(seen)
                except StopIteration as finished:
                    results[sampler] = finished.value
                    continue
                alters += changes(sampler, probes[sampler], probe, references, vdd)
                probes[sampler] = probe
            periods["deck"] += odd
            index, odd = (index + 1, False) if odd else (index, True)
            session.send(alters + ["delete all", f"stop when time > {sample_time(index, odd) + READ_AFTER:.6e}", "resume"])
        cpu = session.close()
    except BaseException:
        session.kill()
        raise
    means = {sampler: float(np.mean(values)) for sampler, values in readings.items()}
    return results, means, cpu, unsettled, periods


def late_read(level, vdd, before):
    """Whether a decision is read again a period later, with its input held, because the rs latch output has not
    reached a logic level READ_AFTER past its sampling edge. A falling output can be that slow on a clear
    decision (ss with doubled wires), and with the input held the latch has nothing to change in the next period.
    A second read between levels is a slow decision of the strongarm itself, whose input then lies within a
    fraction of a millivolt of its threshold, and is taken as it stands."""
    return not before and 0.2 * vdd < level < 0.8 * vdd


def changes(sampler, old, new, references, vdd):
    alters = []
    if new.level != old.level or new.calibrate != old.calibrate:
        alters.append(f"alter vpad_{sampler} dc = {references[sampler[2:]][0] + new.level:.6f}")
    if new.calibrate != old.calibrate:
        alters.append(f"alter vcal_{sampler} dc = {vdd if new.calibrate else 0}")
    for bit, (was, now) in enumerate(zip(trim_bits(old.code, old.sign), trim_bits(new.code, new.sign))):
        if was != now:
            alters.append(f"alter vtrim_{sampler}_{bit} dc = {vdd * now}")
    return alters


# the bench

def cell_copies(netlist_text, seed):
    """Per-instance copies of the mismatched cells for one seed, and the names of the copies."""
    bodies = subcircuits(netlist_text)
    missing = [cell for cell in MISMATCHED if cell not in bodies]
    if missing:
        raise OffsetError(f"the netlist holds no {', '.join(missing)}")
    counts = {cell: len(devices(bodies[cell])) for cell in MISMATCHED}
    for cell, count in counts.items():
        if count == 0:
            raise OffsetError(f"{cell} holds no devices")
    shifts = draw(seed, counts)
    lines, names = [], {}
    for sampler in SAMPLERS:
        for cell in MISMATCHED:
            names[(sampler, cell)] = f"{cell}_seed{seed}_{sampler}"
            lines += with_mismatch(bodies[cell], names[(sampler, cell)], shifts[(sampler, cell)])
    return lines, names, np.concatenate(list(shifts.values()))


def bench_slice(netlist_text, slice_text, name, cells):
    """The pruned slice copy and the input stage of the retime that it instances."""
    bodies = subcircuits(netlist_text)
    if "rx_retime" not in bodies:
        raise OffsetError("the netlist holds no rx_retime")
    retime = bodies["rx_retime"]
    return retime_input(retime), pruned(slice_copy(slice_text, name, cells), retime[0].split()[2:])


def seed_run(corner, netlist_text, slice_text, references, seed, tables=None):
    """tables, when given, returns the trim tables by reference name once the table run has them."""
    cells, names, shifts = cell_copies(netlist_text, seed)
    slice_name = f"offset_slice_seed{seed}"
    stages, slice_lines = bench_slice(netlist_text, slice_text, slice_name, names)
    cells += stages
    procedures = {sampler: calibrated(None if tables is None else (lambda name=sampler[2:]: tables()[name]))
                  for sampler in SAMPLERS}
    results, means, cpu, unsettled, periods = run_deck(corner, f"offset_seed{seed}", cells, slice_lines, slice_name,
                                                       references, procedures)
    # thresholds were searched about each reference's open-circuit voltage; move them onto the reference node
    for sampler, result in results.items():
        shift = references[sampler[2:]][0] - means[sampler]
        result.untrimmed += shift
        result.trimmed += shift
        if result.predicted is not None:
            result.predicted += shift
    return results, shifts, cpu, unsettled, periods


def table_run(corner, netlist_text, slice_text, references):
    names = {(sampler, cell): cell for sampler in SAMPLERS for cell in MISMATCHED}
    stages, slice_lines = bench_slice(netlist_text, slice_text, "offset_slice_nominal", names)
    codes = table_codes()
    halves = {"e_hi": codes[:TRIM_TOP + 2], "o_hi": codes[TRIM_TOP:], "e_lo": codes[:TRIM_TOP + 2], "o_lo": codes[TRIM_TOP:]}
    results, _, cpu, _, periods = run_deck(corner, "offset_table", stages, slice_lines, "offset_slice_nominal", references,
                                           {sampler: trim_table(half) for sampler, half in halves.items()}, analog=True)
    return {name: joined_table(results[f"e_{name}"], results[f"o_{name}"]) for name in ("hi", "lo")}, cpu, periods


def measure(corner, jobs=2, full_sweep=True):
    for name, value, low, high in (("vdd", corner.vdd, 0.5, 0.9), ("temp", corner.temp, -40, 150),
                                   ("rfac", corner.rfac, 0.5, 2), ("cfac", corner.cfac, 0.5, 2),
                                   ("wire", corner.wire, 0, 1e-14)):
        if not low <= value <= high:
            raise OffsetError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise OffsetError(f"{path} is missing")
    if not 1 <= jobs <= 4:
        raise OffsetError(f"jobs = {jobs} is not 1 to 4")
    netlist_text = corner.netlist.read_text()
    slice_text = (ROOT / "circuits" / "rx_slice.sp").read_text()
    references, reference_cpu = reference_run(corner)
    cpu = {"reference": reference_cpu}

    from concurrent.futures import ThreadPoolExecutor
    ABORT.clear()
    # the table is submitted first, so a seed run that waits for it never holds the only worker
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        table_job = pool.submit(table_run, corner, netlist_text, slice_text, references)
        known = None if full_sweep else (lambda: table_job.result()[0])
        seed_jobs = {seed: pool.submit(seed_run, corner, netlist_text, slice_text, references, seed, known)
                     for seed in SEEDS}
        try:
            tables, cpu["table"], table_periods = table_job.result()
            outcomes = {}
            for seed, job in seed_jobs.items():
                outcomes[seed] = job.result()
                cpu[f"seed{seed}"] = outcomes[seed][2]
        except BaseException:
            ABORT.set()
            for job in seed_jobs.values():
                job.cancel()
            raise
    return figures(references, tables, outcomes, cpu, table_periods)


def figures(references, tables, outcomes, cpu, table_periods):
    untrimmed = np.array([result.untrimmed for results, *_ in outcomes.values() for result in results.values()])
    trimmed = np.array([result.trimmed for results, *_ in outcomes.values() for result in results.values()])
    failures = sum(result.failed for results, *_ in outcomes.values() for result in results.values())
    shifts = np.concatenate([shifts for _, shifts, *_ in outcomes.values()])
    sigma = float(np.std(untrimmed, ddof=1))
    if not sigma > 0:
        raise OffsetError("the untrimmed offsets do not spread, so the mismatch did not reach the devices")
    sides = {name: range_sides(table) for name, table in tables.items()}
    values = {"trimmed_mv": abs(worst(trimmed)) * 1e3, "untrimmed_mv": abs(worst(untrimmed)) * 1e3,
              "samplers": len(untrimmed), "vth_sigma_mv": SIGMA * 1e3, "untrimmed_sigma_mv": sigma * 1e3,
              "trim_range_sigma": min(min(side) for side in sides.values()) / sigma,
              "trim_reversals": sum(reversals(table) for table in tables.values()),
              "calibration_failures": failures,
              "trimmed_worst_signed_mv": worst(trimmed) * 1e3, "untrimmed_worst_signed_mv": worst(untrimmed) * 1e3,
              "drawn_sigma_mv": float(np.std(shifts)) * 1e3, "devices_drawn": len(shifts),
              "decisions_read_again": sum(outcome[3]["again"] for outcome in outcomes.values()),
              "decisions_unsettled_as_they_stand": sum(outcome[3]["as_it_stands"] for outcome in outcomes.values())}
    predicted = [result.trimmed - result.predicted for results, *_ in outcomes.values() for result in results.values()
                 if result.predicted is not None]
    if predicted:
        values["table_prediction_worst_mv"] = abs(worst(predicted)) * 1e3
        values["calibration_codes_skipped"] = sum(result.start + TRIM_TOP for results, *_ in outcomes.values()
                                                  for result in results.values())
    values["calibration_swept_again"] = sum(result.swept_again for results, *_ in outcomes.values()
                                            for result in results.values())
    for seed, (results, *_) in outcomes.items():
        values |= {f"code_seed{seed}_{sampler}": result.code for sampler, result in results.items()}
    seed_periods = {}
    for *_, periods in outcomes.values():
        for phase, count in periods.items():
            seed_periods[phase] = seed_periods.get(phase, 0) + count
    values |= {"periods_seed_decks": seed_periods.pop("deck"), "periods_table_deck": table_periods["deck"]}
    values |= {f"sampler_periods_{phase}": count for phase, count in seed_periods.items()}
    values["sampler_periods_table"] = table_periods.get("table", 0)
    for name, (down, up) in sides.items():
        steps = np.diff(tables[name])
        values |= {f"trim_down_{name}_mv": down * 1e3, f"trim_up_{name}_mv": up * 1e3,
                   f"trim_smallest_step_{name}_mv": float(np.min(steps)) * 1e3,
                   f"trim_largest_step_{name}_mv": float(np.max(steps)) * 1e3}
    for name, (volts, ohms, farads) in references.items():
        values |= {f"vref_{name}_mv": volts * 1e3, f"vref_{name}_kohm": ohms / 1e3, f"vref_{name}_pf": farads * 1e12}
    values |= {f"cpu_s_{name}": seconds for name, seconds in cpu.items()}
    return values


# corner

def as_corner(where):
    return Corner(where["corner"], where["vdd"], where["temp"], where["rfac"], where["cfac"], where["wire"],
                  where["folder"], where["header"], where["netlist"])


def hand_corner(name, folder, changes):
    """Header and cells for a run outside signoff, as the block measurement makes them."""
    try:
        return as_corner(model_params.hand_corner(name, folder, changes))
    except model_params.ModelParamsError as error:
        raise OffsetError(str(error)) from None


def environment_corner():
    try:
        return as_corner(model_params.environment_corner())
    except model_params.ModelParamsError as error:
        raise OffsetError(str(error)) from None


def settings(text):
    changes = {}
    for item in filter(None, (text or "").split(",")):
        key, _, value = item.partition("=")
        try:
            changes[key.strip()] = float(value)
        except ValueError:
            raise OffsetError(f"--at {item!r} is not NAME=NUMBER") from None
    return changes


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampler offset before and after calibration, with mismatch")
    parser.add_argument("--corner", help="corner of signoff/dq_slice.limits.toml, for a run outside signoff")
    parser.add_argument("--at", help="changes to that corner, as vdd=0.665,temp=0")
    parser.add_argument("--folder", type=pathlib.Path, help="run folder for --corner (default build/offset/CORNER)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, 1 to 4")
    parser.add_argument("--from-table", action="store_true",
                        help="start each calibration sweep at first_code instead of code -31")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        if args.corner:
            corner = hand_corner(args.corner, (args.folder or ROOT / "build" / "offset" / args.corner).resolve(),
                                 settings(args.at))
        else:
            corner = environment_corner()
        values = measure(corner, args.jobs, not args.from_table)
    except (OffsetError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    usage = os.times()
    values["cpu_s"] = time.process_time() - started + usage.children_user + usage.children_system
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
