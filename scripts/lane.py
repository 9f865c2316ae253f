#!/usr/bin/env python3
"""The transistor lane: a PRBS7 read through the channel and a write burst checked at the DRAM pad.

Run by signoff as a command bench. It reads the corner from SIGNOFF_* variables, includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR and prints its figures as name = value on stdout.
The blocks are measured at the corner and the logic trains on the real-number model (scripts/model.py), with no
mismatch. The read then runs through the channel and the bench DRAM on the delay, Vref, h1 and trim codes that
the logic found, with every block of the read, the clock path and the pad as transistors, and the write runs in a
deck of its own with the write path, its clock and the pad; the model's own pad eye is compared with the lane's.
"""

import collections
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bits  # noqa: E402
import eye  # noqa: E402
import prbs  # noqa: E402
import waves  # noqa: E402
import model  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 15e-12
CHANNEL_PARTS = ["channel", "clock_channel", "dram_pad", "dram_driver", "dram_rx", "clock_source"]
LEVELS = ["rx_slice", "demux_2to8", "ser_8to2", "dq_slice"]

# the forwarded clock's rising crossings line up with bit boundaries, every period from CLOCK_REFERENCE
READ_START = 21 * UI
CLOCK_REFERENCE = READ_START - 10 * PERIOD
RESET_RELEASE = 0.617e-9
PREAMBLE = [1, 0, 1, 0]
READ_PRBS = 130
# the read deck ends once the demux has handed over the word with the last bit (near 11 ns at tt) and the
# pad eye's fold search is covered
READ_END = 11.5e-9
# the write burst is PRBS7 words between idle words of ones; the bus turns round as after a read, the dram
# a channel delay before the slice, and the first word leaves within 0.5 ns before the slice turns round
WRITE_WORDS = 4
CHANNEL_DELAY = 0.33e-9
WRITE_TURNAROUND = 2.1e-9
# span searched for the burst's arrival at the dram pad
WRITE_SEARCH = 1.1e-9
# a 2 ps step limit keeps the lane's eye within 1 % of a 1 ps run at tt, and most steps are set by the edges anyway
LANE_STEP = 2e-12
TX_CLOCK_END = 3.2e-9
# the channel's delay is searched over this span when the pad eye is folded
FOLD_SEARCH = 1.5e-9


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


def step(changes, vdd):
    """PWL of a logic signal from (time, 0 or 1) pairs, each change a 20 ps ramp."""
    points = [(0.0, changes[0][1])]
    for moment, value in changes[1:]:
        points += [(moment, points[-1][1]), (moment + 20e-12, value)]
    return "pwl(" + " ".join(f"{moment:.6e} {vdd * value:.4f}" for moment, value in points) + ")"


def thermometer(code):
    return [1 if unit < code else 0 for unit in range(63)]


def dac_code(volts, vdd):
    """ref_dac: code 0 is 0.45*VDD and code 127 is 0.95*VDD."""
    return int(np.clip(round((volts / vdd - 0.45) * 127 / 0.5), 0, 127))


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def trim_bits(signed):
    """Sign and magnitude, little-endian: bit 5 set raises the threshold. Zero goes out as +0, as the logic sends it."""
    if not -31 <= signed <= 31:
        raise LaneError(f"trim code {signed} lies outside -31..31")
    return code_bits(abs(signed), 5) + [1 if signed >= 0 else 0]


def read_pattern(count):
    return PREAMBLE + prbs.prbs7(count, seed=0x7F)


def static_inputs(codes, vdd):
    lines = []
    for unit, on in enumerate(thermometer(codes["delay"])):
        lines += source(f"dly{unit}", f"dly_therm_{unit}", level(on, vdd), 1000)
    for name in ("hi", "lo"):
        for bit, on in enumerate(code_bits(codes[name], 7)):
            lines += source(f"{name}{bit}", f"{name}_code_{bit}", level(on, vdd), 1000)
    for sampler, trim in zip(("e_hi", "e_lo", "o_hi", "o_lo"), codes["trims"]):
        for bit, on in enumerate(trim_bits(trim)):
            lines += source(f"trim_{sampler}{bit}", f"trim_{sampler}_{bit}", level(on, vdd), 1000)
    lines += source("cal", "cal_en", level(0, vdd), 1000)
    lines += source("force0", "dfe_force_0", level(0, vdd), 1000)
    lines += source("force1", "dfe_force_1", level(0, vdd), 1000)
    return lines


