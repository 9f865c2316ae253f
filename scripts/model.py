#!/usr/bin/env python3
"""The real-number model with the logic: the command bench `model`, and the build, training and pad wave that the lane uses."""

import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI_PS = 62.5
PACKAGES = ["model/params.sv", "model/noise.sv", "model/channel.sv", "model/clock_path.sv", "model/ref_dac.sv",
            "model/sampler.sv", "model/dram.sv"]
MODULES = ["model/dq_lane.sv", "model/dq_model.sv", "model/track_tb.sv"]
BUILD_MINUTES = 10
RUN_MINUTES = 20
BITS = 16
TRACK_WORDS = 32000
STRETCH_GBPS = 18

TRACK_FIGURES = ["track_words", "track_interval_words", "step_at_us", "delay_events", "ramp_drift_per_event_steps",
                 "ramp_c_per_interval", "ramp_ps_per_interval", "data_rate_gbps", "jitter_ps_rms", "noise_mv_rms", "offset_sigma_mv", "ui_ps", "delay_code", "hi_code",
                 "lo_code", "trim_e_hi", "trim_e_lo", "trim_o_hi", "trim_o_lo"]
BIT_FIGURES = ["user_bits", "errors", "probe_bits", "probe_errors", "other_bits", "shadow_bits", "unlocked", "left_ps",
               "right_ps"]
