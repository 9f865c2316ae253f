#!/usr/bin/env python3
"""The transistor lane: a PRBS7 read through the channel and a write burst checked at the DRAM pad.

Run by signoff as a command bench. It reads the corner from SIGNOFF_* variables, includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR and prints its figures as name = value on stdout.
Two ngspice runs are made at the corner. The short front run (pad-side blocks and the clock path) places the
strobe and thresholds; the lane run simulates the whole dq_slice on those codes.
"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bits  # noqa: E402
import eye  # noqa: E402
import prbs  # noqa: E402
import waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 15e-12

LEVELS = ["rx_slice", "demux_2to8", "ser_8to2", "dq_slice"]
BENCH_PARTS = ["channel", "clock_channel", "dram_pad", "dram_driver", "dram_rx", "clock_source", "lane_channel"]

# read burst: idle high, a clock-like preamble, then PRBS7 from the DRAM
READ_START = 13 * UI
# the forwarded clock's rising crossings, every period from here, line up with the bit boundaries
CLOCK_REFERENCE = READ_START - 6 * PERIOD
RESET_RELEASE = 0.617e-9
PREAMBLE = [1, 0] * 4
READ_PRBS = 130
# write burst: idle words of ones around PRBS7 words from the slice
WRITE_WORDS = 5
TURNAROUND = 0.4e-9
LANE_END = 15e-9
FRONT_PRBS = 72
FRONT_CODES = [0, 9, 18, 27, 36, 45, 54, 63]
FRONT_HOLD = 4  # clock periods each code is held in the front run


class LaneError(Exception):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), pathlib.Path(os.environ["SIGNOFF_DIR"]),
                       pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
        except KeyError as missing:
            raise LaneError(f"{missing} is not set: run the lane through signoff (make lane)") from None


# stimulus

def source(name, node, value, resistance=100):
    """A bench source behind a real resistance, so every input sees a finite edge and impedance."""
    return [f"v{name} {node}_src 0 {value}", f"r{name} {node}_src {node} {resistance}"]


def level(on, vdd):
    return f"dc {vdd if on else 0}"


def step(times_levels, vdd):
    """PWL of a logic signal: (time, 0/1) pairs, each change a 20 ps ramp."""
    points = []
    for moment, value in times_levels:
        if points:
            points.append(f"{moment:.6e} {points[-1].split()[1]}")
        points.append(f"{moment + 20e-12:.6e} {vdd * value:.4f}")
    return "pwl(0 " + points[0].split()[1] + " " + " ".join(points) + ")"


def thermometer(code):
    return [1 if unit < code else 0 for unit in range(63)]


def dac_code(volts, vdd):
    """ref_dac: code 0 is 0.45*VDD and code 127 is 0.95*VDD."""
    return int(np.clip(round((volts / vdd - 0.45) * 127 / 0.5), 0, 127))


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def read_pattern(count):
    return PREAMBLE + prbs.prbs7(count, seed=0x7F)


def neighbour_patterns(count):
    return prbs.prbs7(count, seed=0x15), prbs.prbs7(count, seed=0x4B)


def static_inputs(codes, vdd):
    lines = []
    for unit, on in enumerate(thermometer(codes["delay"])):
        lines += source(f"dly{unit}", f"dly_therm_{unit}", level(on, vdd), 1000)
    for name in ("hi", "lo"):
        for bit, on in enumerate(code_bits(codes[name], 7)):
            lines += source(f"{name}{bit}", f"{name}_code_{bit}", level(on, vdd), 1000)
    for sampler in ("e_hi", "e_lo", "o_hi", "o_lo"):
        for bit in range(6):
            lines += source(f"trim_{sampler}{bit}", f"trim_{sampler}_{bit}", level(0, vdd), 1000)
    lines += source("cal", "cal_en", level(0, vdd), 1000)
    lines += source("force0", "dfe_force_0", level(0, vdd), 1000)
    lines += source("force1", "dfe_force_1", level(0, vdd), 1000)
    return lines


def dram_inputs(dq_bits, end_of_read, vdd):
    first_neighbour, second_neighbour = neighbour_patterns(int(LANE_END / UI) + 8)
    lines = []
    lines += source("dram_din", "dram_din", prbs.pwl([1] * round(READ_START / UI) + dq_bits + [1], UI, 0.0, 0, vdd, EDGE), 100)
    # neighbours are push-pull 40 ohm drivers, so their open-circuit voltage swings rail to rail
    lines += [f"vn1_din n1_din 0 {prbs.pwl(first_neighbour, UI, 0.0, 0, vdd, EDGE)}"]
    lines += [f"vn2_din n2_din 0 {prbs.pwl(second_neighbour, UI, 0.0, 0, vdd, EDGE)}"]
    lines += source("dram_oe", "dram_oe", step([(0, 1), (end_of_read, 0)], vdd), 100)
    lines += source("dram_term", "dram_term_en", step([(0, 0), (end_of_read, 1)], vdd), 100)
    return lines


# ngspice

def run_ngspice(deck, folder, stop):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|aborted|timestep too small", line)]
    if done.returncode != 0 or bad:
        raise LaneError(f"ngspice failed on {deck.name} (exit {done.returncode}): {(bad or ['see the log'])[0].strip()[:160]}")
    result = waves.read(folder / (deck.stem + ".txt"))
    if result.time[-1] < 0.999 * stop:
        raise LaneError(f"{deck.name} stopped at {result.time[-1]:.4g} s of {stop:.4g} s")
    return result


def deck_text(title, corner, body, vectors, stop, name, levels=()):
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    includes += [f".include {ROOT / 'circuits' / level}.sp" for level in levels]
    includes += [f".include {ROOT / 'testbench' / part}.sp" for part in BENCH_PARTS]
    control = [".options acct", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
               f"tran 1p {stop:.4e} 0 1p", f"wrdata {name}.txt " + " ".join(vectors), ".endc"]
    return "\n".join([title, *includes, *body, *control, ".end", ""])


def devices(netlist_text):
    return len(re.findall(r"(?im)^\s*n\w*\s.*\b[np]mos_lvt\b", netlist_text))


# front run: pad eye and strobe table

def front(corner):
    vdd = corner.vdd
    dq_bits = read_pattern(FRONT_PRBS)
    start = READ_START
    stop = start + len(dq_bits) * UI + 1.6e-9
    schedule = [(0.6e-9 + index * FRONT_HOLD * PERIOD, code) for index, code in enumerate(FRONT_CODES)]
    body = (ROOT / "testbench" / "lane_front.sp").read_text().split("\n")
    body += [f".param clock_start={CLOCK_REFERENCE:.6e}"]
    body += dram_inputs(dq_bits, stop + 1e-9, vdd)
    for unit in range(63):
        changes = [(moment, 1 if unit < code else 0) for moment, code in schedule]
        body += source(f"dly{unit}", f"dly_therm_{unit}", step(changes, vdd), 1000)
    body += source("div_rst", "div_rst_n", step([(0, 0), (RESET_RELEASE, 1)], vdd), 100)
    vectors = ["v(dq)", "v(ck0)", "v(tx_clk2g)"]
    (corner.folder / "front.sp").write_text(deck_text(f"dq slice front run, {corner.name}", corner, body, vectors, stop, "front"))
    result = run_ngspice(corner.folder / "front.sp", corner.folder, stop)

    first = len(PREAMBLE) + 1
    pad = eye.conditioned(result.time, result["v(dq)"], dq_bits, start, UI, first, len(dq_bits) - 6, 0.0, 1.5e-9)
    edges = bits.rising_edges(result.time, result["v(ck0)"], vdd / 2)
    delays = []
    for moment, code in schedule:
        inside = edges[(edges > moment + PERIOD) & (edges < moment + FRONT_HOLD * PERIOD)]
        if len(inside) < 2:
            raise LaneError(f"ck0 has too few edges while the delay code is {code}")
        delays.append(float(np.mean((inside - CLOCK_REFERENCE) % PERIOD)))
    delays = np.unwrap(np.array(delays) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    if np.any(np.diff(delays) <= 0):
        raise LaneError(f"the strobe delay does not rise with the code: {np.round(delays * 1e12, 1)} ps")
    return pad, np.interp(np.arange(64), FRONT_CODES, delays), bits.rising_edges(result.time, result["v(tx_clk2g)"], vdd / 2)


def choose_codes(pad, strobe, vdd):
    """The lowest delay code that puts a ck0 edge nearest the centre of the conditioned pad eye."""
    # the bits and the forwarded clock leave the DRAM together, so the delay is taken from the clock source edge
    phase = (CLOCK_REFERENCE + strobe - (READ_START + pad.centre)) % UI
    phase = np.where(phase > UI / 2, phase - UI, phase)
    best = int(np.argmin(np.abs(phase) + 1e-15 * np.arange(64)))
    return {"delay": best, "hi": dac_code(pad.threshold_after_one, vdd), "lo": dac_code(pad.threshold_after_zero, vdd),
            "strobe_error": float(phase[best])}


# lane run

def lane(corner, codes, tx_edges):
    vdd = corner.vdd
    dq_bits = read_pattern(READ_PRBS)
    end_of_read = READ_START + len(dq_bits) * UI + 0.6e-9
    body = (ROOT / "testbench" / "lane_bench.sp").read_text().split("\n")
    body += [f".param clock_start={CLOCK_REFERENCE:.6e}"]
    body += dram_inputs(dq_bits, end_of_read, vdd)
    body += static_inputs(codes, vdd)
    body += source("div_rst", "div_rst_n", step([(0, 0), (RESET_RELEASE, 1)], vdd), 100)
    body += source("term", "term_en", step([(0, 1), (end_of_read, 0)], vdd), 100)
    body += source("drv", "drv_en", step([(0, 0), (end_of_read + TURNAROUND / 2, 1)], vdd), 100)

    # tx_data changes at tx_clk2g falling edges, which the front run gave; the burst is captured after the turnaround
    # tx_div runs on the undelayed clock from a fixed reset, so the front run's edges carry on at the same period
    if len(tx_edges) < 4:
        raise LaneError("tx_clk2g has too few edges in the front run")
    period = float(np.median(np.diff(tx_edges)))
    falling = tx_edges[0] + period / 2 + period * np.arange(int((LANE_END - tx_edges[0]) / period))
    burst_words = np.array(prbs.prbs7(8 * WRITE_WORDS, seed=0x33)).reshape(WRITE_WORDS, 8)
    launch = [moment for moment in falling if moment > end_of_read - 0.3e-9][:WRITE_WORDS + 2]
    if len(launch) < WRITE_WORDS + 2:
        raise LaneError("tx_clk2g has too few edges before the end of the lane run")
    word_list = [[1] * 8] + [list(word) for word in burst_words] + [[1] * 8]
    for bit in range(8):
        changes = [(0, 1)] + [(moment, word[bit]) for moment, word in zip(launch, word_list)]
        body += source(f"tx{bit}", f"tx_data_{bit}", step(changes, vdd), 100)

    vectors = ["v(dq)", "v(dram_dq)", "v(rx_clk2g)", "v(tx_clk2g)", *(f"v(rx_data_{bit})" for bit in range(8)),
               "i(vvdd_rx)", "i(vvdd_clk)"]
    deck = deck_text(f"dq slice lane, {corner.name}", corner, body, vectors, LANE_END, "lane", LEVELS)
    (corner.folder / "lane.sp").write_text(deck)
    started = time.process_time()
    result = run_ngspice(corner.folder / "lane.sp", corner.folder, LANE_END)
    seconds = time.process_time() - started + _child_seconds()

    figures = {"delay_code": codes["delay"], "hi_code": codes["hi"], "lo_code": codes["lo"],
               "strobe_error_ps": codes["strobe_error"] * 1e12}

    # read: the demux words against the bits sent
    received = bits.words(result, [f"v(rx_data_{bit})" for bit in range(8)], "v(rx_clk2g)", vdd, 1.5e-9, LANE_END)
    read = bits.compare(received, dq_bits, len(PREAMBLE), READ_PRBS)
    figures |= {"read_errors": read.errors, "read_bits": read.compared}

    clock = bits.rising_edges(result.time, result["v(rx_clk2g)"], vdd / 2)
    figures["data_rate_gbps"] = 8 / float(np.median(np.diff(clock))) / 1e9

    # pad eye of the lane itself, conditioned on the prior bit
    pad = eye.conditioned(result.time, result["v(dq)"], dq_bits, READ_START, UI, len(PREAMBLE) + 1, len(dq_bits) - 6, 0.0, 1.5e-9)
    figures |= {"eye_height_mv": pad.height * 1e3, "eye_width_ui": pad.width_ui}

    # energy of vdd_rx and vdd_clk over 128 read bits at the pad
    window = READ_START + len(PREAMBLE) * UI + pad.centre
    energy = sum(result.energy(current, vdd, window, window + 128 * UI) for current in ("i(vvdd_rx)", "i(vvdd_clk)"))
    figures["rx_energy_pj"] = energy / 128 * 1e12

    # write: the DRAM pad against the POD reference, at the centre of the write eye
    sent = [bit for word in word_list for bit in word]
    captured = launch[0] + 2 * PERIOD
    latest = min(2.5e-9, result.time[-1] - captured - len(sent) * UI - UI)
    written, _, span = bits.sampled(result.time, result["v(dram_dq)"], sent, captured, UI, 0.0, latest, 0.7 * vdd)
    figures |= {"write_errors": written.errors, "write_bits": written.compared, "write_eye_ui": span}

    figures |= {"devices": devices(corner.netlist.read_text()), "cpu_seconds": seconds}
    return figures


def _child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    corner = Corner.from_environment()
    try:
        pad, strobe, tx_edges = front(corner)
        codes = choose_codes(pad, strobe, corner.vdd)
        figures = lane(corner, codes, tx_edges)
    except (LaneError, eye.EyeError, bits.BitError, waves.WaveError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
