import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_case_output():
    figures, failed = logic.parse_case(text("logic_case_faults.txt"), "faults")
    assert figures == {"checks": 63, "failures": 2, "calibration_failure_flagged": 2}
    assert failed == ["stuck1_cal_fail_flagged", "faults_bit4_margin"]


def test_cases_add_up_in_either_order():
    faults = logic.parse_case(text("logic_case_faults.txt"), "faults")
    dead = logic.parse_case(text("logic_case_dead.txt"), "dead")
    for results in ({"faults": faults, "dead": dead}, {"dead": dead, "faults": faults}):
        total, failed = logic.combine(results)
        assert total == {"checks": 99, "failures": 2, "calibration_failure_flagged": 2}
        assert sorted(failed) == ["faults:faults_bit4_margin", "faults:stuck1_cal_fail_flagged"]


def test_truncated_output_fails():
    with pytest.raises(logic.LogicError, match="no checks, failures"):
        logic.parse_case(text("logic_case_truncated.txt"), "faults")


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.parse_case(text("logic_case_garbled.txt"), "faults")


def test_wrong_case_fails():
    with pytest.raises(logic.LogicError, match="names case"):
        logic.parse_case(text("logic_case_dead.txt"), "skew")


def test_unnamed_failure_fails():
    output = text("logic_case_faults.txt").replace("failed_check = faults_bit4_margin\n", "")
    with pytest.raises(logic.LogicError, match="2 failures counted but 1 named"):
        logic.parse_case(output, "faults")


def test_figure_printed_twice_fails():
    output = text("logic_case_dead.txt") + "checks = 36\n"
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_case(output, "dead")


def test_reset_count():
    assert logic.parse_reset(text("logic_reset.txt")) == 3


@pytest.mark.parametrize("output", ["", "reset_output_bits = 2457\n", "reset_unknown_outputs = x\n",
                                    "reset_unknown_outputs = 1\nreset_unknown_outputs = 1\n"])
def test_reset_missing_or_garbled_fails(output):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(output)


def test_failing_command_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with 1"):
        logic.run(["false"], tmp_path, 10, "step")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="could not start"):
        logic.run(["no_such_tool_here"], tmp_path, 10, "step")


def test_missing_parameter_set_fails(tmp_path, capsys):
    assert logic.main([str(tmp_path), "--params", str(tmp_path / "absent.params")]) != 0
    assert "no parameter set" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0


def test_unknown_case_refused(tmp_path):
    with pytest.raises(SystemExit):
        logic.main([str(tmp_path), "--case", "nokase"])


def test_every_case_of_the_testbench_is_run():
    import re
    bench = (Path(__file__).resolve().parents[1] / "testbench" / "logic_tb.sv").read_text()
    assert set(re.findall(r'^\s+"(\w+)":', bench, re.MULTILINE)) == set(logic.CASES)


def test_listed_misses_are_read_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("logic_size                 too many cells\n"
                       "logic_miss.phases.share_probe_words   3.68 % against 3 %\n"
                       "logic_miss.slow.slow_bit0_model_centre  3.53 ps against a 2.88 ps step\n")
    assert logic.listed_misses(pending) == {"phases:share_probe_words", "slow:slow_bit0_model_centre"}


def test_garbled_listed_miss_fails(tmp_path):
    pending = tmp_path / "pending"
    for row in ("logic_miss.phases   no check named\n", "logic_miss.phases.share_probe_words\n",
                "logic_miss.phases.share-probe  a dash\n"):
        pending.write_text(row)
        with pytest.raises(logic.LogicError, match="garbled listed miss"):
            logic.listed_misses(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="cannot be read"):
        logic.listed_misses(tmp_path / "absent")


def test_only_listed_failures_are_set_apart():
    failed = ["phases:share_probe_words", "skew:skew_bit3_margin", "slow:slow_bit0_model_centre"]
    listed = {"phases:share_probe_words", "slow:slow_bit0_model_centre", "fast:fast_bit2_model_centre",
              "narrow:narrow_bit8_model_centre"}
    unlisted, missed, passing = logic.split_misses(failed, listed, {"phases", "skew", "slow", "fast"})
    assert unlisted == ["skew:skew_bit3_margin"]
    assert missed == ["phases:share_probe_words", "slow:slow_bit0_model_centre"]
    # a listed check of a case that did not run is neither missed nor passing
    assert passing == ["fast:fast_bit2_model_centre"]


def test_a_listed_check_that_passes_is_reported_in_either_order():
    for failed in (["skew:a", "skew:b"], ["skew:b", "skew:a"]):
        unlisted, missed, passing = logic.split_misses(failed, {"skew:a", "skew:c"}, {"skew"})
        assert unlisted == ["skew:b"] and missed == ["skew:a"] and passing == ["skew:c"]
