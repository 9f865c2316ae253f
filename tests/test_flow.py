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


STEPS = ["1_1_yosys_canonicalize", "1_2_yosys", "1_synth", "2_1_floorplan", "3_3_place_gp", "4_1_cts", "5_1_grt",
         "5_2_route", "5_3_fillcell", "6_1_merge", "6_report"]


def write_logs(folder, steps):
    text = case("flow_step_log.txt")
    for step in steps:
        (folder / f"{step}.log").write_text(text)


def test_stage_times_summed(tmp_path):
    write_logs(tmp_path, STEPS)
    (tmp_path / "5_2_route.tmp.log").write_text("unfinished\n")
    times = flow.stage_times(tmp_path)
    assert times["synth"][0] == pytest.approx(3 * 68.64)
    assert times["route"][1] == pytest.approx(2 * 84.22)
    assert times["grt"][1] == pytest.approx(84.22)


def test_unfinished_step_log_is_not_counted_as_done(tmp_path):
    write_logs(tmp_path, [step for step in STEPS if not step.startswith("6_")])
    (tmp_path / "6_report.tmp.log").write_text("unfinished\n")
    with pytest.raises(flow.FlowError, match="finish"):
        flow.stage_times(tmp_path)


def test_missing_stage_fails(tmp_path):
    write_logs(tmp_path, [step for step in STEPS if step != "4_1_cts"])
    with pytest.raises(flow.FlowError, match="cts"):
        flow.stage_times(tmp_path)


# whole run

def test_run_without_final_database_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_final.odb"):
        flow.collect(tmp_path, "dq_part")


def test_run_missing_corner_report_fails(tmp_path):
    logs = tmp_path / "logs/asap7/dq_part/base"
    results = tmp_path / "results/asap7/dq_part/base"
    reports = tmp_path / "reports/asap7/dq_part/base"
    for folder in (logs, results, reports):
        folder.mkdir(parents=True)
    (results / "6_final.odb").write_text("")
    (logs / "5_2_route.log").write_text(case("flow_route_log.txt"))
    with pytest.raises(flow.FlowError, match="6_corners.rpt"):
        flow.collect(tmp_path, "dq_part")


def fake_run(folder):
    logs = folder / "flow/logs/asap7/dq_part/base"
    results = folder / "flow/results/asap7/dq_part/base"
    reports = folder / "flow/reports/asap7/dq_part/base"
    for path in (logs, results, reports):
        path.mkdir(parents=True)
    write_logs(logs, STEPS)
    (logs / "5_2_route.log").write_text(case("flow_route_log.txt"))
    (reports / "6_corners.rpt").write_text(case("flow_corners.rpt"))
    (reports / "synth_stat.txt").write_text(case("flow_synth_stat.txt"))
    (results / "6_final.sdc").write_text(case("flow_final.sdc"))
    (results / "6_final.odb").write_text("")
    return logs


def test_bench_prints_every_figure(tmp_path, capsys):
    fake_run(tmp_path)
    assert flow.main([str(tmp_path), "--reuse", "--design", "dq_part"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["route_violations"] == "0"
    assert float(printed["setup_slack_slow_ps"]) == pytest.approx(12.34)
    assert float(printed["hold_slack_slow_ps"]) == pytest.approx(56.78)
    assert float(printed["setup_slack_fast_ps"]) == pytest.approx(86.70)
    assert float(printed["hold_slack_fast_ps"]) == pytest.approx(21.09)
    assert float(printed["derate_pct"]) == pytest.approx(5.0)
    assert float(printed["fast_clock_ghz"]) == pytest.approx(2.0)
    assert printed["cells"] == "6140"
    assert float(printed["cpu_route_s"]) == pytest.approx(3095.89 + 62.79 + 84.22, abs=0.1)
    assert float(printed["cpu_cts_s"]) == pytest.approx(84.22, abs=0.1)
    assert float(printed["wall_s"]) == pytest.approx((len(STEPS) - 1) * 68.64 + 1128.75, abs=0.1)


def test_bench_fails_on_a_run_cut_short(tmp_path, capsys):
    logs = fake_run(tmp_path)
    (logs / "6_report.log").rename(logs / "6_report.tmp.log")
    (logs / "6_1_merge.log").unlink()
    assert flow.main([str(tmp_path), "--reuse", "--design", "dq_part"]) == 1
    assert "finish" in capsys.readouterr().err


def test_bench_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["--reuse"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
