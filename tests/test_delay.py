import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import delay  # noqa: E402

PERIOD = 125.0
START = 1000.0
HOLD = 6 * PERIOD
VDD = 0.7


def synthetic(delays, drop=(), extra=(), offset=64.0, step=0.5, duty=None, start=START, hold=HOLD):
    """Input sine with rising zero crossings at start + offset + n*PERIOD, and ck0
    rising at each crossing plus the delay of the code it was launched in, high for
    half a period plus the duty error of that code."""
    codes = len(delays)
    end = start + codes * hold + 600.0
    time = np.arange(0.0, end, step)
    first = start + offset - 5 * PERIOD
    vin = 0.2 * np.sin(2 * np.pi * (time - first) / PERIOD)
    vin[time < first - PERIOD / 4] = -0.2
    points = [(0.0, 0.0)]
    launch = first
    number = 0
    while launch < end:
        code = int((launch - start) // hold)
        code = min(max(code, 0), codes - 1)
        rise = launch + delays[code]
        high = PERIOD / 2 + (duty[code] if duty else 0.0)
        if number not in drop and rise + high + 5 < end:
            points += [(rise - 5, 0.0), (rise + 5, VDD), (rise + high - 5, VDD), (rise + high + 5, 0.0)]
        launch += PERIOD
        number += 1
    for at in extra:
        points += [(at - 2, 0.0), (at, VDD), (at + 2, 0.0)]
    points.sort()
    ck0 = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    return time * 1e-12, vin, ck0


def write(path, wave):
    time, vin, ck0 = wave
    with open(path, "w") as handle:
        handle.write(" time             vin              v(ck0)\n")
        for row in zip(time, vin, ck0):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_known_delays_longer_than_a_period():
    table = [190.0, 193.5, 197.0, 201.0]
    got = delay.delays_per_code(synthetic(table), START, HOLD, codes=4, threshold=VDD / 2)
    assert got == pytest.approx(table, abs=0.05)


def test_known_delays_shorter_than_a_period():
    table = [40.0, 41.0, 43.5, 47.0]
    got = delay.delays_per_code(synthetic(table), START, HOLD, codes=4, threshold=VDD / 2)
    assert got == pytest.approx(table, abs=0.05)


# code 3 settling and at -35 mV, settling and at +35 mV, codes falling, then code 0 at
# nominal, -35 mV and +35 mV
SUPPLY = [125.0, 118.9, 90.0, 97.0, 130.0, 103.0, 111.8, 96.5]


def test_figures_from_file(tmp_path, capsys):
    table = [100.0, 102.0, 105.0, 106.0]
    path = write(tmp_path / "wave.txt", synthetic(table + SUPPLY))
    args = [str(path), "--start", str(START), "--hold", str(HOLD), "--codes", "4", "--vdd", str(VDD)]
    assert delay.main(args) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["range_ps"]) == pytest.approx(6.0, abs=0.05)
    assert float(lines["max_step_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(lines["delay_code0_ps"]) == pytest.approx(100.0, abs=0.05)
    assert int(lines["reversals"]) == 0
    assert int(lines["missing_edges"]) == 0


def test_inverted_clock_is_half_a_period_off():
    table = [100.0, 102.0, 104.0, 106.0]
    time, vin, ck0 = synthetic(table)
    got = delay.delays_per_code((time, vin, VDD - ck0), START, HOLD, codes=4, threshold=VDD / 2)
    assert got[0] == pytest.approx(100.0 + PERIOD / 2, abs=0.05)


@pytest.mark.parametrize("table, steps, worst", [
    ([10.0, 9.8, 13.0, 16.0, 19.0, 22.0], 1, 3.2),
    ([10.0, 13.0, 16.0, 19.0, 22.2, 22.0], 1, 3.2),
    ([10.0, 9.8, 13.0, 16.0, 19.0, 18.9], 2, 3.2),
])
def test_reversals_and_worst_step(table, steps, worst):
    result = delay.figures({"delays_ps": table, "missing_edges": 0})
    assert result["reversals"] == steps
    assert result["max_step_ps"] == pytest.approx(worst)
    assert result["range_ps"] == pytest.approx(table[-1] - table[0])


def test_flat_step_is_a_reversal():
    result = delay.figures({"delays_ps": [1.0, 2.0, 2.0, 3.0], "missing_edges": 0})
    assert result["reversals"] == 1


def test_missing_edge_counted():
    table = [120.0, 122.0, 124.0, 126.0]
    result = delay.analyse(synthetic(table, drop=(20,)), START, HOLD, codes=4, threshold=VDD / 2)
    assert result["missing_edges"] == 1
    assert result["delays_ps"] == pytest.approx(table, abs=0.05)


def test_doubled_edge_counted():
    table = [120.0, 122.0, 124.0, 126.0]
    # a dip inside the high phase of one ck0 cycle gives a second rising edge
    glitch = START + 2 * HOLD + 64.0 + 2 * PERIOD + 124.0 + 30.0
    time, vin, ck0 = synthetic(table)
    dip = (time * 1e12 > glitch - 3) & (time * 1e12 < glitch + 3)
    ck0 = ck0.copy()
    ck0[dip] = 0.0
    result = delay.analyse((time, vin, ck0), START, HOLD, codes=4, threshold=VDD / 2)
    assert result["missing_edges"] == 1


def test_missing_file_fails(tmp_path):
    assert delay.main([str(tmp_path / "absent.txt")]) != 0


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert delay.main([str(path)]) != 0


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "wave.txt", synthetic([100.0, 101.0, 102.0, 103.0]))
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-10 0.1 overflow"
    path.write_text("\n".join(lines) + "\n")
    assert delay.main([str(path), "--start", str(START), "--hold", str(HOLD), "--codes", "4"]) != 0


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vin\n" + "\n".join(f"{i}e-12 0.1" for i in range(100)) + "\n")
    assert delay.main([str(path)]) != 0


def test_short_waveform_fails():
    wave = synthetic([100.0, 101.0, 102.0, 103.0])
    with pytest.raises(delay.DelayError):
        delay.delays_per_code(wave, START, HOLD, codes=8, threshold=VDD / 2)


def test_supply_shifts_from_file(tmp_path, capsys):
    table = [100.0, 102.0, 105.0, 106.0]
    path = write(tmp_path / "wave.txt", synthetic(table + SUPPLY))
    args = [str(path), "--start", str(START), "--hold", str(HOLD), "--codes", "4", "--vdd", str(VDD)]
    assert delay.main(args) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["supply_shift_down_code3_ps"]) == pytest.approx(12.9, abs=0.05)
    assert float(lines["supply_shift_up_code3_ps"]) == pytest.approx(-9.0, abs=0.05)
    # code 0 is referred to its own nominal window after the sweep, 3 ps above code window 0
    assert float(lines["supply_shift_down_code0_ps"]) == pytest.approx(8.8, abs=0.05)
    assert float(lines["supply_shift_up_code0_ps"]) == pytest.approx(-6.5, abs=0.05)
    assert float(lines["supply_shift_worst_ps"]) == pytest.approx(12.9, abs=0.05)
    assert float(lines["range_ps"]) == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("down0, up0, down_last, up_last, worst", [
    (8.8, -6.5, 12.9, -9.0, 12.9),
    (8.8, -14.0, 12.9, -9.0, 14.0),
    (15.0, -6.5, 12.9, -9.0, 15.0),
    (8.8, -6.5, 12.9, -13.5, 13.5),
    (-2.0, 1.0, -0.5, 0.7, 2.0),
])
def test_worst_shift_is_largest_magnitude(down0, up0, down_last, up_last, worst):
    delays = [100.0, 104.0, 108.0]
    supply = [130.0, 108.0 + down_last, 80.0, 108.0 + up_last, 150.0, 101.0, 101.0 + down0, 101.0 + up0]
    shifts = delay.supply_shifts(delays, supply)
    assert shifts["supply_shift_down_code0_ps"] == pytest.approx(down0)
    assert shifts["supply_shift_up_code0_ps"] == pytest.approx(up0)
    assert shifts["supply_shift_down_code2_ps"] == pytest.approx(down_last)
    assert shifts["supply_shift_up_code2_ps"] == pytest.approx(up_last)
    assert shifts["supply_shift_worst_ps"] == pytest.approx(worst)


