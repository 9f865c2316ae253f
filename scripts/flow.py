#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on asap7, the per-bit datapath hardened once and placed as a macro,
with figures read from the flow's own reports and logs."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["slow", "fast"]
FAST_CLOCKS = r"tx_clk2g|rx_clk2g(?:_\d+)?"
STAGES = [("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"), ("grt", "5_1_"),
          ("route", "5_2_"), ("route", "5_3_"), ("finish", "6_"), ("abstract", "generate_abstract")]
STAGE_NAMES = ["synth", "floorplan", "place", "cts", "grt", "route", "finish", "abstract"]

BLOCK = "dq_bit"

# name, flow nickname, top module, clocks its corner report must hold, stages its logs must hold
BLOCK_CLOCKS = {"rx_clk2g": r"rx_clk2g"}
TOP_CLOCKS = {"tx_clk2g": r"tx_clk2g", "rx_clk2g": r"rx_clk2g_\d+"}
RUNS = [("block", "dq_logic_dq_bit", BLOCK, BLOCK_CLOCKS, STAGE_NAMES),
        ("top", "dq_logic", "dq_logic", TOP_CLOCKS, STAGE_NAMES[:-1])]
TIME_UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
RUN_SECONDS = 8400
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """The flow failed, stopped early, or a report is missing or garbled."""


def read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def time_unit_ps(text):
    """Picoseconds in the report's time unit, from report_units ('time 1ps')."""
    units = re.findall(r"^\s*time\s+1?(\w+)\s*$", text, re.MULTILINE)
    if len(units) != 1:
        raise FlowError(f"corner report: {len(units)} time units, expected one")
    if units[0] not in TIME_UNITS_PS:
        raise FlowError(f"corner report: unknown time unit {units[0]!r}")
    return TIME_UNITS_PS[units[0]]


