#!/usr/bin/env python3
"""Parameters of the real-number model at one corner, measured by ngspice runs of the transistor schematics.

Run inside the signoff command benches model and lane (which call measure()), or by hand with --corner.
The parameter file is plain text, one parameter a line: a name and its values; an array is its name, its length
and its values.
"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lane  # noqa: E402
import prbs  # noqa: E402
import waves  # noqa: E402

ROOT = lane.ROOT
UI_PS = 62.5


class ModelParamsError(Exception):
    """A missing or bad input, a failed run or a value outside its range; figures holds what was measured, if any."""

    figures = None


# file format

SCALARS = ["vdd_v", "temp_c", "ui_ps", "pulse_step_ps", "pad_low_v", "pad_high_v", "dac_settle_ns", "ktc_noise_mv",
           "trim_temp_per_c", "sensitivity_mv", "aperture_ps", "sample_offset_ps"]
ARRAYS = ["pulse_dq", "pulse_n1", "pulse_n2", "strobe_ps", "strobe_temp_ps_per_c", "strobe_vdd_ps_per_v", "ck0_duty_ps",
          "dac_v", "trim_vcm_v", "trim_code_mv"]
NAMES = ["corner"] + SCALARS + ARRAYS
TRIM_CODES = 63


def _scalar_in(values, name, low, high):
    value = values[name]
    if not low <= value <= high:
        raise ModelParamsError(f"{name} = {value:g} lies outside {low:g} to {high:g}")


def _rising(values, name):
    if np.any(np.diff(values[name]) <= 0):
        first = int(np.argmax(np.diff(values[name]) <= 0))
        raise ModelParamsError(f"{name} does not rise with the code (entries {first} and {first + 1})")


def validate(values):
    """Refuse a parameter set with a missing or unknown name, a wrong length or a value outside its physical range."""
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise ModelParamsError("parameter set " + "; ".join(
            part for part in (f"lacks {', '.join(missing)}" if missing else "",
                              f"has unknown {', '.join(unknown)}" if unknown else "") if part))
    clean = {"corner": values["corner"]}
    if not isinstance(clean["corner"], str) or not clean["corner"] or any(char.isspace() for char in clean["corner"]):
        raise ModelParamsError(f"corner must be one word, not {clean['corner']!r}")
    for name in SCALARS:
        try:
            clean[name] = float(values[name])
        except (TypeError, ValueError):
            raise ModelParamsError(f"{name} is not a number: {values[name]!r}") from None
        if not math.isfinite(clean[name]):
            raise ModelParamsError(f"{name} is not finite")
    for name in ARRAYS:
        try:
            clean[name] = np.asarray(values[name], dtype=float).reshape(-1)
        except (TypeError, ValueError):
            raise ModelParamsError(f"{name} is not a list of numbers") from None
        if not np.all(np.isfinite(clean[name])):
            raise ModelParamsError(f"{name} holds a value that is not finite")

    vdd = clean["vdd_v"]
    _scalar_in(clean, "vdd_v", 0.5, 0.9)
    _scalar_in(clean, "temp_c", -40, 150)
    if abs(clean["ui_ps"] - UI_PS) > 1e-6:
        raise ModelParamsError(f"ui_ps = {clean['ui_ps']:g} is not {UI_PS}")
    _scalar_in(clean, "pulse_step_ps", 0.1, 1)
    for name in ("pad_low_v", "pad_high_v"):
        _scalar_in(clean, name, 0, vdd)
    if clean["pad_high_v"] <= clean["pad_low_v"] + 0.1:
        raise ModelParamsError(f"pad_high_v = {clean['pad_high_v']:g} is not 0.1 V above pad_low_v = {clean['pad_low_v']:g}")
    for name in ("pulse_dq", "pulse_n1", "pulse_n2"):
        if not 200 <= len(clean[name]) <= 5000:
            raise ModelParamsError(f"{name} has {len(clean[name])} samples, not 200 to 5000")
        if np.max(np.abs(clean[name])) >= vdd:
            raise ModelParamsError(f"{name} reaches {np.max(np.abs(clean[name])):g} V, not below vdd_v")
    for name in ("strobe_ps", "strobe_temp_ps_per_c", "strobe_vdd_ps_per_v", "ck0_duty_ps"):
        if len(clean[name]) != 64:
            raise ModelParamsError(f"{name} has {len(clean[name])} codes, not 64")
    if np.min(clean["strobe_ps"]) < 0 or np.max(clean["strobe_ps"]) > 1000:
        raise ModelParamsError("strobe_ps lies outside 0 to 1000 ps")
    _rising(clean, "strobe_ps")
    for name, limit in (("strobe_temp_ps_per_c", 2), ("strobe_vdd_ps_per_v", 2000), ("ck0_duty_ps", 60)):
        if np.max(np.abs(clean[name])) >= limit:
            raise ModelParamsError(f"{name} reaches {np.max(np.abs(clean[name])):g}, not below {limit:g} in size")
    if len(clean["dac_v"]) != 128:
        raise ModelParamsError(f"dac_v has {len(clean['dac_v'])} codes, not 128")
    if np.min(clean["dac_v"]) < 0 or np.max(clean["dac_v"]) > vdd:
        raise ModelParamsError("dac_v lies outside 0 to vdd_v")
    _rising(clean, "dac_v")
    _scalar_in(clean, "dac_settle_ns", 0, 1000)
    _scalar_in(clean, "ktc_noise_mv", 0, 10)
    blocks = len(clean["trim_vcm_v"])
    if blocks < 3:
        raise ModelParamsError(f"trim_vcm_v has {blocks} voltages, not at least 3")
    if np.min(clean["trim_vcm_v"]) <= 0 or np.max(clean["trim_vcm_v"]) >= vdd:
        raise ModelParamsError("trim_vcm_v lies outside 0 to vdd_v")
    if len(clean["trim_code_mv"]) != TRIM_CODES * blocks:
        raise ModelParamsError(f"trim_code_mv has {len(clean['trim_code_mv'])} values, not 63 for each of {blocks} voltages")
    if np.max(np.abs(clean["trim_code_mv"])) >= 200:
        raise ModelParamsError("trim_code_mv reaches 200 mV in size")
    # the trim may reverse between codes (design review D25), and the model carries that as measured,
    # but over its whole range it must raise the threshold
    for block, shifts in enumerate(clean["trim_code_mv"].reshape(blocks, TRIM_CODES)):
        if not shifts[-1] - shifts[0] >= 20:
            raise ModelParamsError(f"trim_code_mv does not rise by 20 mV from code -31 to code 31 at "
                                   f"{clean['trim_vcm_v'][block]:g} V")
    _scalar_in(clean, "trim_temp_per_c", -0.05, 0.05)
    if abs(clean["trim_temp_per_c"]) >= 0.05:
        raise ModelParamsError("trim_temp_per_c is not below 0.05 in size")
    _scalar_in(clean, "sensitivity_mv", 0, 50)
    _scalar_in(clean, "aperture_ps", 0, 30)
    if abs(clean["sample_offset_ps"]) >= 30:
        raise ModelParamsError(f"sample_offset_ps = {clean['sample_offset_ps']:g} is not below 30 in size")
    return clean


def write_params(path, values, comments=()):
    """Write a validated parameter set; nothing is written when a value is refused."""
    clean = validate(values)
    lines = [f"# {line}" for line in comments]
    lines.append(f"corner {clean['corner']}")
    lines += [f"{name} {clean[name]:.9g}" for name in SCALARS]
    for name in ARRAYS:
        lines.append(f"{name} {len(clean[name])} " + " ".join(f"{value:.7g}" for value in clean[name]))
    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelParamsError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name, rest = words[0], words[1:]
        where = f"{path} line {number}"
        if name in values:
            raise ModelParamsError(f"{where}: {name} appears twice")
        if name not in NAMES:
            raise ModelParamsError(f"{where}: unknown parameter {name}")
        if name == "corner":
            if len(rest) != 1:
                raise ModelParamsError(f"{where}: corner takes one word")
            values[name] = rest[0]
            continue
        try:
            numbers = [float(word) for word in rest]
        except ValueError:
            raise ModelParamsError(f"{where}: {name} holds a value that is not a number") from None
        if name in SCALARS:
            if len(numbers) != 1:
                raise ModelParamsError(f"{where}: {name} takes one value, not {len(numbers)}")
            values[name] = numbers[0]
        else:
            if not numbers or numbers[0] != int(numbers[0]) or numbers[0] < 1:
                raise ModelParamsError(f"{where}: {name} does not start with its length")
            if len(numbers) - 1 != int(numbers[0]):
                raise ModelParamsError(f"{where}: {name} gives length {int(numbers[0])} but holds {len(numbers) - 1} values")
            values[name] = numbers[1:]
    return validate(values)


# ngspice runs

@dataclasses.dataclass
class Run:
    name: str
    text: str
    stop: float = 0.0            # a transient's end, checked against the waveform it wrote; 0 for other analyses
    cpu_s: float = 0.0
    waves: object = None
    log: str = ""


def control_transient(stop, vectors, name, step=1e-12):
    return [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
            f"tran {step:.3g} {stop:.6e} 0 {step:.3g} uic", f"wrdata {name}.txt " + " ".join(vectors),
            "rusage totiter traniter tranpoints", ".endc"]


def deck(title, corner, parts, body, control, temp=None):
    header = corner.header if temp is None else warm_header(corner, temp)
    includes = [f".include {header}", f".include {corner.netlist}"]
    includes += [f".include {ROOT / path}" for path in parts]
    return "\n".join([title, *includes, *body, *control, ".end", ""])


def warm_header(corner, temp):
    """A copy of the corner's header at another temperature, since a second .temp or .option temp is not taken."""
    text = corner.header.read_text()
    lines = [line for line in text.split("\n") if line.strip().lower().startswith(".temp")]
    if len(lines) != 1:
        raise ModelParamsError(f"{corner.header} has {len(lines)} .temp lines, not one")
    path = corner.folder / f"header_{temp:g}c.spice"
    path.write_text(text.replace(lines[0], f".temp {temp:g}"))
    return path