def test_wrong_number_of_supply_windows_fails():
    with pytest.raises(delay.DelayError):
        delay.supply_shifts([100.0, 104.0], [110.0, 110.0, 98.0, 98.0, 100.0, 100.0, 108.0])


def test_missing_supply_windows_fail(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", synthetic([100.0, 102.0, 105.0, 106.0]))
    args = [str(path), "--start", str(START), "--hold", str(HOLD), "--codes", "4", "--vdd", str(VDD)]
    assert delay.main(args) != 0
    assert "supply window" in capsys.readouterr().err


def test_run_stopped_in_a_supply_window_fails(tmp_path):
    path = write(tmp_path / "wave.txt", synthetic([100.0, 102.0, 105.0, 106.0] + SUPPLY))
    lines = path.read_text().splitlines()
    stop = int((START + 10.5 * HOLD) / 0.5)
    path.write_text("\n".join(lines[:stop]) + "\n")
    args = [str(path), "--start", str(START), "--hold", str(HOLD), "--codes", "4", "--vdd", str(VDD)]
    assert delay.main(args) != 0


def test_dead_clock_in_a_supply_window_fails(tmp_path, capsys):
    # launches 65 to 70 fall in the code 0 window at -35 mV
    wave = synthetic([100.0, 102.0, 105.0, 106.0] + SUPPLY, drop=range(65, 71))
    path = write(tmp_path / "wave.txt", wave)
    args = [str(path), "--start", str(START), "--hold", str(HOLD), "--codes", "4", "--vdd", str(VDD)]
    assert delay.main(args) != 0
    assert "supply window 6" in capsys.readouterr().err


def test_known_duty_errors():
    table = [150.0, 152.0, 154.0, 156.0]
    errors = [0.0, 1.5, -3.0, 6.0]
    result = delay.analyse(synthetic(table, duty=errors), START, HOLD, codes=4, threshold=VDD / 2)
    assert result["duty_errors_ps"] == pytest.approx(errors, abs=0.05)
    assert result["delays_ps"] == pytest.approx(table, abs=0.05)


def test_duty_error_of_long_delays_from_the_first_edge():
    # the second edge of each code rises inside its window but falls after it
    table = [520.0, 522.0, 524.0, 526.0]
    errors = [1.0, -2.0, 3.0, 0.5]
    result = delay.analyse(synthetic(table, duty=errors), START, HOLD, codes=4, threshold=VDD / 2)
    assert result["duty_errors_ps"] == pytest.approx(errors, abs=0.05)
    assert result["delays_ps"] == pytest.approx(table, abs=0.05)


def test_duty_error_prefers_the_later_edges():
    table = [150.0, 152.0, 154.0, 156.0]
    time, vin, ck0 = synthetic(table, duty=[2.0, 2.0, 2.0, 2.0])
    ck0 = ck0.copy()
    # a short first high phase in every code window, which the later edges outvote
    for code in range(4):
        launch = START + code * HOLD + 64.0 + table[code]
        short = (time * 1e12 > launch + 40.0) & (time * 1e12 < launch + 70.0)
        ck0[short] = 0.0
    result = delay.analyse((time, vin, ck0), START, HOLD, codes=4, threshold=VDD / 2)
    assert result["duty_errors_ps"] == pytest.approx([2.0] * 4, abs=0.05)


def test_inverted_clock_turns_the_duty_error_round():
    table = [100.0, 102.0, 104.0, 106.0]
    time, vin, ck0 = synthetic(table, duty=[2.0, 2.0, 2.0, 2.0])
    result = delay.analyse((time, vin, VDD - ck0), START, HOLD, codes=4, threshold=VDD / 2)
    assert result["duty_errors_ps"] == pytest.approx([-2.0] * 4, abs=0.05)


@pytest.mark.parametrize("errors, worst, code", [
    ([0.2, -4.5, 3.0, 0.1], 4.5, 1),
    ([0.2, 3.0, -4.5, 0.1], 4.5, 2),
    ([4.5, -3.0, 0.0, 0.1], 4.5, 0),
    ([0.1, -0.3, 0.2, 0.8], 0.8, 3),
])
def test_worst_duty_error_is_largest_magnitude(errors, worst, code):
    result = delay.figures({"delays_ps": [100.0, 102.0, 104.0, 106.0], "missing_edges": 0,
                            "duty_errors_ps": errors})
    assert result["duty_err_worst_ps"] == pytest.approx(worst)
    assert result["duty_err_worst_code"] == code


def test_duty_error_from_file(tmp_path, capsys):
    table = [100.0, 102.0, 105.0, 106.0]
    errors = [0.5, -0.7, 2.5, -1.0]
    path = write(tmp_path / "wave.txt", synthetic(table + SUPPLY, duty=errors + [0.0] * len(SUPPLY)))
    args = [str(path), "--start", str(START), "--hold", str(HOLD), "--codes", "4", "--vdd", str(VDD)]
    assert delay.main(args) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["duty_err_worst_ps"]) == pytest.approx(2.5, abs=0.05)
    assert int(lines["duty_err_worst_code"]) == 2


