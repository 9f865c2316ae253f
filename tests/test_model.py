import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the PATH, so the model harness cannot be built")
    folder = tmp_path_factory.mktemp("model_unit")
    return folder, model.build_unit(folder)


def figures(unit, check, params="model_good.params"):
    folder, binary = unit
    text = model.run(folder, binary, [f"+params={CASES / params}", f"+check={check}"], f"unit_{check}")
    return model.parse_figures(text, ["params_read"])


# parameter reader

@pytest.mark.parametrize("case, words", [
    ("model_missing.params", ["parameter ktc_noise_mv is missing"]),
    ("model_unknown.params", ["line 25", "unknown parameter jitter_ps"]),
    ("model_garbled.params", ["line 17", "dac_settle_ns", "'1O' is not a number"]),
    ("model_range.params", ["line 3", "vdd_v", "1.2 is outside 0.5..0.9"]),
    ("model_twice.params", ["line 25", "aperture_ps given again"]),
    ("model_short.params", ["line 15", "ck0_duty_ps", "length 63 is outside 64..64"]),
    ("model_reversed.params", ["line 12", "strobe_ps", "does not rise"]),
])
def test_reader_refuses(unit, case, words):
    with pytest.raises(model.ModelError) as refused:
        figures(unit, "none", case)
    message = refused.value.args[0]
    assert case in message
    for word in words:
        assert word in message


def test_reader_refuses_missing_file(unit, tmp_path):
    with pytest.raises(model.ModelError, match="absent.params: the parameter file cannot be opened"):
        figures(unit, "none", tmp_path / "absent.params")


def test_reader_accepts_good_file(unit):
    assert figures(unit, "none")["params_read"] == 1


# blocks against known answers of tests/cases/model_good.params

def test_channel_sum(unit):
    got = figures(unit, "channel")
    # dq bits 0 1 1 0 1 0 0 0 each add 0.1 V from 100 to 163 ps after launch, neighbour 1 bit 3 adds 10 mV
    expected = {150: 0.28, 212: 0.38, 275: 0.38, 337: 0.28, 400: 0.39, 460: 0.28}
    for moment, volts in expected.items():
        assert got[f"direct_{moment}"] == pytest.approx(volts, abs=1e-6)
        assert got[f"grid_{moment}"] == pytest.approx(volts, abs=1e-6)
    assert got["direct_scaled"] == pytest.approx(0.38 * 1.1, abs=1e-6)
    # a level shift moves the sampled voltage by itself and does not scale with the supply
    assert got["raised_212"] == pytest.approx(0.38 + 0.05, abs=1e-6)
    assert got["raised_scaled_212"] == pytest.approx(0.38 * 1.1 + 0.05, abs=1e-6)


def test_strobe_formula(unit):
    got = figures(unit, "strobe")
    assert got["strobe_code0"] == pytest.approx(103.0)
    assert got["strobe_code10"] == pytest.approx(123.0)
    assert got["strobe_code10_scaled"] == pytest.approx(143.0)
    assert got["strobe_code10_hot"] == pytest.approx(123.0 + 0.11 * 50)
    assert got["strobe_code10_low"] == pytest.approx(123.0 + 210 * 0.035)
    assert got["odd_after_even_code10"] == pytest.approx(63.1)
    assert got["thermometer_5"] == 5
    assert got["thermometer_ok"] == 1
    assert got["thermometer_gap"] == 0


def test_trim_interpolation(unit):
    got = figures(unit, "trim")
    assert got["signed_trim_100101"] == 5
    assert got["signed_trim_000101"] == -5
    assert got["trim_s10_at_first"] == pytest.approx(10.0)
    assert got["trim_s10_between"] == pytest.approx(13.75)
    assert got["trim_s10_above"] == pytest.approx(25.0)
    assert got["trim_sm20_at_last"] == pytest.approx(-40.0)
    assert got["trim_s10_hot"] == pytest.approx(10.8)