def sections(text):
    """The corner report cut at its section lines ('units', 'clocks', 'setup slow', ..., 'end')."""
    found = {}
    name = None
    for line in text.splitlines():
        header = re.fullmatch(r"(units|clocks|end|(?:setup|hold) \w+)", line.strip())
        if header:
            name = header.group(1)
            if name in found:
                raise FlowError(f"corner report: section {name!r} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("corner report: no end line (report cut short?)")
    return {key: "\n".join(lines) for key, lines in found.items()}


def worst_slack(text, what):
    """Least slack over the path groups of a 'report_checks -format slack_only' table."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"Group\s+Slack", lines[0]):
        raise FlowError(f"{what}: no slack table")
    slacks = []
    for line in lines[1:]:
        if re.fullmatch(r"-+", line):
            continue
        match = re.fullmatch(rf"(\S(?:.*\S)?)\s+({NUMBER})", line)
        if not match:
            raise FlowError(f"{what}: unparsed line {line!r}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise FlowError(f"{what}: no path group")
    return min(slacks)


def lowest_fast_clock_ghz(text, unit_ps, required=TOP_CLOCKS):
    """Frequency of the slowest of tx_clk2g and the rx_clk2g clocks in report_clock_properties."""
    periods = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and re.fullmatch(FAST_CLOCKS, fields[0]):
            if not re.fullmatch(NUMBER, fields[1]):
                raise FlowError(f"clock {fields[0]}: period {fields[1]!r} is not a number")
            periods[fields[0]] = float(fields[1]) * unit_ps
    for label, pattern in required.items():
        if not any(re.fullmatch(pattern, name) for name in periods):
            raise FlowError(f"corner report: no {label} clock")
    longest = max(periods.values())
    if longest <= 0:
        raise FlowError(f"corner report: clock period {longest} ps")
    return 1e3 / longest


def parse_corners(text, required=TOP_CLOCKS):
    unit = time_unit_ps(text)
    parts = sections(text)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            key = f"{check} {corner}"
            if key not in parts:
                raise FlowError(f"corner report: no section {key!r}")
            figures[f"{check}_slack_{corner}_ps"] = worst_slack(parts[key], f"corner report, {key}") * unit
    if "clocks" not in parts:
        raise FlowError("corner report: no clocks section")
    figures["fast_clock_ghz"] = lowest_fast_clock_ghz(parts["clocks"], unit, required)
    return figures


def parse_derate(text):
    """The derate in percent that the final SDC holds: the lesser of the early and the late one."""
    early = re.findall(rf"^set_timing_derate\s+-early\s+({NUMBER})\s*$", text, re.MULTILINE)
    late = re.findall(rf"^set_timing_derate\s+-late\s+({NUMBER})\s*$", text, re.MULTILINE)
    if len(early) != 1 or len(late) != 1:
        raise FlowError(f"final SDC: {len(early)} early and {len(late)} late design-wide derates, expected one each")
    early, late = float(early[0]), float(late[0])
    if not 0.5 < early <= 1.0 or not 1.0 <= late < 1.5:
        raise FlowError(f"final SDC: derates {early} early and {late} late are out of range")
    return min(1.0 - early, late - 1.0) * 100


def parse_violations(text):
    """Violations after the last iteration of detailed routing."""
    if not re.search(r"\bComplete detail routing\b", text):
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("route log: no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"route log: violation count {counts[-1]!r} is not a count")
    return int(counts[-1])


def design_section(text, design):
    match = re.search(rf"^=== {re.escape(design)} ===$(.*?)(?=^=== |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"synthesis statistics: no section for {design}")
    return match.group(1)


def parse_cells(text, design):
    """Cells of the design in Yosys's statistics after mapping to the slow library."""
    corners = set(re.findall(r"asap7sc7p5t_\w+?_(SS|TT|FF)_nldm", text))
    if corners != {"SS"}:
        raise FlowError(f"synthesis statistics: libraries of corners {sorted(corners)} read, expected SS only")
    section = design_section(text, design)
    counts = re.findall(rf"^\s*(\d+)\s+{NUMBER}\s+cells\s*$", section, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"synthesis statistics: {len(counts)} cell counts for {design}, expected one")
    if not re.search(r"_ASAP7_75t_\w+\s*$", section, re.MULTILINE):
        raise FlowError("synthesis statistics: no asap7 cell listed")
    return int(counts[0])


def parse_macros(text, design, block=BLOCK):
    """Instances of the hardened block among the design's cells."""
    counts = re.findall(rf"^\s*(\d+)\s+\S+\s+{re.escape(block)}\s*$", design_section(text, design), re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"synthesis statistics: {len(counts)} counts of {block} in {design}, expected one")
    if int(counts[0]) < 1:
        raise FlowError(f"synthesis statistics: no {block} in {design}")
    return int(counts[0])


def parse_macro_views(text, block=BLOCK):
    """The corners whose Liberty view of the block the final timing read; every corner must have its own."""
    found = {}
    for corner, path in re.findall(r"^read_liberty\s+-corner\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE):
        if pathlib.PurePath(path).name.startswith(f"{block}_"):
            found.setdefault(corner, []).append(pathlib.PurePath(path).name)
    for corner in CORNERS:
        if found.get(corner) != [f"{block}_{corner}.lib"]:
            raise FlowError(f"final timing: views of {block} read at {corner}: {found.get(corner, [])}, "
                            f"expected {block}_{corner}.lib")
    return found


def parse_log_time(text, name):
    """Wall and CPU seconds from the time line that the flow writes at the end of each step's log."""
    lines = re.findall(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ", text, re.MULTILINE)
    if len(lines) != 1:
        raise FlowError(f"{name}: {len(lines)} time lines, expected one (step cut short?)")
    elapsed, user, system = lines[0]
    parts = elapsed.split(":")
    if not 2 <= len(parts) <= 3 or not all(re.fullmatch(r"\d+(\.\d+)?", part) for part in parts):
        raise FlowError(f"{name}: garbled elapsed time {elapsed!r}")
    wall = 0.0
    for part in parts:
        wall = wall * 60 + float(part)
    try:
        cpu = float(user) + float(system)
    except ValueError:
        raise FlowError(f"{name}: garbled CPU time {user!r} {system!r}") from None
    return wall, cpu


def stage_times(logs, stages=STAGE_NAMES[:-1]):
    """{stage: (wall, cpu)} summed over the step logs of each stage; every stage named must have run."""
    times = {name: [0.0, 0.0, 0] for name in STAGE_NAMES}
    for path in sorted(pathlib.Path(logs).glob("*.log")):
        if path.name.endswith(".tmp.log"):
            continue
        stage = next((name for name, prefix in STAGES if path.name.startswith(prefix)), None)
        if stage is None:
            continue
        wall, cpu = parse_log_time(read(path), path.name)
        times[stage][0] += wall
        times[stage][1] += cpu
        times[stage][2] += 1
    missing = [name for name in stages if not times[name][2]]
    if missing:
        raise FlowError(f"no step log of {', '.join(missing)} in {logs} (flow stopped early?)")
    return {name: (wall, cpu) for name, (wall, cpu, _) in times.items() if name in stages}


def collect_run(work, nickname, design, clocks, stages):
    """Figures and stage times of one design's finished run in work folder WORK."""
    base = pathlib.Path(work)
    logs = base / "logs/asap7" / nickname / "base"
    reports = base / "reports/asap7" / nickname / "base"
    results = base / "results/asap7" / nickname / "base"
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"{results}: no 6_final.odb (flow stopped early?)")
    times = stage_times(logs, stages)
    figures = {"route_violations": parse_violations(read(logs / "5_2_route.log"))}
    figures.update(parse_corners(read(reports / "6_corners.rpt"), clocks))
    figures["derate_pct"] = parse_derate(read(results / "6_final.sdc"))
    statistics = read(reports / "synth_stat.txt")
    figures["cells"] = parse_cells(statistics, design)
    if design != BLOCK:
        figures["macros"] = parse_macros(statistics, design)
        parse_macro_views(read(logs / "6_report.log"))
    else:
        for view in [f"{BLOCK}.lef"] + [f"{BLOCK}_{corner}.lib" for corner in CORNERS]:
            if not (results / view).is_file():
                raise FlowError(f"{results}: no {view} (abstract not written?)")
    return figures, times


def combine(block, top):
    """The whole logic's figures from the block's run and the top's: sums, worsts and cells of every copy."""
    figures = {"route_violations": block["route_violations"] + top["route_violations"]}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ps"
            figures[name] = min(block[name], top[name])
    figures["derate_pct"] = min(block["derate_pct"], top["derate_pct"])
    figures["fast_clock_ghz"] = min(block["fast_clock_ghz"], top["fast_clock_ghz"])
    figures["cells"] = top["cells"] - top["macros"] + top["macros"] * block["cells"]
    return figures


def collect(work):
    """Every figure of a finished run in work folder WORK: the whole logic's, then each design's."""
    runs = {}
    for name, nickname, design, clocks, stages in RUNS:
        runs[name] = collect_run(work, nickname, design, clocks, stages)
    return combine(runs["block"][0], runs["top"][0]), runs


def run_flow(work, cores):
    command = [str(ROOT / "flow/run.sh"), str(work)]
    environment = dict(os.environ, NUM_CORES=str(cores))
    log = pathlib.Path(work).parent / "flow.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=environment,
                                    timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow did not finish within {RUN_SECONDS} s") from None
    except OSError as error:
        raise FlowError(f"the flow could not start: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-20:])
        raise FlowError(f"the flow exited with {result.returncode} (log: {log}):\n{tail}")


def print_design(prefix, values):
    print(f"{prefix}route_violations = {values['route_violations']}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ps"
            print(f"{prefix}{name} = {values[name]:.2f}")
    print(f"{prefix}fast_clock_ghz = {values['fast_clock_ghz']:.4f}")
    print(f"{prefix}cells = {values['cells']}")


def print_figures(figures, runs):
    print_design("", figures)
    print(f"derate_pct = {figures['derate_pct']:.3f}")
    for run, (own, _) in runs.items():
        print_design(f"{run}_", own)
    print(f"macros = {runs['top'][0]['macros']}")

    for name in STAGE_NAMES:
        walls = [times[name][0] for _, times in runs.values() if name in times]
        cpus = [times[name][1] for _, times in runs.values() if name in times]
        for run, (_, times) in runs.items():
            if name in times:
                print(f"cpu_{run}_{name}_s = {times[name][1]:.1f}")
                print(f"wall_{run}_{name}_s = {times[name][0]:.1f}")
        print(f"cpu_{name}_s = {sum(cpus):.1f}")
        print(f"wall_{name}_s = {sum(walls):.1f}")
    for run, (_, times) in runs.items():
        print(f"cpu_{run}_s = {sum(cpu for _, cpu in times.values()):.1f}")
        print(f"wall_{run}_s = {sum(wall for wall, _ in times.values()):.1f}")
    print(f"cpu_s = {sum(cpu for _, times in runs.values() for _, cpu in times.values()):.1f}")
    print(f"wall_s = {sum(wall for _, times in runs.values() for wall, _ in times.values()):.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "4")), help="flow threads")
    parser.add_argument("--reuse", action="store_true", help="read the reports of a finished run only")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = pathlib.Path(folder).resolve() / "flow"
    try:
        if not args.reuse:
            work.mkdir(parents=True, exist_ok=True)
            run_flow(work, args.cores)
        figures, runs = collect(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print_figures(figures, runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