def dram_inputs(dq_bits, end_of_read, stop, vdd):
    count = int(stop / UI) + 8
    lead = round(READ_START / UI)
    lines = source("dram_din", "dram_din", prbs.pwl([1] * lead + dq_bits + [1], UI, 0.0, 0, vdd, EDGE), 100)
    # neighbours are push-pull 40 ohm drivers, so their open-circuit voltage swings rail to rail
    lines += [f"vn1_din n1_din 0 {prbs.pwl(prbs.prbs7(count, seed=0x15), UI, 0.0, 0, vdd, EDGE)}"]
    lines += [f"vn2_din n2_din 0 {prbs.pwl(prbs.prbs7(count, seed=0x4B), UI, 0.0, 0, vdd, EDGE)}"]
    lines += source("dram_oe", "dram_oe", step([(0, 1), (end_of_read, 0)], vdd), 100)
    lines += source("dram_term", "dram_term_en", step([(0, 0), (end_of_read, 1)], vdd), 100)
    return lines


def transmit_streams(stop, vdd):
    """tx_mux inputs for the read deck: PRBS7 at the serialiser's rate, each stream changing while its branch
    is off, so the pre-driver switches behind drv_en through the whole read."""
    count = int(stop / PERIOD) + 2
    lines = []
    for name, seed, start in (("stream_a", 0x33, CLOCK_REFERENCE + 0.75 * PERIOD),
                              ("stream_b", 0x5A, CLOCK_REFERENCE + 0.25 * PERIOD)):
        lines += source(name, name, prbs.pwl(prbs.prbs7(count, seed=seed), PERIOD, start, 0, vdd, EDGE), 100)
    return lines


def sampler_clocks(vdd):
    """ck0 and ck180 for the write deck's samplers, from the bench clock's start, edges of 15 ps."""
    high = PERIOD / 2 - EDGE
    return [line for name, delay in (("ck0", CLOCK_REFERENCE), ("ck180", CLOCK_REFERENCE + PERIOD / 2))
            for line in source(name, name, f"pulse(0 {vdd:.4f} {delay:.6e} {EDGE:.1e} {EDGE:.1e} {high:.6e} {PERIOD:.6e})", 100)]


def divider_reset(vdd):
    return source("div_rst", "div_rst_n", step([(0, 0), (RESET_RELEASE, 1)], vdd), 100)


# ngspice

def deck_text(title, corner, parts, body, vectors, stop, name, step=1e-12):
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    includes += [f".include {ROOT / path}" for path in parts]
    # the run starts from rest with the supplies ramping, because the dividers' and demux's single-phase flops
    # have no DC operating point that ngspice finds at every corner
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(vectors), f"tran {step:.3e} {stop:.4e} 0 {step:.3e} uic", f"wrdata {name}.txt " + " ".join(vectors),
               "rusage totiter traniter tranpoints", ".endc"]
    return "\n".join([title, *includes, *body, *control, ".end", ""])


def start_ngspice(corner, name, text):
    (corner.folder / f"{name}.sp").write_text(text)
    log = open(corner.folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT)