TRAIN_FIGURES = ["train_done", "train_fail", "delay_code", "hi_code", "lo_code", "trim_e_hi", "trim_e_lo", "trim_o_hi",
                 "trim_o_lo", "window_left_code", "window_right_code", "codes_per_ui", "window_left_ps", "window_right_ps",
                 "vref_low", "vref_high"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class ModelError(Exception):
    pass


def parse_figures(text, required):
    """Figures printed as `name = value`; a line that looks like a figure but does not parse is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if " = " not in line or line.startswith(("-", "%", "[")):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelError(f"line {number} of the model output is not a figure: {line[:120]}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"figure {name} on line {number} is not a number: {value[:60]}") from None
        if not np.isfinite(figures[name]):
            raise ModelError(f"figure {name} on line {number} is {value}")
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return figures


def sources():
    rtl = sorted(path.relative_to(ROOT).as_posix() for path in (ROOT / "rtl").glob("*.sv"))
    if "rtl/dq_logic_pkg.sv" not in rtl or "rtl/dq_logic.sv" not in rtl:
        raise ModelError("rtl/dq_logic_pkg.sv and rtl/dq_logic.sv are needed to build the model")
    rtl.remove("rtl/dq_logic_pkg.sv")
    files = ["rtl/dq_logic_pkg.sv", *PACKAGES, *rtl, *MODULES]
    for name in files:
        if not (ROOT / name).is_file():
            raise ModelError(f"{name} is missing")
    return files


def verilate(folder, top, files):
    folder = pathlib.Path(folder).resolve()
    target = folder / f"obj_{top}"
    # the generated code is mostly scheduling, so -O1 runs as fast as -O2 and builds in two thirds of the time
    command = ["verilator", "--binary", "--timing", "-O2", "--x-assign", "fast", "-j", "2", "--timescale", "1ps/1fs",
               "-Wno-ZERODLY", "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0",
               "--top-module", top, "-Mdir", str(target), "-o", top, *files]
    log = folder / f"{top}_build.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, timeout=BUILD_MINUTES * 60)
    except FileNotFoundError:
        raise ModelError("verilator is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the Verilator build took over {BUILD_MINUTES} minutes; see {log}") from None
    binary = target / top
    if result.returncode != 0 or not binary.is_file():
        errors = [line for line in log.read_text(errors="replace").splitlines() if "%Error" in line or "error:" in line]
        raise ModelError(f"the Verilator build failed (exit {result.returncode}): {(errors or ['see ' + str(log)])[0][:200]}")
    return binary


def build(folder):
    """Verilate model/track_tb.sv with the logic into folder/obj_track_tb and return the binary."""
    return verilate(folder, "track_tb", sources())


def build_unit(folder):
    """The block harness model/unit_tb.sv, without the logic."""
    files = [name for name in PACKAGES if name != "model/dram.sv"] + ["model/unit_tb.sv"]
    return verilate(folder, "unit_tb", files)


def run(folder, binary, arguments, name):
    """Run the model binary in folder and return its output; a fatal, a crash or a missing $finish is an error."""
    folder = pathlib.Path(folder)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run([str(pathlib.Path(binary).resolve()), *arguments], cwd=folder, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    except FileNotFoundError:
        raise ModelError(f"the model binary {binary} does not exist") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"the {name} run took over {RUN_MINUTES} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    fatal = [line for line in text.splitlines() if "%Fatal" in line or "%Error" in line]
    if result.returncode != 0 or fatal:
        raise ModelError(f"the {name} run failed (exit {result.returncode}): {(fatal or ['see ' + str(log)])[0][:240]}")
    if "Verilog $finish" not in text:
        raise ModelError(f"the {name} run ended before its $finish; see {log}")
    return text


def train(folder, params, binary):
    """Training with no sampler offsets and every bit at data phase 0; bit 0's trained codes."""
    text = run(folder, binary, [f"+params={pathlib.Path(params).resolve()}", "+mode=train"], "model_train")
    figures = parse_figures(text, TRAIN_FIGURES)
    if figures["train_fail"] != 0 or figures["train_done"] != 1:
        raise ModelError("training on the model failed with no mismatch at data phase 0")
    return {"delay": int(figures["delay_code"]), "hi": int(figures["hi_code"]), "lo": int(figures["lo_code"]),
            "trims": [int(figures[f"trim_{name}"]) for name in ("e_hi", "e_lo", "o_hi", "o_lo")],
            "window_left_ps": figures["window_left_ps"], "window_right_ps": figures["window_right_ps"],
            "vref_low": int(figures["vref_low"]), "vref_high": int(figures["vref_high"])}


def pad_wave(folder, params, binary, dq_bits, dq_start_s, n1_bits, n2_bits, stop_s, step_s=1e-12):
    """The model channel's own pad waveform: dq bit n launched at dq_start_s + n*UI, ones before it, neighbours from 0."""
    folder = pathlib.Path(folder)
    if not 0 < step_s <= 10e-12 or stop_s <= 0 or dq_start_s < 0:
        raise ModelError(f"pad wave needs a step of up to 10 ps, a positive stop and a start of at least 0 (got {step_s}, {stop_s}, {dq_start_s})")
    files = {}
    for name, bits in (("dq_bits", dq_bits), ("n1_bits", n1_bits), ("n2_bits", n2_bits)):
        if len(bits) == 0 or any(bit not in (0, 1) for bit in bits):
            raise ModelError(f"{name} must be a non-empty list of 0 and 1")
        files[name] = folder / f"model_{name}.txt"
        files[name].write_text("".join(str(bit) for bit in bits) + "\n")
    wave = folder / "model_pad_wave.txt"
    arguments = [f"+params={pathlib.Path(params).resolve()}", "+mode=wave", f"+wave={wave.resolve()}",
                 f"+dq_start_ps={dq_start_s * 1e12:.6f}", f"+stop_ps={stop_s * 1e12:.6f}", f"+step_ps={step_s * 1e12:.6f}"]
    arguments += [f"+{name}={path.resolve()}" for name, path in files.items()]
    run(folder, binary, arguments, "model_pad_wave")
    return read_wave(wave, stop_s, step_s)


def read_wave(path, stop_s, step_s):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"the model pad wave {path} cannot be read: {error}") from None
    if data.shape[1] != 2 or len(data) < 2:
        raise ModelError(f"the model pad wave {path} does not hold two columns of samples")
    if data[-1, 0] < stop_s - step_s * 1.001:
        raise ModelError(f"the model pad wave stops at {data[-1, 0]:.4g} s of {stop_s:.4g} s")
    return data[:, 0], data[:, 1]


def measure(folder):
    """Block parameters at the corner under test, from ngspice runs made here."""
    sys.path.insert(0, str(ROOT / "scripts"))
    try:
        import model_params
    except ImportError as error:
        raise ModelError(f"scripts/model_params.py cannot be imported: {error}") from None
    try:
        header, netlist = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner, vdd, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        rfac, cfac, wire = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("RFAC", "CFAC", "WIRE"))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: run the model through signoff") from None
    failure = getattr(model_params, "ModelParamsError", OSError)
    try:
        return pathlib.Path(model_params.measure(folder, header, netlist, corner, vdd, temp, rfac, cfac, wire, jobs=2))
    except failure as error:
        raise ModelError(f"the block measurement failed: {error}") from None


