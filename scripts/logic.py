#!/usr/bin/env python3
"""The logic testbench around the real-number model, and the Icarus reset test of the RTL.

Each case of testbench/logic_tb.sv is its own Verilator run, because the model's lanes take their data phases
and sampler offsets when they start.
"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ["skew", "training", "dead", "phases", "slow", "fast", "narrow", "vref_top", "switch"]
RTL = ["rtl/dq_logic_pkg.sv", "rtl/dq_reset_sync.sv", "rtl/dq_delay_step.sv", "rtl/dq_bit.sv",
       "rtl/dq_prbs_check.sv", "rtl/dq_rx_lane.sv", "rtl/dq_tx_serial.sv", "rtl/dq_regs.sv", "rtl/dq_sequencer.sv",
       "rtl/dq_logic.sv"]
MODEL_PACKAGES = ["model/params.sv", "model/noise.sv", "model/channel.sv", "model/clock_path.sv", "model/ref_dac.sv",
                  "model/sampler.sv", "model/dram.sv"]
MODEL_MODULES = ["model/dq_lane.sv", "model/dq_model.sv"]
CASE_FIGURES = ["checks", "failures", "calibration_failure_flagged"]
RUN_SECONDS = 900
BUILD_SECONDS = 1200


class LogicError(Exception):
    """A build or run failed, or its output is missing or garbled."""


def parse_case(text, case):
    """Figures and failed checks of one case's output; every figure must appear once, as an integer."""
    figures = {}
    failed = []
    seen_case = None
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "failed_check":
            if not re.fullmatch(r"\w+", value):
                raise LogicError(f"case {case}: failed check with a garbled name: {line!r}")
            failed.append(value)
        elif name == "case":
            seen_case = value
        elif name in CASE_FIGURES:
            if name in figures:
                raise LogicError(f"case {case}: {name} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise LogicError(f"case {case}: {name} is not a count: {value!r}")
            figures[name] = int(value)
    missing = [name for name in CASE_FIGURES if name not in figures]
    if missing:
        raise LogicError(f"case {case}: no {', '.join(missing)} in the output (run cut short?)")
    if seen_case != case:
        raise LogicError(f"case {case}: the output names case {seen_case!r}")
    if len(failed) != figures["failures"]:
        raise LogicError(f"case {case}: {figures['failures']} failures counted but {len(failed)} named")
    return figures, failed


def parse_reset(text):
    values = re.findall(r"^reset_unknown_outputs = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"reset test: {len(values)} reset_unknown_outputs lines, expected one")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise LogicError(f"reset test: reset_unknown_outputs is not a count: {values[0]!r}")
    return int(values[0])


def combine(results):
    """Sums of the per-case figures, and the failed checks with their case."""
    total = {name: 0 for name in CASE_FIGURES}
    failed = []
    for case, (figures, names) in results.items():
        for name in CASE_FIGURES:
            total[name] += figures[name]
        failed += [f"{case}:{name}" for name in names]
    return total, failed


def listed_misses(path):
    """Checks that signoff/pending lists as known misses, from its rows logic_miss.CASE.CHECK, as CASE:CHECK."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"{path}: the pending list cannot be read: {error}") from None
    listed = set()
    for line in lines:
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if not key.startswith("logic_miss"):
            continue
        match = re.fullmatch(r"logic_miss\.(\w+)\.(\w+)", key)
        if not match or len(line.split(maxsplit=1)) < 2:
            raise LogicError(f"{path}: garbled listed miss {line.strip()!r} (logic_miss.CASE.CHECK and a reason)")
        listed.add(f"{match.group(1)}:{match.group(2)}")
    return listed


def split_misses(failed, listed, cases):
    """Failed checks that are not listed, listed ones that failed, and listed ones of a case that ran and
    passed, whose rows are due to leave the pending list."""
    unlisted = [name for name in failed if name not in listed]
    missed = [name for name in failed if name in listed]
    passing = sorted(name for name in listed if name.split(":")[0] in cases and name not in failed)
    return unlisted, missed, passing


def run(command, folder, seconds, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} did not finish within {seconds} s") from None
    except OSError as error:
        raise LogicError(f"{what} could not start: {error}") from None
    (pathlib.Path(folder) / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LogicError(f"{what} exited with {result.returncode}:\n{tail}")
    return result.stdout


def build_bench(folder):
    sources = [ROOT / name for name in RTL[:1] + MODEL_PACKAGES + RTL[1:] + MODEL_MODULES]
    sources.append(ROOT / "testbench/logic_tb.sv")
    for path in sources:
        if not path.is_file():
            raise LogicError(f"{path}: no such file")
    # -O1 on the generated code and -O0 on its start-up code: the build costs more CPU at -O2 than the runs save
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-ZERODLY", "--timescale", "1ps/1fs",
               "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND", "--x-assign", "fast", "--x-initial", "fast",
               "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1", "--top-module", "logic_tb",
               "-Mdir", str(folder / "logic_obj"), "-o", "logic_tb"] + [str(path) for path in sources]
    run(command, folder, BUILD_SECONDS, "logic_build")
    return folder / "logic_obj" / "logic_tb"


def run_reset_test(folder):
    sources = [str(ROOT / name) for name in RTL] + [str(ROOT / "testbench/logic_reset_tb.sv")]
    run(["iverilog", "-g2012", "-o", str(folder / "logic_reset.vvp")] + sources, folder, BUILD_SECONDS,
        "reset_build")
    return parse_reset(run(["vvp", "-n", str(folder / "logic_reset.vvp")], folder, RUN_SECONDS, "reset_run"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--params", default=str(ROOT / "model/params/tt.params"), help="model parameter set")
    parser.add_argument("--jobs", type=int, default=2, help="cases run at once")
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable); the sign-off runs all")
    args = parser.parse_args(argv)
    cases = args.case or CASES

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = pathlib.Path(folder).resolve()
    params = pathlib.Path(args.params).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if not params.is_file():
            raise LogicError(f"{params}: no parameter set")
        start = resource.getrusage(resource.RUSAGE_CHILDREN)

        binary = build_bench(folder)

        def one(case):
            text = run([str(binary), f"+params={params}", f"+case={case}"], folder, RUN_SECONDS, f"case_{case}")
            return case, parse_case(text, case)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = dict(pool.map(one, cases))
        unknown = run_reset_test(folder)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    total, failed = combine(results)
    try:
        failed, missed, passing = split_misses(failed, listed_misses(ROOT / "signoff/pending"), set(results))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"failed check {name}")
    # listed misses are printed and counted apart, so that they fail nothing while the pending list holds them
    for name in missed:
        print(f"listed miss {name}")
    for name in passing:
        print(f"listed miss now passes {name}: its row in signoff/pending is due to go")
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    print(f"failures = {len(failed)}")
    print(f"listed_misses = {len(missed)}")
    print(f"checks = {total['checks']}")
    print(f"calibration_failure_flagged = {total['calibration_failure_flagged']}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