def test_dfe_select(unit):
    got = figures(unit, "dfe")
    # each figure is the decision with (hi, lo) = (1, 0) then (0, 1)
    assert got["dfe_force0_previous0"] == 1
    assert got["dfe_force0_previous1"] == 10
    assert got["dfe_force1_previous0"] == 10
    assert got["dfe_force1_previous1"] == 10
    assert got["dfe_force2_previous0"] == 1
    assert got["dfe_force2_previous1"] == 1


def test_sampler(unit):
    got = figures(unit, "sampler")
    assert got["sampler_threshold"] == pytest.approx(0.504)
    assert got["sampler_above"] == 1
    assert got["sampler_below"] == 0
    assert got["sampler_noise_mv"] == pytest.approx(1.0)


def test_dac_settling(unit):
    got = figures(unit, "dac")
    code64, code65 = 0.315 + 64 * 0.35 / 127, 0.315 + 65 * 0.35 / 127
    assert got["dac_code64"] == pytest.approx(code64, abs=1e-6)
    assert got["dac_at_change"] == pytest.approx(code64, abs=1e-6)
    assert got["dac_after_tau"] == pytest.approx(code65 + (code64 - code65) / math.e, abs=1e-6)
    assert got["dac_settled"] == pytest.approx(code65, abs=1e-6)
    assert got["dac_settled_low_supply"] == pytest.approx(0.9 * code65, abs=1e-6)


# figures printed by the model

def test_figures_parsed():
    text = "train_words = 120\n- track_tb.sv:12: Verilog $finish\ntrack_errors = 0\nstrobe_margin_ui = 0.1834\n"
    got = model.parse_figures(text, ["track_errors", "strobe_margin_ui"])
    assert got == {"train_words": 120, "track_errors": 0, "strobe_margin_ui": 0.1834}