def finish_ngspice(corner, name, process, stop, cpu=None):
    """Wait for a run, unless its caller has, and read its waveform; cpu, if given, takes the run's own CPU
    seconds under its name."""
    if process.returncode is None:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if cpu is not None:
            cpu[name] = usage.ru_utime + usage.ru_stime
    code = process.returncode
    text = (corner.folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|aborted|timestep too small", line)]
    if code != 0 or bad:
        raise LaneError(f"ngspice failed on {name}.sp (exit {code}): {(bad or ['see its log'])[0].strip()[:160]}")
    result = waves.read(corner.folder / f"{name}.txt")
    if result.time[-1] < 0.999 * stop:
        raise LaneError(f"{name}.sp stopped at {result.time[-1]:.4g} s of {stop:.4g} s")
    return result


def transistors(texts, top):
    """Transistors in one instance of `top`, counted through the subcircuit hierarchy."""
    body, current = collections.defaultdict(list), None
    for text in texts:
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = line.split()
            if not words or words[0][0] in "*$;":
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
            elif keyword.startswith(".ends"):
                current = None
            elif current:
                body[current].append(words)
    if top not in body:
        raise LaneError(f"no subcircuit {top} to count")

    def count(name):
        total = 0
        for words in body[name]:
            if words[0][0] in "nN":
                total += 1
            elif words[0][0] in "xX":
                total += count([word for word in words[1:] if "=" not in word][-1].lower())
        return total
    return count(top)


# write clock: tx_div runs from a fixed reset on the undelayed clock, so its edges carry on into the lane run

def start_tx_clock(corner):
    body = [f".param clock_start={CLOCK_REFERENCE:.6e}"] + divider_reset(corner.vdd)
    parts = ["testbench/clock_channel.sp", "testbench/clock_source.sp", "testbench/lane_supplies.sp",
             "testbench/lane_clock_channel.sp", "testbench/lane_tx_clock.sp"]
    text = deck_text(f"dq slice write clock run, {corner.name}", corner, parts, body, ["v(tx_clk2g)"], TX_CLOCK_END, "tx_clock")
    return start_ngspice(corner, "tx_clock", text)


def finish_tx_clock(corner, process, cpu):
    result = finish_ngspice(corner, "tx_clock", process, TX_CLOCK_END, cpu)
    return bits.rising_edges(result.time, result["v(tx_clk2g)"], corner.vdd / 2)


def trained_codes(corner):
    """Block measurement at the corner and training on the model; bit 0 sits at the lane's data phase."""
    params = model.measure(corner.folder)
    binary = model.build(corner.folder)
    codes = model.train(corner.folder, params, binary)
    for name, top in (("delay", 63), ("hi", 127), ("lo", 127)):
        if not 0 <= codes[name] <= top:
            raise LaneError(f"the trained {name} code {codes[name]} lies outside 0..{top}")
    return params, binary, codes


def data_rate(edges, bits_per_edge):
    """Gb/s from the fitted period of a clock's edges, to 1 Mb/s.

    Each interpolated crossing carries up to a few tenths of a picosecond from the time step, so the period is
    fitted over every edge and the rate is given only to the 1 Mb/s that such a fit resolves.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 4:
        raise LaneError(f"{len(edges)} clock edges are too few to give the data rate")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if not period > 0:
        raise LaneError("the clock edges do not advance in time")
    return round(bits_per_edge / period / 1e9, 3)


def strobe_error(result, pad, vdd):
    """ck0 rising crossings against the centre of the bit each one samples, mean over the read, in seconds."""
    edges = bits.rising_edges(result.time, result["v(xdut.ck0)"], vdd / 2)
    centres = READ_START + pad.centre + UI * np.arange(len(PREAMBLE) + 1, READ_PRBS)
    edges = edges[(edges > centres[0] - UI / 2) & (edges < centres[-1] + UI / 2)]
    if len(edges) < 8:
        raise LaneError("ck0 has too few edges over the read")
    offsets = (edges - centres[0] + UI / 2) % UI - UI / 2
    return float(np.mean(offsets))


# lane runs: the read and the write are separate decks, each with the blocks that its direction uses

def start_read(corner, codes):
    vdd = corner.vdd
    dq_bits = read_pattern(READ_PRBS)
    body = [f".param clock_start={CLOCK_REFERENCE:.6e}"]
    body += dram_inputs(dq_bits, READ_END, READ_END, vdd)
    body += static_inputs(codes, vdd)
    # the reference outputs settle over 100 ns behind their decoupling, so they and the samplers' reference
    # sides start at their DC values; charging the sampling capacitors from zero would pull them down by 6 mV
    for name in ("hi", "lo"):
        volts = vdd * (0.45 + 0.5 * codes[name] / 127)
        body += [f".ic v(xdut.vref_{name})={volts:.5f}"]
        body += [f".ic v(xdut.xsampler.xsampler_{phase}_{name}.{node})={volts:.5f}" for phase in ("e", "o") for node in ("in_ref", "samp_ref")]
    body += divider_reset(vdd)
    body += source("term", "term_en", level(1, vdd), 100)
    body += source("drv", "drv_en", level(0, vdd), 100)
    body += transmit_streams(READ_END, vdd)
    parts = [f"circuits/{level}.sp" for level in LEVELS] + [f"testbench/{part}.sp" for part in CHANNEL_PARTS]
    parts += ["testbench/lane_supplies.sp", "testbench/lane_dq_channel.sp", "testbench/lane_clock_channel.sp",
              "testbench/lane_read_slice.sp", "testbench/lane_read_bench.sp"]
    vectors = ["v(dq)", "v(rx_clk2g)", *(f"v(rx_data_{bit})" for bit in range(8)), "i(vvdd_rx)", "i(vvdd_clk)",
               "v(xdut.vref_hi)", "v(xdut.vref_lo)", "v(xdut.ck0)"]
    text = deck_text(f"dq slice read lane, {corner.name}", corner, parts, body, vectors, READ_END, "lane_read", LANE_STEP)
    return start_ngspice(corner, "lane_read", text)


def read_figures(corner, result):
    vdd = corner.vdd
    dq_bits = read_pattern(READ_PRBS)
    figures = {}

    # the demux words against the bits sent
    received = bits.words(result, [f"v(rx_data_{bit})" for bit in range(8)], "v(rx_clk2g)", vdd, 1.5e-9, READ_END)
    read = bits.compare(received, dq_bits, len(PREAMBLE), READ_PRBS)
    figures |= {"read_errors": read.errors, "read_bits": read.compared}
    clock = bits.rising_edges(result.time, result["v(rx_clk2g)"], vdd / 2)
    figures["data_rate_gbps"] = data_rate(clock[clock > 1.5e-9], 8)

    # pad eye of the lane itself, conditioned on the prior bit
    pad = eye.conditioned(result.time, result["v(dq)"], dq_bits, READ_START, UI, len(PREAMBLE) + 1, len(dq_bits) - 6, 0.0, FOLD_SEARCH)
    figures |= {"eye_height_mv": pad.height * 1e3, "eye_width_ui": pad.width_ui}
    figures["strobe_error_ps"] = strobe_error(result, pad, vdd) * 1e12
    window = READ_START + len(PREAMBLE) * UI + pad.centre

    # thresholds as the samplers see them, loaded by their own kick-back
    for name in ("hi", "lo"):
        figures[f"vref_{name}_mv"] = float(np.mean(result.at(f"v(xdut.vref_{name})", window + np.arange(128) * UI))) * 1e3

    # energy of vdd_rx and vdd_clk over 128 read bits at the pad
    energy = sum(result.energy(current, vdd, window, window + 128 * UI) for current in ("i(vvdd_rx)", "i(vvdd_clk)"))
    figures["rx_energy_pj"] = energy / 128 * 1e12
    return figures, pad


def write_plan(tx_edges):
    """Launch times of the write words at tx_clk2g falling edges, the words, and the deck's end."""
    if len(tx_edges) < 4:
        raise LaneError("tx_clk2g has too few edges in the write clock run")
    period = float(np.median(np.diff(tx_edges)))
    falling = tx_edges[0] + period / 2 + period * np.arange(WRITE_WORDS + 4 + int((WRITE_TURNAROUND - tx_edges[0]) / period))
    launch = [moment for moment in falling if moment > WRITE_TURNAROUND - 0.5e-9][:WRITE_WORDS + 2]
    if len(launch) < WRITE_WORDS + 2:
        raise LaneError("tx_clk2g has too few edges for the write words")
    burst = np.array(prbs.prbs7(8 * WRITE_WORDS, seed=0x33)).reshape(WRITE_WORDS, 8)
    word_list = [[1] * 8] + [list(word) for word in burst] + [[1] * 8]
    captured = launch[0] + period / 2
    stop = captured + 8 * len(word_list) * UI + UI + WRITE_SEARCH
    return launch, word_list, captured, stop


def start_write(corner, tx_edges):
    vdd = corner.vdd
    launch, word_list, _, stop = write_plan(tx_edges)
    body = [f".param clock_start={CLOCK_REFERENCE:.6e}"]
    # the bench dram sends idle ones until it turns round, and its neighbours keep sending
    body += dram_inputs([], WRITE_TURNAROUND - CHANNEL_DELAY, stop, vdd)
    body += divider_reset(vdd)
    body += source("term", "term_en", step([(0, 1), (WRITE_TURNAROUND, 0)], vdd), 100)
    body += source("drv", "drv_en", step([(0, 0), (WRITE_TURNAROUND, 1)], vdd), 100)
    body += sampler_clocks(vdd)
    for bit in range(8):
        changes = [(0, 1)] + [(moment, word[bit]) for moment, word in zip(launch, word_list)]
        body += source(f"tx{bit}", f"tx_data_{bit}", step(changes, vdd), 100)
    parts = [f"circuits/{level}.sp" for level in LEVELS] + [f"testbench/{part}.sp" for part in CHANNEL_PARTS]
    parts += ["testbench/lane_supplies.sp", "testbench/lane_dq_channel.sp", "testbench/lane_clock_channel.sp",
              "testbench/lane_write_slice.sp", "testbench/lane_write_bench.sp"]
    text = deck_text(f"dq slice write lane, {corner.name}", corner, parts, body, ["v(dq)", "v(dram_dq)"], stop,
                     "lane_write", LANE_STEP)
    return start_ngspice(corner, "lane_write", text), stop


def write_figures(corner, result, tx_edges):
    """The dram pad against the POD reference at 0.7*VDD, at the centre of the write eye."""
    _, word_list, captured, _ = write_plan(tx_edges)
    sent = [bit for word in word_list for bit in word]
    latest = min(2.5e-9, result.time[-1] - captured - len(sent) * UI - UI)
    written, _, span = bits.sampled(result.time, result["v(dram_dq)"], sent, captured, UI, 0.0, latest, 0.7 * corner.vdd)
    return {"write_errors": written.errors, "write_bits": written.compared, "write_eye_ui": span}


def lane(corner, codes, cpu):
    """Both lane decks, at most two ngspice runs at once: the read starts with the write clock run, and the
    write starts when the write clock run has given its edges."""
    tx_process = start_tx_clock(corner)
    read_process = start_read(corner, codes)
    try:
        tx_edges = finish_tx_clock(corner, tx_process, cpu)
        write_process, write_stop = start_write(corner, tx_edges)
    except BaseException:
        read_process.kill()
        read_process.wait()
        raise
    try:
        read_result = finish_ngspice(corner, "lane_read", read_process, READ_END, cpu)
    except BaseException:
        write_process.kill()
        write_process.wait()
        raise
    write_result = finish_ngspice(corner, "lane_write", write_process, write_stop, cpu)

    figures = {"delay_code": codes["delay"], "hi_code": codes["hi"], "lo_code": codes["lo"]}
    figures |= {f"trim_{name}": trim for name, trim in zip(("e_hi", "e_lo", "o_hi", "o_lo"), codes["trims"])}
    read, pad = read_figures(corner, read_result)
    figures |= read | write_figures(corner, write_result, tx_edges)
    texts = [corner.netlist.read_text()] + [(ROOT / "circuits" / f"{level}.sp").read_text() for level in LEVELS]
    figures["transistors"] = transistors(texts, "dq_slice")
    return figures, pad


def model_eye(corner, params, binary):
    """The model's conditioned pad eye on the lane's own read and neighbour bits."""
    dq_bits = read_pattern(READ_PRBS)
    count = int(READ_END / UI) + 8
    time_axis, volts = model.pad_wave(corner.folder, params, binary, dq_bits, READ_START, prbs.prbs7(count, seed=0x15),
                                      prbs.prbs7(count, seed=0x4B), READ_START + (len(dq_bits) + 8) * UI + FOLD_SEARCH)
    return eye.conditioned(time_axis, volts, dq_bits, READ_START, UI, len(PREAMBLE) + 1, len(dq_bits) - 6, 0.0, FOLD_SEARCH)


def cpu_seconds():
    """CPU of this process and of every child it has waited for."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def error_pct(model_value, lane_value):
    if lane_value <= 0:
        raise LaneError(f"the lane's eye figure {lane_value} leaves no error to take")
    return 100 * abs(model_value - lane_value) / lane_value


def main():
    corner = Corner.from_environment()
    cpu, started = {}, cpu_seconds()
    try:
        params, binary, codes = trained_codes(corner)
        cpu["training"] = cpu_seconds() - started
        figures, pad = lane(corner, codes, cpu)
        modelled = model_eye(corner, params, binary)
    except (LaneError, model.ModelError, eye.EyeError, bits.BitError, waves.WaveError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    figures |= {"model_eye_height_mv": modelled.height * 1e3, "model_eye_width_ui": modelled.width_ui,
                "model_height_error_pct": error_pct(modelled.height, pad.height),
                "model_width_error_pct": error_pct(modelled.width_ui, pad.width_ui),
                "model_window_left_ps": codes["window_left_ps"], "model_window_right_ps": codes["window_right_ps"]}
    figures |= {f"cpu_s_{name}": seconds for name, seconds in cpu.items()}
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