def test_clock_stuck_high_in_a_code_fails():
    table = [100.0, 102.0, 104.0, 106.0]
    time, vin, ck0 = synthetic(table)
    ck0 = ck0.copy()
    stuck = (time * 1e12 > START + 2 * HOLD) & (time * 1e12 < START + 3 * HOLD)
    ck0[stuck] = VDD
    with pytest.raises(delay.DelayError):
        delay.analyse((time, vin, ck0), START, HOLD, codes=4, threshold=VDD / 2)


def test_strobe_plot_from_runs(tmp_path):
    import plot_strobe
    table = [180.0 + 2.0 * code for code in range(64)]
    time, vin, ck0 = synthetic(table + SUPPLY, offset=72.0, start=delay.START_PS, hold=delay.HOLD_PS)
    wave = write(tmp_path / "wave.txt", (time, vin, ck0))
    out = tmp_path / "strobe.png"
    assert plot_strobe.main([str(out), f"tt=0.7={wave}", f"ss=0.7={wave}"]) == 0
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("argument", ["tt=0.7", "tt=seven={wave}", "tt=1.5={wave}", "=0.7={wave}", "tt=0.7={absent}"])
def test_strobe_plot_rejects_bad_runs(tmp_path, argument):
    import plot_strobe
    wave = write(tmp_path / "wave.txt", synthetic([100.0, 101.0, 102.0, 103.0]))
    text = argument.format(wave=wave, absent=tmp_path / "absent.txt")
    out = tmp_path / "strobe.png"
    assert plot_strobe.main([str(out), text]) != 0
    assert not out.exists()



def test_window_timing_matches_the_testbench():
    deck = (Path(__file__).resolve().parents[1] / "testbench" / "delay_bench.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith(".param start="))
    values = dict(item.split("=") for item in line.split()[1:])
    assert float(values["start"].rstrip("p")) == delay.START_PS
    assert float(values["hold"].rstrip("p")) == delay.HOLD_PS
    assert delay.HOLD_PS % delay.PERIOD_PS == 0