@pytest.mark.parametrize("text, message", [
    ("track_errors = 0\nstrobe_margin_ui = 0.1x\n", "strobe_margin_ui on line 2 is not a number"),
    ("track_errors = 0\nStrobe margin = 3\n", "line 2 of the model output is not a figure"),
    ("track_errors = nan\nstrobe_margin_ui = 1\n", "track_errors on line 1 is nan"),
    ("track_errors = 0\n", "the model printed no strobe_margin_ui"),
    ("", "the model printed no track_errors, strobe_margin_ui"),
])
def test_garbled_figures_fail(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.parse_figures(text, ["track_errors", "strobe_margin_ui"])


def test_wave_file_checked(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.7\n1e-12 0.69\n2e-12 0.68\n")
    time, volts = model.read_wave(path, 2e-12, 1e-12)
    assert list(volts) == [0.7, 0.69, 0.68]
    with pytest.raises(model.ModelError, match="stops at"):
        model.read_wave(path, 5e-12, 1e-12)
    path.write_text("0 0.7\n1e-12 garbled\n")
    with pytest.raises(model.ModelError, match="cannot be read"):
        model.read_wave(path, 1e-12, 1e-12)
    with pytest.raises(model.ModelError, match="cannot be read"):
        model.read_wave(tmp_path / "absent.txt", 1e-12, 1e-12)


# totals over the bits

def bit_figures(bits, **changes):
    figures = {"ui_ps": 62.5}
    for index in range(bits):
        figures.update({f"bit{index}_user_bits": 1000 + index, f"bit{index}_errors": index % 2,
                        f"bit{index}_probe_bits": 100, f"bit{index}_probe_errors": 7, f"bit{index}_other_bits": 32,
                        f"bit{index}_shadow_bits": 900, f"bit{index}_unlocked": 0,
                        f"bit{index}_left_ps": 20.0, f"bit{index}_right_ps": 18.0})
    figures.update(changes)
    return figures


def test_totals_sum_over_bits():
    got = model.totals(bit_figures(4), bits=4)
    assert got["track_bits"] == 4006
    assert got["track_errors"] == 2
    assert got["probe_bits"] == 400
    assert got["probe_errors"] == 28
    assert got["skipped_bits"] == 128
    assert got["lanes_unlocked"] == 0
    assert got["strobe_margin_ps"] == 18.0
    assert got["strobe_margin_ui"] == pytest.approx(18.0 / 62.5)
    assert got["probe_share_pct"] == pytest.approx(100 * 400 / (4006 + 400 + 128))


def test_probe_share_against_every_bit_delivered():
    got = model.totals(bit_figures(2, bit0_user_bits=9600, bit1_user_bits=9600, bit0_probe_bits=300,
                                   bit1_probe_bits=100, bit0_other_bits=100, bit1_other_bits=300), bits=2)
    assert got["probe_share_pct"] == pytest.approx(2.0)
    swapped = model.totals(bit_figures(2, bit0_user_bits=9600, bit1_user_bits=9600, bit0_probe_bits=100,
                                       bit1_probe_bits=300, bit0_other_bits=300, bit1_other_bits=100), bits=2)
    assert swapped["probe_share_pct"] == pytest.approx(2.0)
    with pytest.raises(model.ModelError, match="no bits were delivered"):
        model.totals(bit_figures(1, bit0_user_bits=0, bit0_probe_bits=0, bit0_other_bits=0), bits=1)


@pytest.mark.parametrize("first, second, worst, bit, right", [
    ((5.0, 30.0), (30.0, 9.0), 5.0, 1, 0),
    ((30.0, 9.0), (5.0, 30.0), 5.0, 2, 0),
    ((30.0, 4.0), (6.0, 30.0), 4.0, 1, 1),
    ((6.0, 30.0), (30.0, 4.0), 4.0, 2, 1),
    ((30.0, 30.0), (-0.5, -0.5), -0.5, 2, 0),
])
def test_totals_worst_margin_either_order(first, second, worst, bit, right):
    changes = {"bit1_left_ps": first[0], "bit1_right_ps": first[1], "bit2_left_ps": second[0], "bit2_right_ps": second[1]}
    got = model.totals(bit_figures(4, **changes), bits=4)
    assert got["strobe_margin_ps"] == worst
    assert got["strobe_margin_ui"] == pytest.approx(worst / 62.5)
    assert got["worst_bit"] == bit
    assert got["worst_side_right"] == right


def test_totals_refuse_missing_or_blind_bits():
    figures = bit_figures(4)
    del figures["bit3_right_ps"]
    with pytest.raises(model.ModelError, match="printed no bit3_right_ps"):
        model.totals(figures, bits=4)
    with pytest.raises(model.ModelError, match="bit 2 had no shadow samples"):
        model.totals(bit_figures(4, bit2_shadow_bits=0), bits=4)
    with pytest.raises(model.ModelError, match="no positive ui_ps"):
        model.totals(bit_figures(4, ui_ps=0.0), bits=4)


def test_figures_printed_in_full():
    assert model.format_figure(9170944.0) == "9170944"
    assert model.format_figure(0) == "0"
    assert model.format_figure(0.132816) == "0.132816"
    assert model.format_figure(-0.488) == "-0.488"


def test_rate_change_remakes_pulse(unit):
    got = figures(unit, "rate")
    assert got["rate_ui_ps"] == pytest.approx(50.0)
    assert got["rate_word_ps"] == pytest.approx(1600.0)
    # the 0.1 V rectangle from 100 ps now ends 50 ps after its start
    for moment, volts in {90: 0.0, 120: 0.1, 149: 0.1, 151: 0.0, 200: 0.0, 400: 0.0}.items():
        assert got[f"rate_pulse_{moment}"] == pytest.approx(volts, abs=1e-9)


def test_rate_out_of_range_refused(unit):
    with pytest.raises(model.ModelError, match="30 Gb/s is outside 10..25"):
        figures(unit, "rate_refused")


def fake_binary(folder, lines):
    script = folder / "fake_track_tb"
    body = "".join(f"echo '{line}'\n" for line in lines)
    script.write_text(f"#!/bin/sh\n{body}echo '- track_tb.sv:1: Verilog $finish'\n")
    script.chmod(0o755)
    return script


def run_figures(figures):
    return [f"{name} = {value}" for name, value in figures.items()]


def fast_figures(**changes):
    figures = bit_figures(16, **changes)
    figures.update({name: 1 for name in model.TRACK_FIGURES})
    figures.update(ui_ps=55.5556, data_rate_gbps=18.0, train_fail=0)
    return figures


def train_figures(**changes):
    figures = {name: 0 for name in model.TRAIN_FIGURES}
    figures.update(train_done=1, delay_code=22, hi_code=84, lo_code=52, trim_o_lo=-3, window_left_code=-4,
                   window_right_code=31, codes_per_ui=30, window_left_ps=480.25, window_right_ps=531.5)
    figures.update(changes)
    return figures


def test_trained_codes_and_window_times(tmp_path):
    got = model.train(tmp_path, CASES / "model_good.params", fake_binary(tmp_path, run_figures(train_figures())))
    assert (got["delay"], got["hi"], got["lo"]) == (22, 84, 52)
    assert got["trims"] == [0, 0, 0, -3]
    assert (got["window_left_ps"], got["window_right_ps"]) == (480.25, 531.5)


@pytest.mark.parametrize("changes, message", [
    ({"train_fail": 1}, "training on the model failed"),
    ({"train_done": 0}, "training on the model failed"),
])
def test_failed_training_refused(tmp_path, changes, message):
    with pytest.raises(model.ModelError, match=message):
        model.train(tmp_path, CASES / "model_good.params", fake_binary(tmp_path, run_figures(train_figures(**changes))))


def test_training_without_window_times_refused(tmp_path):
    figures = train_figures()
    del figures["window_right_ps"]
    with pytest.raises(model.ModelError, match="printed no window_right_ps"):
        model.train(tmp_path, CASES / "model_good.params", fake_binary(tmp_path, run_figures(figures)))


def test_fast_run_training_failure_counts_the_bits_it_carried(tmp_path):
    figures = fast_figures(bit3_errors=4096, bit3_shadow_bits=0, bit3_left_ps=55.5556, bit3_right_ps=55.5556)
    figures["train_fail"] = 1
    got = model.track_fast(tmp_path, CASES / "model_good.params", fake_binary(tmp_path, run_figures(figures)))
    assert got["train_fail_18g"] == 1
    assert got["errors_18g"] == 8 + 4096 - 1
    assert got["bits_18g"] == sum(1000 + index for index in range(16))
    assert "strobe_margin_18g_ui" not in got


def test_fast_run_without_its_figures_fails(tmp_path):
    binary = fake_binary(tmp_path, ["train_words = 900", "train_fail = 1"])
    with pytest.raises(model.ModelError, match="printed no"):
        model.track_fast(tmp_path, CASES / "model_good.params", binary)


def test_fast_run_totals_and_rate(tmp_path):
    figures = fast_figures(bit4_errors=3, bit9_left_ps=2.5)
    got = model.track_fast(tmp_path, CASES / "model_good.params", fake_binary(tmp_path, run_figures(figures)))
    assert got["train_fail_18g"] == 0
    assert got["errors_18g"] == 8 + 3
    assert got["bits_18g"] == sum(1000 + index for index in range(16))
    assert got["strobe_margin_18g_ui"] == pytest.approx(2.5 / 55.5556)
    with pytest.raises(model.ModelError, match="bit 6 had no shadow samples"):
        model.track_fast(tmp_path, CASES / "model_good.params",
                         fake_binary(tmp_path, run_figures(fast_figures(bit6_shadow_bits=0))))
    figures["data_rate_gbps"] = 16.0
    with pytest.raises(model.ModelError, match="delivered data at 16.0 Gb/s"):
        model.track_fast(tmp_path, CASES / "model_good.params", fake_binary(tmp_path, run_figures(figures)))