def totals(figures, bits=BITS, blind_allowed=False):
    """Sums over the bits, the probe share and the worst strobe margin of any bit on either side; every bit must
    report in full, and every bit must have been swept unless blind_allowed (a run on untrained codes)."""
    names = [f"bit{index}_{name}" for index in range(bits) for name in BIT_FIGURES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    if not figures.get("ui_ps", 0) > 0:
        raise ModelError("the model printed no positive ui_ps")
    blind = [index for index in range(bits) if figures[f"bit{index}_shadow_bits"] <= 0]
    if blind and not blind_allowed:
        raise ModelError(f"bit {blind[0]} had no shadow samples, so its window was never measured")
    result = {}
    for total, name in (("track_bits", "user_bits"), ("track_errors", "errors"), ("probe_bits", "probe_bits"),
                        ("probe_errors", "probe_errors"), ("skipped_bits", "other_bits"), ("shadow_bits", "shadow_bits"),
                        ("lanes_unlocked", "unlocked")):
        result[total] = sum(figures[f"bit{index}_{name}"] for index in range(bits))
    delivered = result["track_bits"] + result["probe_bits"] + result["skipped_bits"]
    if not delivered > 0:
        raise ModelError("no bits were delivered during tracking, so the probe share has no base")
    result["probe_share_pct"] = 100 * result["probe_bits"] / delivered
    sides = [(figures[f"bit{index}_{side}_ps"], index, side) for index in range(bits) for side in ("left", "right")]
    margin, worst_bit, worst_side = min(sides)
    result["strobe_margin_ps"] = margin
    result["strobe_margin_ui"] = margin / figures["ui_ps"]
    result["worst_bit"] = worst_bit
    result["worst_side_right"] = int(worst_side == "right")
    return result


def track(folder, params, binary, words=TRACK_WORDS):
    arguments = [f"+params={pathlib.Path(params).resolve()}", "+mode=track", f"+track_words={words}",
                 f"+trace={(pathlib.Path(folder) / 'model_track.txt').resolve()}"]
    figures = parse_figures(run(folder, binary, arguments, "model_track"), TRACK_FIGURES)
    figures.update(totals(figures))
    return figures


def track_fast(folder, params, binary, rate_gbps=STRETCH_GBPS, words=TRACK_WORDS):
    """The same run at the stretch rate. A training that fails there is a result (train_fail_18g = 1): the run goes
    on with the codes that training left, and the bits delivered are counted against the bits sent all the same."""
    arguments = [f"+params={pathlib.Path(params).resolve()}", "+mode=track", f"+track_words={words}",
                 f"+rate_gbps={rate_gbps}", "+count_failed"]
    figures = parse_figures(run(folder, binary, arguments, "model_track_18g"), ["train_fail", *TRACK_FIGURES])
    if abs(figures["data_rate_gbps"] - rate_gbps) > 0.01:
        raise ModelError(f"the {rate_gbps} Gb/s run delivered data at {figures['data_rate_gbps']} Gb/s")
    failed = int(figures["train_fail"] != 0)
    result = totals(figures, blind_allowed=bool(failed))
    fast = {"train_fail_18g": failed, "errors_18g": result["track_errors"], "bits_18g": result["track_bits"],
            "probe_bits_18g": result["probe_bits"], "probe_share_18g_pct": result["probe_share_pct"]}
    # the margin of a failed training would include bits whose window was never swept
    if not failed:
        fast["strobe_margin_18g_ui"] = result["strobe_margin_ui"]
    return fast


def main():
    started = time.time()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("model: SIGNOFF_DIR is not set to a folder: run the model through signoff", file=sys.stderr)
        return 1
    marks = [cpu_seconds()]
    try:
        params = measure(folder)
        marks.append(cpu_seconds())
        binary = build(folder)
        marks.append(cpu_seconds())
        figures = track(folder, params, binary)
        marks.append(cpu_seconds())
        figures.update(track_fast(folder, params, binary))
        marks.append(cpu_seconds())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if figures["train_fail_18g"]:
        print(f"model: training failed at {STRETCH_GBPS} Gb/s; errors_18g and bits_18g count the bits delivered on the "
              "codes that it left", file=sys.stderr)
    for name, first, last in zip(("measure", "build", "track", "track_18g"), marks, marks[1:]):
        figures[f"{name}_cpu_s"] = last - first
    figures["cpu_s"] = marks[-1]
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


def format_figure(value):
    """Counts in full, so that a bit count of nine million is not rounded to six digits."""
    if float(value).is_integer() and abs(value) < 1e15:
        return str(int(value))
    return f"{value:.6g}"


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