def run_all(corner, runs, jobs, then=None):
    """Run the decks, at most `jobs` at once, and keep each run's CPU time from its own process.

    then maps a run's name to a function of the finished run that gives more runs, which go first in the queue.
    """
    pending, active, done, then = list(runs), {}, {}, then or {}
    try:
        while pending or active:
            while pending and len(active) < jobs:
                run = pending.pop(0)
                process = lane.start_ngspice(corner, run.name, run.text)
                active[process.pid] = (run, process)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in active:
                continue
            run, process = active.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            run.cpu_s = usage.ru_utime + usage.ru_stime
            print(f"model_params: {run.name} took {run.cpu_s:.1f} CPU seconds", file=sys.stderr)
            if run.stop:
                run.waves = lane.finish_ngspice(corner, run.name, process, run.stop)
            check_log(corner, run.name, process.returncode)
            run.log = (corner.folder / f"{run.name}.log").read_text(errors="replace")
            done[run.name] = run
            if run.name in then:
                pending[:0] = then[run.name](run)
    except (lane.LaneError, waves.WaveError) as error:
        raise ModelParamsError(str(error)) from None
    finally:
        for _, other in active.values():
            other.kill()
            other.wait()
    return done


def check_log(corner, name, code):
    text = (corner.folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|aborted|timestep too small|singular", line)]
    if code != 0 or bad:
        raise ModelParamsError(f"ngspice failed on {name}.sp (exit {code}): {(bad or ['see its log'])[0].strip()[:160]}")


def echoed(run, prefix):
    """Values echoed by a deck as 'prefix index value', in index order."""
    found = {}
    for line in run.log.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == prefix:
            try:
                found[int(words[1])] = float(words[2])
            except ValueError:
                raise ModelParamsError(f"{run.name}: unreadable line {line.strip()!r}") from None
    if not found:
        raise ModelParamsError(f"{run.name} printed no {prefix} values")
    if sorted(found) != list(range(len(found))):
        raise ModelParamsError(f"{run.name} printed {prefix} values with gaps")
    values = np.array([found[index] for index in range(len(found))])
    if not np.all(np.isfinite(values)):
        raise ModelParamsError(f"{run.name} printed {prefix} values that are not finite")
    return values


# waveform measures

def crossings(time, volts, level, direction=+1):
    """Times where volts crosses level upwards (direction +1) or downwards (-1), linearly interpolated."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if len(time) != len(volts) or len(time) < 2:
        raise ModelParamsError("a waveform is empty or its columns differ in length")
    signed = direction * (volts - level)
    index = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resample(time, volts, start, count, step):
    moments = start + np.arange(count) * step
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise ModelParamsError(f"the window from {start:.4g} s for {count} samples runs outside the waveform")
    return np.interp(moments, time, volts)


def pulse(time, volts, launch, baseline, count, step):
    """Pad voltage minus the baseline over count samples from the launch edge of the pulsed bit."""
    return resample(time, volts, launch, count, step) - baseline


def period_mean(time, volts, start, stop, period):
    """Mean over whole periods that end at stop, so a ripple at the clock rate averages out."""
    periods = int((stop - start) // period)
    if periods < 1:
        raise ModelParamsError("the window for a steady level is shorter than one clock period")
    first = stop - periods * period
    grid = np.linspace(first, stop, periods * 256, endpoint=False)
    return float(np.mean(np.interp(grid, time, volts)))


def largest(values):
    """The value of greatest size, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelParamsError("no values to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def linear_slope(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2 or np.ptp(x) == 0:
        raise ModelParamsError("a slope needs two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


def pair_launches(launches, arrivals, period):
    """Each arrival edge with the launch edge that caused it, counting from the first launch.

    The path is quiet before the first launch, so the first arrival after it belongs to it and every later
    arrival to the next launch; a missing or doubled edge is an error, since it would shift every delay after it.
    """
    arrivals = np.asarray(arrivals)[np.asarray(arrivals) > launches[0]]
    if len(arrivals) == 0:
        raise ModelParamsError("no clock edge arrives after the first launch")
    gaps = np.diff(arrivals)
    if len(gaps) and (gaps.min() < 0.8 * period or gaps.max() > 1.2 * period):
        raise ModelParamsError(f"the arriving clock skips or doubles an edge (gaps {gaps.min() * 1e12:.1f} to "
                               f"{gaps.max() * 1e12:.1f} ps)")
    count = min(len(arrivals), len(launches))
    return arrivals[:count] - np.asarray(launches)[:count]


def duty_errors(rises, falls, period):
    """High time minus half the period after each rising edge that has a falling edge before the next rise."""
    errors = []
    for rise in rises:
        later = falls[(falls > rise) & (falls < rise + period)]
        if len(later) != 1:
            raise ModelParamsError(f"ck0 has no single falling edge in the period after {rise * 1e12:.1f} ps")
        errors.append(later[0] - rise - period / 2)
    return np.array(errors)


def threshold_from_pair(above, below, step):
    """Input at which a differential output crosses zero, from outputs at inputs +step and -step about a point."""
    gain = (above - below) / (2 * step)
    if np.any(gain <= 0):
        raise ModelParamsError("the sampler output does not rise with its input")
    return -(above + below) / 2 / gain, gain


def sampling_instant(time, pad_up, pad_down, held_up, held_down, earliest, latest):
    """Moment where the difference of two opposite pad ramps equals the difference of the voltages they left held.

    Charge injection is the same for both ramps, so it cancels in the differences.
    """
    grid = np.arange(earliest, latest, 0.05e-12)
    difference = np.interp(grid, time, pad_up - pad_down) - (held_up - held_down)
    found = crossings(grid, difference, 0.0, +1 if difference[-1] > difference[0] else -1)
    if len(found) != 1:
        raise ModelParamsError(f"the held voltage matches the pad ramps {len(found)} times, not once")
    return float(found[0])


def aperture(step_times, held, pad_rise):
    """Full width of the equivalent box window: the 10 to 90 % span of the held value against the step time,
    with the pad step's own 10 to 90 % rise taken out in quadrature, over 0.8."""
    order = np.argsort(step_times)
    step_times, held = np.asarray(step_times)[order], np.asarray(held)[order]
    share = (held - held[-1]) / (held[0] - held[-1])
    if np.any(np.diff(share) > 0.05):
        raise ModelParamsError("the held value does not fall steadily as the step moves later")
    early = np.interp(0.9, share[::-1], step_times[::-1])
    late = np.interp(0.1, share[::-1], step_times[::-1])
    span = late - early
    if span <= 0:
        raise ModelParamsError("the sampler's step response has no width")
    return math.sqrt(max(span ** 2 - pad_rise ** 2, 0.0)) / 0.8


# channel pulses

UI = lane.UI
PERIOD = lane.PERIOD
PULSE_STEP = 1e-12
PULSE_COUNT = 1900
# bits launched from time 0 with their edges centred on multiples of UI; each pulse ends before the next one reaches the pad
PULSE_BITS = {"pulse_dq": 24, "pulse_n1": 50, "pulse_n2": 76}
ONES_FROM = 102
PAD_END = 128 * UI
# the four samplers' inputs, as in pad_esd's budget; testbench/model_pad.sp compares it with clocked samplers
SAMPLER_LOAD = "15f"


def single_bit(position, count):
    return [1 if index == position else 0 for index in range(count)]


def pad_run(corner):
    vdd, count = corner.vdd, round(PAD_END / UI) + 2
    dq = [1 if index >= ONES_FROM else bit for index, bit in enumerate(single_bit(PULSE_BITS["pulse_dq"], count))]
    body = [f".param sampler_load={SAMPLER_LOAD}"]
    body += lane.source("dram_din", "dram_din", prbs.pwl(dq, UI, 0.0, 0, vdd, lane.EDGE), 100)
    for name in ("n1", "n2"):
        body += [f"v{name}_din {name}_din 0 {prbs.pwl(single_bit(PULSE_BITS['pulse_' + name], count), UI, 0.0, 0, vdd, lane.EDGE)}"]
    body += lane.source("dram_oe", "dram_oe", f"dc {vdd}", 100) + lane.source("dram_term", "dram_term_en", "dc 0", 100)
    parts = [f"testbench/{part}.sp" for part in ("channel", "dram_pad", "dram_driver", "dram_rx", "lane_dq_channel",
                                                 "model_pad")]
    text = deck(f"model parameters: channel pulses, {corner.name}", corner, parts, body,
                control_transient(PAD_END, ["v(dq)"], "model_pad"))
    return Run("model_pad", text, PAD_END)


def pad_figures(run):
    time, volts = run.waves.time, run.waves["v(dq)"]
    first = PULSE_BITS["pulse_dq"] * UI
    low = period_mean(time, volts, first - 4 * PERIOD, first, PERIOD)
    high = period_mean(time, volts, PAD_END - 2 * PERIOD, PAD_END, PERIOD)
    earlier = period_mean(time, volts, PAD_END - 4 * PERIOD, PAD_END - 2 * PERIOD, PERIOD)
    if abs(high - earlier) > 1e-3:
        raise ModelParamsError(f"the pad has not settled on 1s by the end of the pulse run ({(high - earlier) * 1e3:.1f} mV)")
    figures = {"pad_low_v": low, "pad_high_v": high, "pulse_step_ps": PULSE_STEP * 1e12}
    for name, bit in PULSE_BITS.items():
        shape = pulse(time, volts, bit * UI, low, PULSE_COUNT, PULSE_STEP)
        if np.max(np.abs(shape[:200])) > 3e-3:
            raise ModelParamsError(f"{name} moves within 200 ps of its launch, so the baseline is not steady")
        if np.max(np.abs(shape[-100:])) > 3e-3:
            raise ModelParamsError(f"{name} has not died out after {PULSE_COUNT} samples")
        figures[name] = shape
    return figures


# strobe table

CLOCK_START = 0.3e-9          # first rising crossing of the clock source's p side
SETTLE_PERIODS = 3           # clock periods launched before code 0 is measured, while the channel charges
STEADY = 0.5e-12             # largest spread of the line's delay over the cycles held at code 0
UNITS = 63
SLOPE_CODES = (0, 63)
HOT_STEP = 25.0
SUPPLY_STEP = -0.035


@dataclasses.dataclass(frozen=True)
class DelayLine:
    """The stages of delay_line up to the last one that carries a unit, as nets t0..t<stages-1>, and the stages
    that each unit loads."""

    stages: int
    unit_stages: tuple

    def stages_of(self, unit):
        return self.unit_stages[unit]


def delay_line_map(text):
    """Stages that every dly_therm unit loads, from the delay_line subcircuit of a netlist.

    A unit loads each stage net t<k> on a device that dly_therm_<unit> gates (drain or source) or on a subcircuit
    instance that it selects. Stage k inverts k + 1 times, so every stage from t0 to the last one with a unit must
    exist for the edges to be followed through the line.
    """
    devices, instances, inside = [], [], False
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = [word.lower() for word in line.split()]
        if not words or words[0][0] in "*$;":
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "delay_line":
            inside = True
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0][0] == "n" and len(words) > 4:
            devices.append(words)
        elif inside and words[0][0] == "x":
            instances.append([word for word in words[1:] if "=" not in word][:-1])
    if not devices and not instances:
        raise ModelParamsError("the netlist holds no delay_line subcircuit with devices")
    nets = {net for words in devices for net in words[1:5]} | {net for nodes in instances for net in nodes}
    stage_net = re.compile(r"t(\d+)")
    unit_stages = []
    for unit in range(UNITS):
        select = f"dly_therm_{unit}"
        loaded = [net for words in devices if words[2] == select for net in (words[1], words[3])]
        loaded += [net for nodes in instances if select in nodes for net in nodes]
        found = sorted({int(match.group(1)) for match in map(stage_net.fullmatch, loaded) if match})
        if not found:
            raise ModelParamsError(f"{select} loads no stage net t<k> of delay_line")
        unit_stages.append(tuple(found))
    count = max(max(found) for found in unit_stages) + 1
    missing = [f"t{stage}" for stage in range(count) if f"t{stage}" not in nets]
    if missing:
        raise ModelParamsError(f"delay_line has no stage net {', '.join(missing)}")
    return DelayLine(count, tuple(unit_stages))


def code_sources(switch_times, vdd, ramp=10e-12):
    """dly_therm bits, each switched on once at its own time (or never), behind 1 kohm."""
    lines = []
    for unit in range(UNITS):
        moment = switch_times.get(unit)
        if moment is None:
            value = "dc 0"
        elif moment <= 0:
            value = f"dc {vdd}"
        else:
            value = f"pwl(0 0 {moment - ramp / 2:.6e} 0 {moment + ramp / 2:.6e} {vdd})"
        lines += lane.source(f"dly{unit}", f"dly_therm_{unit}", value, 1000)
    return lines


def clock_deck(corner, name, body, stop, line, temp=None):
    vectors = ["v(ck_in)", "v(ck0)"] + [f"v(xdelay.t{stage})" for stage in range(line.stages)]
    parts = ["testbench/clock_source.sp", "testbench/clock_channel.sp", "testbench/model_clock.sp"]
    text = deck(f"model parameters: {name.replace('_', ' ')}, {corner.name}", corner, parts, body,
                control_transient(stop, vectors, name), temp)
    return Run(name, text, stop)


def arrivals(result, node, vdd, direction=+1):
    return crossings(result.time, result[node], vdd / 2, direction)


def launches_of(run):
    return CLOCK_START + PERIOD * np.arange(int((run.stop - CLOCK_START) / PERIOD) + 1)


def follow(starts, stations):
    """Time at each station of the edge that leaves at each start: at every station the first edge after the one
    before it. A stage delay is far below a clock period, so an edge swallowed elsewhere cannot be picked up."""
    times = []
    for start in starts:
        moment, path = start, []
        for edges in stations:
            later = edges[edges > moment]
            if len(later) == 0:
                break
            moment = later[0]
            path.append(moment)
        if len(path) < len(stations):
            break
        times.append(path)
    if not times:
        raise ModelParamsError("no clock edge reaches ck0 through every stage")
    return np.array(times)


def stations(result, vdd, direction, line):
    """Edges at every stage output and at ck0 for an edge of the given direction at ck_in; stage k inverts k + 1
    times, and ck0 follows ck_in."""
    found = []
    for stage in range(line.stages):
        same = direction if stage % 2 else -direction
        found.append(arrivals(result, f"v(xdelay.t{stage})", vdd, same))
    return found + [arrivals(result, "v(ck0)", vdd, direction)]


def code_cycles(launches, delays, switch):
    """Cycles that left the source after settling and reached ck0 before the switch, and those launched after it."""
    before = [index for index in range(SETTLE_PERIODS, len(delays)) if launches[index] + delays[index] < switch]
    after = [index for index in range(len(delays)) if launches[index] > switch]
    if len(before) < 2 or len(after) < 2:
        raise ModelParamsError("too few ck0 edges at code 0 or code 63 in a two-code clock run")
    return before[1:], after[1:]


def steady_cycles(cycles, delays):
    """The cycles at code 0 from the first one after which the delay from ck_in to ck0 stays within STEADY.

    The line's local supply settles for a few periods after the clock starts, so the held strobe is taken, and the
    stepped run starts, only once the line has stopped moving. The clock channel's own settling is judged at ck_in.
    """
    if len(cycles) < 2:
        raise ModelParamsError("fewer than two ck0 edges at code 0 to judge the settling of a two-code clock run")
    for first in range(len(cycles) - 1):
        if np.ptp(np.asarray(delays)[cycles[first:]]) <= STEADY:
            return cycles[first:]
    spread = np.ptp(np.asarray(delays)[cycles[-2:]]) * 1e12
    raise ModelParamsError(f"the delay line at code 0 does not hold steady for two cycles in a two-code clock run "
                           f"(the last two differ by {spread:.2f} ps)")


def two_code_run(corner, name, line, dvdd=0.0, temp=None):
    """The clock channel into the clock path at code 0 and then 63, switched at once between clock edges."""
    switch = CLOCK_START + 10.5 * PERIOD
    body = [f".param dvdd={dvdd}", f"xclock_source clock_p clock_n clock_source start={CLOCK_START - 7.5e-12:.6e}",
            "xclock_channel clock_p clock_n ck_p ck_n clock_channel"]
    body += code_sources({unit: switch for unit in range(UNITS)}, corner.vdd + dvdd)
    return clock_deck(corner, name, body, switch + 9 * PERIOD, line, temp), switch


def two_code_figures(run, vdd, switch, line):
    """Source to ck_in and to ck0 at codes 0 and 63, with the stage timing at both codes.

    Every unit switches at once, so an edge in the line at that moment can be swallowed; each ck0 edge is therefore
    traced back through the stages to the ck_in edge that caused it, and ck_in is paired with the source by count.
    """
    result, launches = run.waves, launches_of(run)
    to_pin = pair_launches(launches, arrivals(result, "v(ck_in)", vdd), PERIOD)
    rises = launches[:len(to_pin)] + to_pin
    falls = arrivals(result, "v(ck_in)", vdd, -1)
    falls = falls[falls > rises[0]]
    rising = follow(rises, stations(result, vdd, +1, line))
    falling = follow(falls, stations(result, vdd, -1, line))
    count = min(len(rising), len(falling))
    to_ck0 = rising[:count, -1] - launches[:count]
    before, after = code_cycles(launches, to_ck0, switch)
    settled = to_pin[before]
    if np.ptp(settled) > 0.5e-12:
        raise ModelParamsError(f"the clock at ck_in is not steady in {run.name} ({np.ptp(settled) * 1e12:.2f} ps)")
    high = falls[before] - rises[before]
    held = steady_cycles(before, to_ck0 - to_pin[:count])
    rising = (rising[:count, :-1] - rises[:count, None]).T
    falling = (falling[:count, :-1] - falls[:count, None]).T
    return {"pin": float(np.mean(settled)), "pin_high": float(np.mean(high)),
            "code0": float(np.mean(to_ck0[held])), "code63": float(np.mean(to_ck0[after])),
            "rising": (rising[:, held].mean(axis=1), rising[:, after].mean(axis=1)),
            "falling": (falling[:, held].mean(axis=1), falling[:, after].mean(axis=1)),
            "first_cycle": max(FIRST_CYCLE, held[0])}


def unit_share(code, line):
    """Share of each stage's units that are on at a code; a stage without units has none to turn on."""
    on, total = np.zeros(line.stages), np.zeros(line.stages)
    for unit in range(UNITS):
        for stage in line.stages_of(unit):
            total[stage] += 1
            on[stage] += unit < code
    return np.divide(on, total, out=np.zeros(line.stages), where=total > 0)


def stage_timing(code, at_zero, at_full, line):
    """Stage delays at a code, from those at codes 0 and 63: each stage adds its own extra delay in proportion to
    the share of its units that are on."""
    own = np.diff(np.concatenate([[0.0], at_full - at_zero]))
    return at_zero + np.cumsum(own * unit_share(code, line))


def stepped_schedule(pins, high, timing, first_cycle, line):
    """Switch times that turn on unit j between the falling edge of the cycle at code j and the rising edge of the
    next cycle at every stage that it loads, so every edge of a cycle sees exactly one code.

    pins: ck_in rising crossings by cycle; high: ck_in high time; timing: (rising, falling) stage delays at codes 0, 63.
    """
    rising, falling = timing
    times = {}
    for unit in range(UNITS):
        cycle, stages = first_cycle + unit, list(line.stages_of(unit))
        fall = pins[cycle] + high + max(stage_timing(unit, *falling, line)[stages])
        rise = pins[cycle + 1] + min(stage_timing(unit + 1, *rising, line)[stages])
        if rise - fall < 20e-12:
            raise ModelParamsError(f"no quiet time at stage {', '.join(map(str, stages))} to switch unit {unit}")
        times[unit] = (fall + rise) / 2
    return times


FIRST_CYCLE = SETTLE_PERIODS + 1
QUIET = 8e-12


def stepped_run(corner, pins_ps, high, timing, code63, line, first_cycle=FIRST_CYCLE):
    """Every code one clock cycle, code 0 on first_cycle, which is no earlier than the held strobe at code 0 of the
    two-code run holds steady."""
    pins = CLOCK_START + PERIOD * np.arange(first_cycle + 66) + pins_ps
    schedule = stepped_schedule(pins, high, timing, first_cycle, line)
    body = [".param dvdd=0", f"xclock_source clock_p clock_n clock_source start={CLOCK_START - 7.5e-12:.6e}",
            "xclock_channel clock_p clock_n ck_p ck_n clock_channel"]
    body += code_sources(schedule, corner.vdd)
    stop = CLOCK_START + (first_cycle + 63) * PERIOD + code63 + PERIOD
    return clock_deck(corner, "model_clock_codes", body, stop, line), schedule


def stepped_figures(run, vdd, schedule, line, first_cycle=FIRST_CYCLE):
    """Strobe and ck0 duty error for each code, one code a clock cycle; a unit switched near an edge is an error."""
    result, launches = run.waves, launches_of(run)
    for unit, moment in schedule.items():
        for stage in line.stages_of(unit):
            node = f"v(xdelay.t{stage})"
            edges = np.concatenate([arrivals(result, node, vdd, +1), arrivals(result, node, vdd, -1)])
            if np.min(np.abs(edges - moment)) < QUIET:
                raise ModelParamsError(f"unit {unit} of the delay line switched {np.min(np.abs(edges - moment)) * 1e12:.1f} "
                                       f"ps from an edge at stage {stage}")
    to_ck0 = pair_launches(launches, arrivals(result, "v(ck0)", vdd), PERIOD)
    if len(to_ck0) < first_cycle + 64:
        raise ModelParamsError("ck0 has too few edges for every code")
    strobe = to_ck0[first_cycle:first_cycle + 64]
    rises = launches[first_cycle:first_cycle + 64] + strobe
    duty = duty_errors(rises, arrivals(result, "v(ck0)", vdd, -1), PERIOD)
    return strobe, duty


def temperature_step(temp):
    return HOT_STEP if temp + HOT_STEP <= 100 else -HOT_STEP


def slopes(nominal, moved, step):
    """Change of the strobe per unit of a condition at codes 0 and 63, straight between them for the other codes."""
    ends = np.array([moved["code0"] - nominal["code0"], moved["code63"] - nominal["code63"]]) / step
    return np.interp(np.arange(64), SLOPE_CODES, ends)


# samplers

SAMPLE_START = 0.2e-9        # first rising ramp of the bench sampler clock
SAMPLE_LEAD = 4              # cycles before the first one measured
BUFFER_GUESS = 12e-12        # clk_buf delay, to place the pad steps near the sampling edges
VCM_SHARES = (0.62, 0.70, 0.78)
CENTRE = 1
TRIM_STEP = 0.02
TRIM_SUBSET = (-31, -16, -8, -4, 0, 4, 8, 16, 31)
TRIM_HOT_CODES = (-31, -16, -8, 0, 8, 16, 31)
BIG = 0.1
OVERDRIVES = (1e-3, 2e-3, 3e-3, 5e-3, 7e-3, 10e-3, 15e-3, 20e-3)
RAMP_SLOPE = 0.5e-3 / 1e-12
STEP_OFFSETS = np.arange(-20e-12, 20.1e-12, 2.5e-12)
STEP_EDGE = 4e-12
HELD_AFTER = 15e-12


def trim_bits(code):
    if not -31 <= code <= 31:
        raise ModelParamsError(f"trim code {code} lies outside -31 to 31")
    return [(abs(code) >> bit) & 1 for bit in range(5)] + [1 if code > 0 else 0]


def sample_edge(cycle):
    return SAMPLE_START + 7.5e-12 + BUFFER_GUESS + cycle * PERIOD


class Stimulus:
    """Pad and reference levels as PWL points, and trim codes by cycle."""

    def __init__(self, vdd):
        self.vdd, self.pad, self.ref, self.codes = vdd, [(0.0, 0.0)], [(0.0, 0.0)], []

    def level(self, points, moment, value, edge):
        if points[-1][1] != value:
            points += [(moment - edge / 2, points[-1][1]), (moment + edge / 2, value)]

    def cycle(self, code, vcm, value=0.0, odd=None):
        """One sampler clock cycle: the pad at vcm + value around the sampling edge, at vcm + odd in the UI before it."""
        index = len(self.codes)
        edge = sample_edge(index)
        if index == 0:
            self.pad[0], self.ref[0] = (0.0, vcm + value), (0.0, vcm)
        self.level(self.ref, edge - PERIOD + 25e-12, vcm, lane.EDGE)
        if odd is not None:
            self.level(self.pad, edge - 1.5 * UI, vcm + odd, lane.EDGE)
        self.level(self.pad, edge - UI / 2 if odd is not None else edge - PERIOD + 25e-12, vcm + value, lane.EDGE)
        self.codes.append(code)
        return index

    def ramp(self, code, vcm, slope):
        index = self.cycle(code, vcm, -slope * 40e-12)
        edge = sample_edge(index)
        self.pad += [(edge - 40e-12, vcm - slope * 40e-12), (edge + 40e-12, vcm + slope * 40e-12)]
        self.pad += [(edge + 45e-12, vcm)]
        return index

    def step(self, code, vcm, offset, height):
        index = self.cycle(code, vcm, -height / 2)
        edge = sample_edge(index)
        self.level(self.pad, edge + offset, vcm + height / 2, STEP_EDGE)
        self.level(self.pad, edge + 40e-12, vcm - height / 2, STEP_EDGE)
        return index

    def lines(self):
        def text(points):
            return "pwl(" + " ".join(f"{moment:.6e} {volts:.6f}" for moment, volts in points) + ")"
        body = [f"vpad pad_src 0 {text(self.pad)}", "rpad pad_src pad 24",
                f"vref ref_src 0 {text(self.ref)}", "rref ref_src ref 100", "cref ref 0 200f"]
        for bit in range(6):
            changes = [(0, trim_bits(self.codes[0])[bit])]
            for index, code in enumerate(self.codes[1:], 1):
                if trim_bits(code)[bit] != changes[-1][1]:
                    changes.append((sample_edge(index - 1) + 70e-12, trim_bits(code)[bit]))
            body += lane.source(f"trim{bit}", f"trim_{bit}", lane.step(changes, self.vdd), 1000)
        return body

    @property
    def stop(self):
        return sample_edge(len(self.codes)) + 20e-12


def sampler_run(corner, name, stimulus, temp=None):
    body = [".param clock_start=" + f"{SAMPLE_START:.6e}", "vsupply vdd 0 pwl(0 0 50p {vdd})",
            "cck0_rest ck0 0 {15f*cfac}", "cck180_rest ck180 0 {15f*cfac}"]
    body += stimulus.lines()
    body += ["xchain pad ref ck0 ck180 trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 out_pad out_ref ck_sa q vdd 0 model_sampler_chain"]
    vectors = ["v(ck0)", "v(ck_sa)", "v(out_pad)", "v(out_ref)", "v(q)", "v(pad)", "v(ref)", "v(xchain.xsampler.samp_pad)"]
    text = deck(f"model parameters: {name.replace('_', ' ')}, {corner.name}", corner, ["testbench/model_sampler.sp"],
                body, control_transient(stimulus.stop, vectors, name), temp)
    return Run(name, text, stimulus.stop)


def sampler_edges(run, vdd, count):
    edges = arrivals(run.waves, "v(ck0)", vdd)
    edges = edges[edges > SAMPLE_START]
    if len(edges) < count:
        raise ModelParamsError(f"{run.name}: ck0 has {len(edges)} rising edges, not {count}")
    guess = np.array([sample_edge(index) for index in range(count)])
    if np.max(np.abs(edges[:count] - guess)) > 20e-12:
        raise ModelParamsError(f"{run.name}: ck0 edges lie more than 20 ps from where the pad steps were placed")
    return edges[:count]


def outputs_at_firing(run, vdd, edges):
    """out_ref minus out_pad when the strongarm clock rises through VDD/2, and the input difference at sampling."""
    fire = arrivals(run.waves, "v(ck_sa)", vdd)
    moments = []
    for edge in edges:
        later = fire[(fire > edge) & (fire < edge + UI)]
        if len(later) != 1:
            raise ModelParamsError(f"{run.name}: the strongarm clock does not rise once within a UI of a sampling edge")
        moments.append(later[0])
    moments = np.array(moments)
    output = run.waves.at("v(out_ref)", moments) - run.waves.at("v(out_pad)", moments)
    inputs = run.waves.at("v(pad)", edges) - run.waves.at("v(ref)", edges)
    return output, inputs, moments - edges


def trim_stimulus(vdd, blocks):
    """Each code at +TRIM_STEP and -TRIM_STEP about each common-mode voltage; blocks: (vcm, codes) pairs."""
    stimulus, where = Stimulus(vdd), []
    for vcm, codes in blocks:
        for _ in range(SAMPLE_LEAD):
            stimulus.cycle(codes[0], vcm)
        # the first cycle after a code change is not used, since a plate switched to ground takes longer than one
        # precharge to settle
        for code in codes:
            stimulus.cycle(code, vcm)
            where.append((vcm, code, stimulus.cycle(code, vcm, TRIM_STEP), stimulus.cycle(code, vcm, -TRIM_STEP)))
    return stimulus, where


def trim_thresholds(run, vdd, stimulus, where):
    edges = sampler_edges(run, vdd, len(stimulus.codes))
    output, inputs, _ = outputs_at_firing(run, vdd, edges)
    result = {}
    for vcm, code, above, below in where:
        step = (inputs[above] - inputs[below]) / 2
        centre = (inputs[above] + inputs[below]) / 2
        threshold, gain = threshold_from_pair(output[above], output[below], step)
        result[(vcm, code)] = (centre + threshold, gain)
    return result


def trim_table(thresholds, vcms, centre):
    """Shift from code 0 for all 63 codes at every voltage; away from the centre voltage only TRIM_SUBSET was
    measured, and the other codes take the centre's shift times the measured ratio, straight between codes."""
    codes = np.arange(-31, 32)
    at_centre = np.array([thresholds[(centre, code)][0] for code in codes]) - thresholds[(centre, 0)][0]
    table = []
    for vcm in vcms:
        if vcm == centre:
            table.append(at_centre)
            continue
        measured = np.array([thresholds[(vcm, code)][0] for code in TRIM_SUBSET]) - thresholds[(vcm, 0)][0]
        ratio = [measured[index] / at_centre[code + 31] for index, code in enumerate(TRIM_SUBSET) if code]
        table.append(at_centre * np.interp(codes, [code for code in TRIM_SUBSET if code], ratio))
    return np.array(table)


def timing_stimulus(vdd, vcm):
    stimulus, plan = Stimulus(vdd), {"ramps": [], "steps": [], "drive": []}
    for _ in range(SAMPLE_LEAD):
        stimulus.cycle(0, vcm)
    plan["ramps"] = [stimulus.ramp(0, vcm, RAMP_SLOPE), stimulus.ramp(0, vcm, -RAMP_SLOPE)]
    stimulus.cycle(0, vcm)
    plan["steps"] = [(offset, stimulus.step(0, vcm, offset, 2 * TRIM_STEP)) for offset in STEP_OFFSETS]
    for drive in OVERDRIVES:
        cycles = [stimulus.cycle(0, vcm, BIG, BIG), stimulus.cycle(0, vcm, -drive, BIG),
                  stimulus.cycle(0, vcm, -BIG, -BIG), stimulus.cycle(0, vcm, drive, -BIG)]
        plan["drive"].append((drive, cycles))
    stimulus.cycle(0, vcm)
    return stimulus, plan


def timing_figures(run, vdd, stimulus, plan):
    result = run.waves
    edges = sampler_edges(run, vdd, len(stimulus.codes))
    held = result.at("v(xchain.xsampler.samp_pad)", edges + HELD_AFTER)

    # sampling instant from two opposite pad ramps
    up, down = plan["ramps"]
    grid = np.arange(-40e-12, 40e-12, 0.05e-12)
    pad_up = result.at("v(pad)", edges[up] + grid)
    pad_down = result.at("v(pad)", edges[down] + grid)
    instant = sampling_instant(grid, pad_up, pad_down, held[up], held[down], -35e-12, 35e-12)

    # aperture from a pad step moved across the sampling edge
    step_times, values, rises = [], [], []
    for _, index in plan["steps"]:
        window = edges[index] + np.arange(-30e-12, 30e-12, 0.05e-12)
        volts = result.at("v(pad)", window)
        low, high = volts[0], volts[np.argmax(volts)]
        middle = crossings(window, volts, (low + high) / 2, +1)
        ten, ninety = crossings(window, volts, low + 0.1 * (high - low)), crossings(window, volts, low + 0.9 * (high - low))
        if len(middle) != 1 or len(ten) != 1 or len(ninety) != 1:
            raise ModelParamsError(f"{run.name}: the pad step near cycle {index} is not a single clean edge")
        step_times.append(middle[0] - edges[index])
        rises.append(ninety[0] - ten[0])
        values.append(held[index])
    width = aperture(step_times, values, float(np.median(rises)))

    # smallest overdrive read right after a large opposite bit
    decided = result.at("v(q)", edges + 100e-12) > vdd / 2
    sensitivity = smallest_read([(drive, [decided[index] for index in cycles]) for drive, cycles in plan["drive"]])
    return {"sample_offset_ps": (instant - 0.0) * 1e12, "aperture_ps": width * 1e12, "sensitivity_mv": sensitivity * 1e3}


def smallest_read(trials):
    """Smallest overdrive that reads right, with every larger one right too.

    trials: (overdrive, decisions) with decisions for +BIG, -overdrive, -BIG, +overdrive in that order.
    """
    smallest = None
    for drive, (high_one, low_drive, low_one, high_drive) in sorted(trials, key=lambda trial: -trial[0]):
        if low_one == high_one:
            raise ModelParamsError(f"the sampler chain reads +{BIG * 1e3:.0f} mV and -{BIG * 1e3:.0f} mV alike")
        if low_drive == high_one or high_drive != high_one:
            break
        smallest = drive
    if smallest is None:
        raise ModelParamsError(f"the sampler chain misreads {max(drive for drive, _ in trials) * 1e3:g} mV past its threshold")
    return smallest


# noise and reference

def noise_run(corner):
    body = [".options sparse", ".noise v(xsampler.samp_pad, xsampler.samp_ref) vdrive dec 20 1meg 100T"]
    control = [".control", "run", "setplot noise2", "let both = onoise_total*1e3", "echo \"model_ktc 0 $&both\"", ".endc"]
    return Run("model_noise", deck(f"model parameters: sampler kT/C noise, {corner.name}", corner,
                                   ["testbench/model_noise.sp"], body, control))


DAC_HI, DAC_LO = 84, 52
DAC_CHECKS = (0, 31, 52, 96, 127)
DAC_STEP_AT = 1e-9
DAC_STOP = 1.5e-6
DAC_DROOP = 5e-3


def dac_run(corner):
    vdd = corner.vdd
    body = [".options noopiter gminsteps=0 srcsteps=1"]
    for bit, on in enumerate(lane.code_bits(DAC_HI, 7)):
        final = lane.code_bits(DAC_HI + 1, 7)[bit]
        value = f"dc {vdd * on}" if final == on else lane.step([(0, on), (DAC_STEP_AT, final)], vdd)
        body += lane.source(f"hi{bit}", f"hi_code_{bit}", value, 1000)
    for bit, on in enumerate(lane.code_bits(DAC_LO, 7)):
        body += [f"vlo{bit} lo_code_{bit} 0 dc {vdd * on}"]
    control = [".control", "op"] + [f"echo \"model_tap {code} $&v(xdac.tap_{code})\"" for code in range(128)]
    control += ["echo \"model_vref_hi 0 $&v(vref_hi)\""]
    control += ["set wr_singlescale", "set wr_vecnames", "save v(vref_hi)",
                f"tran 1n {DAC_STOP:.4e} 0 2n", "wrdata model_dac.txt v(vref_hi)", "reset"]
    for index, code in enumerate(DAC_CHECKS):
        for bit, on in enumerate(lane.code_bits(code, 7)):
            control += [f"alter vlo{bit} dc = {vdd * on}"]
        control += ["op", f"echo \"model_check {index} $&v(vref_lo)\""]
    control += [".endc"]
    return Run("model_dac", deck(f"model parameters: ref_dac, {corner.name}", corner, ["testbench/model_dac.sp"], body, control),
               DAC_STOP)


def settle_time(time, volts, start, final):
    """Time constant of a single-pole approach to `final` after `start`, from 80 % to 10 % of the step remaining."""
    inside = time > start
    remaining = (final - volts[inside]) / (final - volts[inside][0])
    keep = (remaining < 0.8) & (remaining > 0.1)
    if keep.sum() < 5 or remaining[-1] > 0.2:
        raise ModelParamsError("the reference output does not settle far enough to fit its time constant")
    slope = linear_slope(time[inside][keep], np.log(remaining[keep]))
    if slope >= 0:
        raise ModelParamsError("the reference output moves away from its final value")
    return -1 / slope


def dac_figures(run, vdd):
    """Output per code: the string's taps from one operating point, corrected by the droop that the loaded selector
    shows at the checked codes (straight between them), since gate leakage of the loads drops up to a few millivolts
    across the selector at the slow corner."""
    taps = echoed(run, "model_tap")
    if len(taps) != 128 or np.any(taps < 0) or np.any(taps > vdd):
        raise ModelParamsError("the ref_dac operating point holds taps outside the rails")
    codes = list(DAC_CHECKS) + [DAC_HI]
    outputs = list(echoed(run, "model_check")) + [echoed(run, "model_vref_hi")[0]]
    if len(outputs) != len(codes):
        raise ModelParamsError(f"the ref_dac run checked {len(outputs) - 1} codes, not {len(DAC_CHECKS)}")
    droop = np.array(outputs) - taps[codes]
    if np.max(np.abs(droop)) > DAC_DROOP:
        worst = int(np.argmax(np.abs(droop)))
        raise ModelParamsError(f"the ref_dac output at code {codes[worst]} is {droop[worst] * 1e3:.1f} mV from its tap")
    order = np.argsort(codes)
    table = taps + np.interp(np.arange(128), np.array(codes)[order], droop[order])
    tau = settle_time(run.waves.time, run.waves["v(vref_hi)"], DAC_STEP_AT + 20e-12, table[DAC_HI + 1])
    return {"dac_v": table, "dac_settle_ns": tau * 1e9}


# the whole measurement

def measure(folder, header, netlist, corner, vdd, temp, rfac, cfac, wire, jobs=3):
    return measured(folder, header, netlist, corner, vdd, temp, rfac, cfac, wire, jobs)[0]


def measured(folder, header, netlist, corner, vdd, temp, rfac, cfac, wire, jobs=3):
    folder = pathlib.Path(folder)
    for name, value, low, high in (("vdd", vdd, 0.5, 0.9), ("temp", temp, -40, 150), ("rfac", rfac, 0.5, 2),
                                   ("cfac", cfac, 0.5, 2), ("wire", wire, 0, 1e-14)):
        if not low <= value <= high:
            raise ModelParamsError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise ModelParamsError(f"{path} is missing")
    if not 1 <= jobs <= 3:
        raise ModelParamsError(f"jobs = {jobs} is not 1 to 3")
    place = lane.Corner(corner, vdd, folder, pathlib.Path(header), pathlib.Path(netlist))
    vcms = [share * vdd for share in VCM_SHARES]
    hot = temperature_step(temp)

    line = delay_line_map(pathlib.Path(netlist).read_text(errors="replace"))
    nominal, switch = two_code_run(place, "model_clock_pins", line)
    warm, _ = two_code_run(place, "model_clock_temp", line, temp=temp + hot)
    low, _ = two_code_run(place, "model_clock_supply", line, dvdd=SUPPLY_STEP)
    trim, trim_where = trim_stimulus(vdd, [(vcms[CENTRE], range(-31, 32))] +
                                     [(vcm, TRIM_SUBSET) for index, vcm in enumerate(vcms) if index != CENTRE])
    trim_hot, trim_hot_where = trim_stimulus(vdd, [(vcms[CENTRE], TRIM_HOT_CODES)])
    timing, plan = timing_stimulus(vdd, vcms[CENTRE])
    stepped = {}

    def after_pins(run):
        figures = two_code_figures(run, vdd, switch, line)
        stepped["pins"] = figures
        code_run, stepped["schedule"] = stepped_run(place, figures["pin"], figures["pin_high"],
                                                    (figures["rising"], figures["falling"]), figures["code63"], line,
                                                    figures["first_cycle"])
        return [code_run]

    runs = [nominal, pad_run(place), sampler_run(place, "model_trim", trim), warm, low,
            sampler_run(place, "model_timing", timing), sampler_run(place, "model_trim_temp", trim_hot, temp=temp + hot),
            dac_run(place), noise_run(place)]
    done = run_all(place, runs, jobs, then={"model_clock_pins": after_pins})

    values = {"corner": corner, "vdd_v": vdd, "temp_c": temp, "ui_ps": UI_PS}
    values |= pad_figures(done["model_pad"])

    strobe, duty = stepped_figures(done["model_clock_codes"], vdd, stepped["schedule"], line,
                                   stepped["pins"]["first_cycle"])
    pins = stepped["pins"]
    for code, two_code in ((0, pins["code0"]), (63, pins["code63"])):
        if abs(strobe[code] - two_code) > 1e-12:
            raise ModelParamsError(f"code {code} gives {strobe[code] * 1e12:.2f} ps stepped one code a cycle but "
                                   f"{two_code * 1e12:.2f} ps held, so the stepped run is not clean")
    values["strobe_ps"], values["ck0_duty_ps"] = strobe * 1e12, duty * 1e12
    values["strobe_temp_ps_per_c"] = slopes(pins, two_code_figures(done["model_clock_temp"], vdd, switch, line), hot) * 1e12
    values["strobe_vdd_ps_per_v"] = slopes(pins, two_code_figures(done["model_clock_supply"], vdd + SUPPLY_STEP, switch, line),
                                           SUPPLY_STEP) * 1e12

    thresholds = trim_thresholds(done["model_trim"], vdd, trim, trim_where)
    values["trim_vcm_v"] = vcms
    values["trim_code_mv"] = trim_table(thresholds, vcms, vcms[CENTRE]).reshape(-1) * 1e3
    warm_thresholds = trim_thresholds(done["model_trim_temp"], vdd, trim_hot, trim_hot_where)
    ratios = [(warm_thresholds[(vcms[CENTRE], code)][0] - warm_thresholds[(vcms[CENTRE], 0)][0]) /
              (thresholds[(vcms[CENTRE], code)][0] - thresholds[(vcms[CENTRE], 0)][0]) for code in TRIM_HOT_CODES if code]
    values["trim_temp_per_c"] = (float(np.mean(ratios)) - 1) / hot
    values |= timing_figures(done["model_timing"], vdd, timing, plan)
    values["ktc_noise_mv"] = float(echoed(done["model_noise"], "model_ktc")[0])
    values |= dac_figures(done["model_dac"], vdd)

    cpu = {name: run.cpu_s for name, run in done.items()}
    comments = [f"generated by scripts/model_params.py at corner {corner} ({vdd:g} V, {temp:g} C, rfac {rfac:g}, "
                f"cfac {cfac:g}, wire {wire:g}); do not edit",
                "from the ngspice runs of the transistor schematics named below, with their CPU seconds:",
                ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()),
                f"pulses: bench DRAM driver, channel and the slice's pad side, the samplers' inputs a {SAMPLER_LOAD}F capacitor",
                f"strobe: clock source, clock channel and clock path, one code a clock cycle; slopes at codes 0 and 63 "
                f"({hot:+g} C, {SUPPLY_STEP * 1e3:+g} mV on the clock supplies), straight between them",
                f"trim: every code at {VCM_SHARES[CENTRE]:g}*VDD, codes {', '.join(map(str, TRIM_SUBSET))} at the other "
                "voltages, scaled from the centre between them; each from the chain's output at the strongarm clock, "
                f"{TRIM_STEP * 1e3:g} mV either side of the reference, one cycle after the code change",
                f"remake: python3 scripts/model_params.py --corner {corner} --output model/params/{corner}.params"]
    try:
        path = write_params(folder / "model.params", values, comments)
    except ModelParamsError as error:
        error.figures = (values, cpu)
        raise
    return path, values, cpu


# hand runs

LEAF_CELLS = ["pad_esd", "rx_term", "ref_dac", "cs_sampler", "strongarm", "rs_latch", "dfe_mux", "rx_retime", "clk_rx",
              "delay_line", "clk_buf", "clk_div", "demux_flop", "ser_flop", "ser_latch", "tx_mux", "pod_driver"]
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


def hand_corner(name, folder, changes=None):
    """Header and cells for a run outside signoff, from the corners of the locked limits, with changes (a dict of
    vdd, temp, rfac, cfac or wire) in place of the corner's own values."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "dq_slice.limits.toml").read_text())
    corners = {entry["name"]: entry for entry in limits.get("corner", [])}
    if name not in corners:
        raise ModelParamsError(f"no corner {name} in signoff/dq_slice.limits.toml (there are {', '.join(corners)})")
    entry = corners[name]
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    models = kit / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    osdi = kit / "models" / "osdi" / "bsimcmg.osdi"
    for path in (models, osdi):
        if not path.is_file():
            raise ModelParamsError(f"{path} is missing")
    settings = {"vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
    settings |= {key: float(value) for key, value in entry.get("params", {}).items()}
    for key, value in (changes or {}).items():
        if key not in ("vdd", "temp", "rfac", "cfac", "wire"):
            raise ModelParamsError(f"a change names {key}, not vdd, temp, rfac, cfac or wire")
        settings[key] = float(value)
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* {name}", f".include {models}", ".option seed=1 itl1=1000", f".temp {settings['temp']:g}"]
    header += [f".param {key}={settings[key]:g}" for key in ("vdd", "rfac", "cfac", "wire")]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in LEAF_CELLS))
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT + [f"osdi {osdi}"]) + "\n")
    return {"folder": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice", "corner": name,
            **settings}


def environment_corner():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RFAC", "SIGNOFF_CFAC", "SIGNOFF_WIRE",
             "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise ModelParamsError(f"{', '.join(missing)} not set: run through signoff, or by hand with --corner")
    try:
        return {"folder": pathlib.Path(os.environ["SIGNOFF_DIR"]), "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]), "corner": os.environ["SIGNOFF_CORNER"],
                **{key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in ("vdd", "temp", "rfac", "cfac", "wire")}}
    except ValueError as error:
        raise ModelParamsError(f"a SIGNOFF_ variable is not a number: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the real-number model's parameters at one corner")
    parser.add_argument("--corner", help="corner of signoff/dq_slice.limits.toml, for a run outside signoff")
    parser.add_argument("--folder", type=pathlib.Path, help="run folder for --corner (default build/model_params/CORNER)")
    parser.add_argument("--output", type=pathlib.Path, help="copy the parameter file here as well")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, 1 to 3")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            where = hand_corner(args.corner, (args.folder or ROOT / "build" / "model_params" / args.corner).resolve())
        else:
            where = environment_corner()
        path, values, cpu = measured(**where, jobs=args.jobs)
        if args.output:
            args.output.write_text(path.read_text())
    except (ModelParamsError, OSError) as error:
        if getattr(error, "figures", None):
            print_figures(*error.figures)
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print_figures(values, cpu)
    return 0


def trim_reversals(shifts):
    """Code steps whose threshold shift falls, and the largest fall, in the units of shifts."""
    falls = -np.diff(np.asarray(shifts, dtype=float))
    falls = falls[falls > 0]
    return len(falls), float(np.max(falls)) if len(falls) else 0.0


def print_figures(values, cpu):
    strobe, trim = values["strobe_ps"], values["trim_code_mv"].reshape(len(values["trim_vcm_v"]), TRIM_CODES)
    dq = values["pulse_dq"]
    peak = int(np.argmax(dq))
    figures = {"strobe_code0_ps": strobe[0], "strobe_code63_ps": strobe[63], "strobe_range_ps": strobe[63] - strobe[0],
               "strobe_max_step_ps": float(np.max(np.diff(strobe))),
               "strobe_temp_code0_ps_per_c": values["strobe_temp_ps_per_c"][0],
               "strobe_temp_code63_ps_per_c": values["strobe_temp_ps_per_c"][63],
               "strobe_vdd_code0_ps_per_v": values["strobe_vdd_ps_per_v"][0],
               "strobe_vdd_code63_ps_per_v": values["strobe_vdd_ps_per_v"][63],
               "ck0_duty_worst_ps": largest(values["ck0_duty_ps"]),
               "pad_low_v": values["pad_low_v"], "pad_high_v": values["pad_high_v"],
               "pulse_cursor_mv": dq[peak] * 1e3, "pulse_h1_mv": dq[peak + round(UI / (values["pulse_step_ps"] * 1e-12))] * 1e3,
               "pulse_n1_peak_mv": largest(values["pulse_n1"]) * 1e3, "pulse_n2_peak_mv": largest(values["pulse_n2"]) * 1e3,
               "dac_code0_v": values["dac_v"][0], "dac_code127_v": values["dac_v"][127],
               "dac_settle_ns": values["dac_settle_ns"], "ktc_noise_mv": values["ktc_noise_mv"]}
    for index, vcm in enumerate(values["trim_vcm_v"]):
        figures[f"trim_low_mv_at_{vcm * 1e3:.0f}mv"] = trim[index][0]
        figures[f"trim_high_mv_at_{vcm * 1e3:.0f}mv"] = trim[index][-1]
    centre = trim[len(trim) // 2]
    figures["trim_reversals"], figures["trim_largest_reversal_mv"] = trim_reversals(centre)
    for name in ("trim_temp_per_c", "sensitivity_mv", "aperture_ps", "sample_offset_ps"):
        figures[name] = values[name]
    figures |= {f"cpu_s_{name}": seconds for name, seconds in cpu.items()}
    figures["cpu_s"] = sum(cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
