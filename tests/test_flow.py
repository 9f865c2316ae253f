import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swap_groups(text, first, second):
    """The report with the slack lines of two groups exchanged in every section."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(first + " "):
            lines[index] = second + line[len(first):]
        elif line.startswith(second + " "):
            lines[index] = first + line[len(second):]
    return "\n".join(lines) + "\n"


# corner report

def test_corner_slacks_known_answer():
    figures = flow.parse_corners(case("flow_corners.rpt"))
    assert figures["setup_slack_slow_ps"] == pytest.approx(12.34)
    assert figures["hold_slack_slow_ps"] == pytest.approx(56.78)
    assert figures["setup_slack_fast_ps"] == pytest.approx(86.70)
    assert figures["hold_slack_fast_ps"] == pytest.approx(21.09)
    assert figures["fast_clock_ghz"] == pytest.approx(2.0)


def test_corner_slacks_in_ns_read_as_ps():
    figures = flow.parse_corners(case("flow_corners_ns.rpt"))
    assert figures["setup_slack_slow_ps"] == pytest.approx(12.34)
    assert figures["hold_slack_fast_ps"] == pytest.approx(21.09)
    assert figures["fast_clock_ghz"] == pytest.approx(2.0)


def test_negative_slack_keeps_its_sign():
    text = case("flow_corners.rpt").replace("tx_clk2g                               12.34",
                                            "tx_clk2g                              -12.34")
    assert flow.parse_corners(text)["setup_slack_slow_ps"] == pytest.approx(-12.34)


def test_worst_slack_in_either_order():
    text = case("flow_corners.rpt")
    table = "Group Slack\n-----\nword_clk 7.5\ntx_clk2g 3.25\n"
    assert flow.worst_slack(table, "case") == pytest.approx(3.25)
    table = "Group Slack\n-----\ntx_clk2g 3.25\nword_clk 7.5\n"
    assert flow.worst_slack(table, "case") == pytest.approx(3.25)
    swapped = flow.parse_corners(swap_groups(text, "tx_clk2g", "word_clk"))
    assert swapped["setup_slack_slow_ps"] == pytest.approx(12.34)
    assert swapped["hold_slack_fast_ps"] == pytest.approx(21.09)


def test_slowest_fast_clock_in_either_order():
    text = case("flow_corners.rpt")
    slow_rx = text.replace("rx_clk2g_1              500.00", "rx_clk2g_1             5000.00")
    assert flow.parse_corners(slow_rx)["fast_clock_ghz"] == pytest.approx(0.2)
    slow_tx = text.replace("tx_clk2g                500.00", "tx_clk2g               5000.00")
    assert flow.parse_corners(slow_tx)["fast_clock_ghz"] == pytest.approx(0.2)


def test_word_clock_is_not_a_fast_clock():
    text = case("flow_corners.rpt").replace("word_clk               2000.00", "word_clk              20000.00")
    assert flow.parse_corners(text)["fast_clock_ghz"] == pytest.approx(2.0)


def test_corners_are_not_swapped():
    text = case("flow_corners.rpt")
    swapped = text.replace("setup slow", "setup other").replace("setup fast", "setup slow").replace(
        "setup other", "setup fast")
    figures = flow.parse_corners(swapped)
    assert figures["setup_slack_slow_ps"] == pytest.approx(86.70)
    assert figures["setup_slack_fast_ps"] == pytest.approx(12.34)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("hold fast\n", "hold typical\n"), "hold fast"),
    (lambda text: text.replace("end\n", ""), "end line"),
    (lambda text: text.replace(" time 1ps\n", ""), "time units"),
    (lambda text: text.replace(" time 1ps", " time 1qs"), "unknown time unit"),
    (lambda text: text.replace("word_clk                               21.09", "word_clk                               21.0.9"),
     "unparsed line"),
    (lambda text: text.replace("rx_clk2g_0              500.00", "rx_clk2g_0              ?").replace(
        "rx_clk2g_1              500.00", "rx_clk2g_1              ?"), "not a number"),
    (lambda text: re.sub(r"rx_clk2g_\d\s+500\.00.*\n", "", text), "no rx_clk2g clock"),
    (lambda text: text.replace("setup slow\nGroup", "setup slow\nNo paths found.\nGroup"), "no slack table"),
    (lambda text: text.replace("clocks\n", "setup slow\n"), "twice"),
])
def test_garbled_corner_report_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_corners(edit(case("flow_corners.rpt")))


def test_empty_slack_table_fails():
    with pytest.raises(flow.FlowError, match="no path group"):
        flow.worst_slack("Group Slack\n--------\n", "case")


# derate

def test_derate_known_answer():
    assert flow.parse_derate(case("flow_final.sdc")) == pytest.approx(5.0)


def test_derate_lesser_side_in_either_order():
    text = case("flow_final.sdc")
    assert flow.parse_derate(text.replace("-late 1.0500", "-late 1.0300")) == pytest.approx(3.0)
    assert flow.parse_derate(text.replace("-early 0.9500", "-early 0.9700")) == pytest.approx(3.0)


def test_derate_as_fraction_of_percent():
    assert flow.parse_derate(case("flow_final.sdc").replace("-late 1.0500", "-late 1.0005")) == pytest.approx(0.05)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("set_timing_derate -late 1.0500\n", ""), "0 late"),
    (lambda text: text + "set_timing_derate -early 0.9000\n", "2 early"),
    (lambda text: text.replace("-late 1.0500", "-late 105"), "out of range"),
    (lambda text: text.replace("-early 0.9500", "-early 1.0500"), "out of range"),
])
def test_garbled_derate_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_derate(edit(case("flow_final.sdc")))


# routing

def test_violations_after_last_iteration():
    assert flow.parse_violations(case("flow_route_log.txt")) == 0


def test_violations_counted():
    text = case("flow_route_log.txt")
    last = text.rindex("Number of violations = 0.")
    changed = text[:last] + "Number of violations = 3." + text[last + len("Number of violations = 0."):]
    assert flow.parse_violations(changed) == 3


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Complete detail routing.", ""), "did not complete"),
    (lambda text: re.sub(r"Number of violations = \d+\.", "", text), "no violation count"),
    (lambda text: text[:text.rindex("Number of violations = 0.")] + "Number of violations = many."
     + text[text.rindex("Number of violations = 0.") + len("Number of violations = 0."):], "not a count"),
])
def test_garbled_route_log_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_violations(edit(case("flow_route_log.txt")))


# synthesis

def test_cells_known_answer():
    assert flow.parse_cells(case("flow_synth_stat.txt"), "dq_part") == 6140


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("=== dq_part ===", "=== other ==="), "no section"),
    (lambda text: text.replace(" 6140  798.211 cells", " many  798.211 cells"), "0 cell counts"),
    (lambda text: re.sub(r"_ASAP7_75t_R", "", text), "no asap7 cell"),
    (lambda text: text.replace("_RVT_SS_", "_RVT_FF_"), "expected SS only"),
    (lambda text: text.replace("INVBUF_RVT_SS_", "INVBUF_RVT_TT_"), "expected SS only"),
    (lambda text: re.sub(r"Found gzip.*\n", "", text), "expected SS only"),
])
def test_garbled_statistics_fail(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_cells(edit(case("flow_synth_stat.txt")), "dq_part")


# stage times

def test_log_time_known_answer():
    wall, cpu = flow.parse_log_time(case("flow_step_log.txt"), "case")
    assert wall == pytest.approx(68.64)
    assert cpu == pytest.approx(84.22)


def test_log_time_with_hours():
    text = case("flow_step_log.txt").replace("Elapsed time: 1:08.64", "Elapsed time: 1:01:08.64")
    assert flow.parse_log_time(text, "case")[0] == pytest.approx(3668.64)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"Elapsed time.*\n", "", text), "0 time lines"),
    (lambda text: text.replace("Elapsed time: 1:08.64", "Elapsed time: 1:0x.64"), "garbled elapsed"),
    (lambda text: text.replace("user 73.70", "user 7x.70"), "garbled CPU"),
])
def test_garbled_log_time_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_log_time(edit(case("flow_step_log.txt")), "case")


BLOCK_STEPS = ["1_1_yosys_canonicalize", "1_2_yosys", "1_synth", "2_1_floorplan", "3_3_place_gp", "4_1_cts",
               "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_merge", "6_report", "generate_abstract"]
TOP_STEPS = BLOCK_STEPS[:-1]


def write_logs(folder, steps):
    text = case("flow_step_log.txt")
    for step in steps:
        (folder / f"{step}.log").write_text(text)


def test_stage_times_summed(tmp_path):
    write_logs(tmp_path, TOP_STEPS)
    (tmp_path / "5_2_route.tmp.log").write_text("unfinished\n")
    times = flow.stage_times(tmp_path)
    assert times["synth"][0] == pytest.approx(3 * 68.64)
    assert times["route"][1] == pytest.approx(2 * 84.22)
    assert times["grt"][1] == pytest.approx(84.22)
    assert "abstract" not in times


def test_block_abstract_is_a_stage(tmp_path):
    write_logs(tmp_path, BLOCK_STEPS)
    assert flow.stage_times(tmp_path, flow.STAGE_NAMES)["abstract"][1] == pytest.approx(84.22)


def test_block_without_abstract_fails(tmp_path):
    write_logs(tmp_path, TOP_STEPS)
    with pytest.raises(flow.FlowError, match="abstract"):
        flow.stage_times(tmp_path, flow.STAGE_NAMES)


def test_unfinished_step_log_is_not_counted_as_done(tmp_path):
    write_logs(tmp_path, [step for step in TOP_STEPS if not step.startswith("6_")])
    (tmp_path / "6_report.tmp.log").write_text("unfinished\n")
    with pytest.raises(flow.FlowError, match="finish"):
        flow.stage_times(tmp_path)


def test_missing_stage_fails(tmp_path):
    write_logs(tmp_path, [step for step in TOP_STEPS if step != "4_1_cts"])
    with pytest.raises(flow.FlowError, match="cts"):
        flow.stage_times(tmp_path)


# block and top

def test_block_corner_report_known_answer():
    figures = flow.parse_corners(case("flow_block_corners.rpt"), flow.BLOCK_CLOCKS)
    assert figures["setup_slack_slow_ps"] == pytest.approx(7.25)
    assert figures["hold_slack_slow_ps"] == pytest.approx(39.45)
    assert figures["setup_slack_fast_ps"] == pytest.approx(140.80)
    assert figures["hold_slack_fast_ps"] == pytest.approx(17.60)
    assert figures["fast_clock_ghz"] == pytest.approx(2.0)


def test_block_slow_rx_clock_read():
    text = case("flow_block_corners.rpt").replace("rx_clk2g                500.00", "rx_clk2g               5000.00")
    assert flow.parse_corners(text, flow.BLOCK_CLOCKS)["fast_clock_ghz"] == pytest.approx(0.2)


def test_block_report_without_rx_clock_fails():
    text = case("flow_block_corners.rpt").replace("rx_clk2g                500.00        0.00    250.00\n", "")
    with pytest.raises(flow.FlowError, match="no rx_clk2g clock"):
        flow.parse_corners(text, flow.BLOCK_CLOCKS)


def test_top_report_needs_its_transmit_clock():
    with pytest.raises(flow.FlowError, match="no tx_clk2g clock"):
        flow.parse_corners(case("flow_block_corners.rpt"))


def test_macro_count_known_answer():
    assert flow.parse_macros(case("flow_top_synth_stat.txt"), "dq_logic") == 16


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^.*\bdq_bit\s*$", "", text, flags=re.MULTILINE), "0 counts of dq_bit"),
    (lambda text: re.sub(r"^(.*\bdq_bit\s*)$", r"\1\n\1", text, flags=re.MULTILINE), "2 counts of dq_bit"),
    (lambda text: text.replace("=== dq_logic ===", "=== other ==="), "no section"),
])
def test_garbled_macro_count_fails(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_macros(edit(case("flow_top_synth_stat.txt")), "dq_logic")


VIEWS = ("read_liberty -corner slow /opt/lib/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz\n"
         "read_liberty -corner slow /work/build/results/asap7/dq_logic_dq_bit/base/dq_bit_slow.lib\n"
         "read_liberty -corner fast /opt/lib/asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz\n"
         "read_liberty -corner fast /work/build/results/asap7/dq_logic_dq_bit/base/dq_bit_fast.lib\n")


def test_macro_views_at_both_corners():
    assert flow.parse_macro_views(VIEWS) == {"slow": ["dq_bit_slow.lib"], "fast": ["dq_bit_fast.lib"]}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("base/dq_bit_fast.lib", "base/dq_bit_slow.lib"),
    lambda text: text.replace("dq_bit_slow.lib", "dq_bit_typ.lib"),
    lambda text: "".join(line + "\n" for line in text.splitlines() if "dq_bit_fast" not in line),
])
def test_wrong_macro_views_fail(edit):
    with pytest.raises(flow.FlowError, match="views of dq_bit"):
        flow.parse_macro_views(edit(VIEWS))


def figures(route, setup_slow, hold_slow, setup_fast, hold_fast, derate, ghz, cells):
    return {"route_violations": route, "setup_slack_slow_ps": setup_slow, "hold_slack_slow_ps": hold_slow,
            "setup_slack_fast_ps": setup_fast, "hold_slack_fast_ps": hold_fast, "derate_pct": derate,
            "fast_clock_ghz": ghz, "cells": cells}


def test_combined_known_answer():
    block = figures(2, 7.0, 40.0, 140.0, 17.0, 5.0, 2.0, 1500)
    top = dict(figures(3, 12.0, 50.0, 80.0, 20.0, 5.0, 2.0, 6016), macros=16)
    whole = flow.combine(block, top)
    assert whole["route_violations"] == 5
    assert whole["cells"] == 6000 + 16 * 1500
    assert whole["fast_clock_ghz"] == pytest.approx(2.0)
    assert whole["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["setup_slack_slow_ps", "hold_slack_slow_ps", "setup_slack_fast_ps",
                                  "hold_slack_fast_ps", "fast_clock_ghz", "derate_pct"])
def test_combined_worst_in_either_order(name):
    low, high = (-3.5, 21.0) if name.endswith("_ps") else (0.2, 2.0) if name == "fast_clock_ghz" else (3.0, 5.0)
    for block_value, top_value in ((low, high), (high, low)):
        block = figures(0, 50.0, 50.0, 50.0, 50.0, 5.0, 2.0, 1500)
        top = dict(figures(0, 50.0, 50.0, 50.0, 50.0, 5.0, 2.0, 6016), macros=16)
        block[name] = block_value
        top[name] = top_value
        assert flow.combine(block, top)[name] == pytest.approx(low)


# whole run

def test_run_without_final_database_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_final.odb"):
        flow.collect(tmp_path)


def fake_design(folder, nickname, steps, corners, statistics):
    logs = folder / "logs/asap7" / nickname / "base"
    results = folder / "results/asap7" / nickname / "base"
    reports = folder / "reports/asap7" / nickname / "base"
    for path in (logs, results, reports):
        path.mkdir(parents=True)
    write_logs(logs, steps)
    (logs / "5_2_route.log").write_text(case("flow_route_log.txt"))
    (reports / "6_corners.rpt").write_text(case(corners))
    (reports / "synth_stat.txt").write_text(case(statistics))
    (results / "6_final.sdc").write_text(case("flow_final.sdc"))
    (results / "6_final.odb").write_text("")
    return logs, results, reports


def fake_run(folder):
    work = folder / "flow"
    block = fake_design(work, "dq_logic_dq_bit", BLOCK_STEPS, "flow_block_corners.rpt", "flow_block_synth_stat.txt")
    for view in ("dq_bit.lef", "dq_bit_slow.lib", "dq_bit_fast.lib"):
        (block[1] / view).write_text("")
    top = fake_design(work, "dq_logic", TOP_STEPS, "flow_corners.rpt", "flow_top_synth_stat.txt")
    (top[0] / "6_report.log").write_text(case("flow_step_log.txt") + VIEWS)
    return block, top


def test_bench_prints_every_figure(tmp_path, capsys):
    fake_run(tmp_path)
    assert flow.main([str(tmp_path), "--reuse"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["route_violations"] == "0"
    assert float(printed["setup_slack_slow_ps"]) == pytest.approx(7.25)
    assert float(printed["hold_slack_slow_ps"]) == pytest.approx(39.45)
    assert float(printed["setup_slack_fast_ps"]) == pytest.approx(86.70)
    assert float(printed["hold_slack_fast_ps"]) == pytest.approx(17.60)
    assert float(printed["top_setup_slack_slow_ps"]) == pytest.approx(12.34)
    assert float(printed["block_hold_slack_fast_ps"]) == pytest.approx(17.60)
    assert float(printed["derate_pct"]) == pytest.approx(5.0)
    assert float(printed["fast_clock_ghz"]) == pytest.approx(2.0)
    assert printed["macros"] == "16"
    assert int(printed["cells"]) == int(printed["top_cells"]) - 16 + 16 * int(printed["block_cells"])
    assert float(printed["cpu_top_route_s"]) == pytest.approx(3095.89 + 62.79 + 84.22, abs=0.1)
    assert float(printed["cpu_route_s"]) == pytest.approx(2 * (3095.89 + 62.79 + 84.22), abs=0.1)
    assert float(printed["cpu_block_abstract_s"]) == pytest.approx(84.22, abs=0.1)
    assert float(printed["cpu_cts_s"]) == pytest.approx(2 * 84.22, abs=0.1)
    one_route = 1128.75 - 68.64
    assert float(printed["wall_block_s"]) == pytest.approx(len(BLOCK_STEPS) * 68.64 + one_route, abs=0.1)
    assert float(printed["wall_s"]) == pytest.approx((len(BLOCK_STEPS) + len(TOP_STEPS)) * 68.64 + 2 * one_route,
                                                     abs=0.1)


def test_block_worse_than_top_and_top_worse_than_block(tmp_path, capsys):
    block, top = fake_run(tmp_path)
    report = block[2] / "6_corners.rpt"
    report.write_text(report.read_text().replace("rx_clk2g                                7.25",
                                                 "rx_clk2g                               -9.50"))
    assert flow.main([str(tmp_path), "--reuse"]) == 0
    assert "setup_slack_slow_ps = -9.50" in capsys.readouterr().out.splitlines()
    report.write_text(report.read_text().replace("-9.50", "99.00"))
    assert flow.main([str(tmp_path), "--reuse"]) == 0
    assert "setup_slack_slow_ps = 12.34" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("spoil, message", [
    (lambda block, top: (block[2] / "6_corners.rpt").unlink(), "dq_logic_dq_bit.*6_corners.rpt"),
    (lambda block, top: (block[1] / "dq_bit_fast.lib").unlink(), "dq_bit_fast.lib"),
    (lambda block, top: (block[0] / "generate_abstract.log").unlink(), "abstract"),
    (lambda block, top: (block[2] / "6_corners.rpt").write_text(case("flow_block_corners.rpt").replace("end\n", "")),
     "end line"),
    (lambda block, top: (top[2] / "synth_stat.txt").write_text(case("flow_block_synth_stat.txt")), "no section"),
    (lambda block, top: (top[0] / "6_report.log").write_text(case("flow_step_log.txt")), "views of dq_bit"),
])
def test_bench_fails_on_a_missing_or_garbled_report(tmp_path, capsys, spoil, message):
    spoil(*fake_run(tmp_path))
    assert flow.main([str(tmp_path), "--reuse"]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_bench_fails_on_a_run_cut_short(tmp_path, capsys):
    block, top = fake_run(tmp_path)
    (top[0] / "6_report.log").rename(top[0] / "6_report.tmp.log")
    (top[0] / "6_1_merge.log").unlink()
    assert flow.main([str(tmp_path), "--reuse"]) == 1
    assert "finish" in capsys.readouterr().err


def test_bench_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["--reuse"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
