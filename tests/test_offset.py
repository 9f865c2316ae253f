import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import offset

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def drive(procedure, threshold, flip=None):
    """Runs a search against a silent sampler whose threshold (relative to its reference) is known, and whose
    calibration decision is 1 below the trim code `flip`."""
    probe, periods = next(procedure), 0
    while True:
        periods += 1
        if probe.calibrate:
            decision = 1 if probe.code < flip else 0
        else:
            decision = 1 if probe.level > threshold(probe.code) else 0
        try:
            probe = procedure.send(offset.Seen(decision))
        except StopIteration as finished:
            return finished.value, periods


# codes

def test_dac_volts_at_the_working_codes():
    assert offset.dac_volts(84, 0.7) == pytest.approx(0.7 * (0.45 + 84 * 0.5 / 127))
    assert offset.dac_volts(52, 0.7) == pytest.approx(0.458307, abs=1e-6)
    with pytest.raises(offset.OffsetError, match="128"):
        offset.dac_volts(128, 0.7)


def test_trim_bits_follow_the_logic():
    assert offset.trim_bits(5) == [1, 0, 1, 0, 0, 1]
    assert offset.trim_bits(-5) == [1, 0, 1, 0, 0, 0]
    assert offset.trim_bits(0) == [0, 0, 0, 0, 0, 1]
    assert offset.trim_bits(0, sign=0) == [0, 0, 0, 0, 0, 0]
    with pytest.raises(offset.OffsetError, match="outside"):
        offset.trim_bits(32)
    with pytest.raises(offset.OffsetError, match="sign"):
        offset.trim_bits(3, sign=0)


def test_table_codes_run_from_minus_31_to_plus_31_through_both_zeros():
    codes = offset.table_codes()
    assert len(codes) == 64
    assert codes[0] == (-31, 0) and codes[31] == (0, 0) and codes[32] == (0, 1) and codes[63] == (31, 1)


# searches

def test_bisection_finds_a_known_threshold_on_either_side():
    for threshold in (0.0371, -0.0213):
        found, periods = drive(offset.bisect(0, 0.0, offset.SPAN, offset.SPAN_STEPS), lambda code: threshold)
        assert found == pytest.approx(threshold, abs=offset.RESOLUTION / 2)
        assert periods == offset.SPAN_STEPS


def test_bisection_reports_a_threshold_outside_its_span():
    found, _ = drive(offset.bisect(0, 0.0, offset.NEAR_SPAN, offset.NEAR_STEPS), lambda code: 0.05)
    assert found is None


def test_nearer_code_follows_the_logic():
    assert offset.nearer_code(4, 0, 64) == 3
    assert offset.nearer_code(4, 30, 64) == 4
    assert offset.nearer_code(4, 0, 40) == 3
    assert offset.nearer_code(4, 20, 40) == 3
    assert offset.nearer_code(4, 30, 40) == 4


def test_walk_keeps_the_code_below_the_flip():
    code, failed = drive(offset.walk(), None, flip=7)[0]
    assert (code, failed) == (6, False)


@pytest.mark.parametrize("flip, code", [(-31, -31), (32, 31)])
def test_walk_flags_saturation_at_either_end(flip, code):
    assert drive(offset.walk(), None, flip=flip)[0] == (code, True)


def test_walk_passes_over_a_decision_that_settles_to_1_and_steps_back_from_a_late_flip():
    # code 3 reads 0 only in its first periods, code 8 reads 0 only once settled, so the flip is at 8
    procedure, periods = offset.walk(), {}
    probe = next(procedure)
    while True:
        periods[probe.code] = periods.get(probe.code, 0) + 1
        if probe.code == 3:
            decision = 0 if periods[3] <= 2 else 1
        elif probe.code == 8:
            decision = 1 if periods[8] <= 2 else 0
        else:
            decision = 1 if probe.code < 8 else 0
        try:
            probe = procedure.send(offset.Seen(decision))
        except StopIteration as finished:
            assert finished.value == (7, False)
            break
    assert periods[3] == periods[7] == periods[8] == periods[9] == 2 + offset.SETTLED
    assert 10 not in periods


def test_calibration_of_a_sampler_with_a_linear_trim():
    # 4 mV a code, 21 mV of offset: the input is above the threshold while code*4 mV < 21 mV, so codes up to 5
    def threshold(code):
        return -0.021 + 0.004 * code

    result, _ = drive(offset.calibrated(), threshold, flip=6)
    assert result.untrimmed == pytest.approx(-0.021, abs=offset.RESOLUTION / 2)
    assert result.code == 5 and not result.failed
    assert result.trimmed == pytest.approx(-0.001, abs=0.13e-3)


def test_calibration_refuses_a_dead_chain():
    procedure = offset.calibrated()
    next(procedure)
    for _ in range(offset.SPAN_STEPS + 1):
        procedure.send(offset.Seen(1))
    with pytest.raises(offset.OffsetError, match="alike"):
        procedure.send(offset.Seen(1))


def test_calibration_refuses_an_offset_beyond_the_search():
    procedure = offset.calibrated()
    next(procedure)
    for _ in range(offset.SPAN_STEPS):
        procedure.send(offset.Seen(0))
    procedure.send(offset.Seen(1))
    with pytest.raises(offset.OffsetError, match="beyond"):
        procedure.send(offset.Seen(0))


def linear_table(per_code):
    return np.array([per_code * code for code in range(-offset.TRIM_TOP, 1)] +
                    [per_code * code for code in range(0, offset.TRIM_TOP + 1)])


def test_table_index_puts_code_0_on_plus_0():
    assert offset.table_index(-31) == 0 and offset.table_index(-1) == 30
    assert offset.table_index(0) == 32 and offset.table_index(31) == 63
    with pytest.raises(offset.OffsetError, match="outside"):
        offset.table_index(-32)


def test_first_code_skips_only_codes_well_below_the_flip():
    table = linear_table(0.004)
    # the threshold must lie 6 mV plus a quarter of the step below the tied input: codes up to +2 for -21 mV
    assert offset.first_code(-0.021, table) == 3
    # +22 mV: code -10 puts it at -18 mV (bound 16 mV), code -9 at -14 mV (bound 15 mV)
    assert offset.first_code(0.022, table) == -9
    assert offset.first_code(0.2, table) == -31
    assert offset.first_code(-0.5, table) == 31


def test_first_code_stops_at_a_reversal_far_below_the_flip():
    table = linear_table(0.004)
    table[offset.table_index(-20)] = table[offset.table_index(0)] + 0.02
    assert offset.first_code(-0.021, table) == -20
    with pytest.raises(offset.OffsetError, match="64 finite"):
        offset.first_code(-0.021, table[:63])
    table[5] = float("nan")
    with pytest.raises(offset.OffsetError, match="64 finite"):
        offset.first_code(-0.021, table)


def test_walk_from_a_later_start_keeps_the_same_code():
    full, full_periods = drive(offset.walk(), None, flip=7)
    short, short_periods = drive(offset.walk(4), None, flip=7)
    assert full == short == (6, False)
    assert short_periods == full_periods - 2 * 35
    with pytest.raises(offset.OffsetError, match="start"):
        next(offset.walk(32))


def test_walk_waits_longer_at_a_start_below_zero():
    # the start moves the bank to the other side, so the sweep from -5 holds its first code for the sign's settling
    below, below_periods = drive(offset.walk(-5), None, flip=-2)
    above, above_periods = drive(offset.walk(4), None, flip=7)
    assert below == (-3, False) and above == (6, False)
    assert below_periods - above_periods == offset.SIGN_SETTLE


def test_walk_steps_down_below_a_start_that_reads_0():
    assert drive(offset.walk(4), None, flip=2)[0] == (1, False)


@pytest.mark.parametrize("untrimmed", [-0.021, 0.027])
def test_calibration_from_the_table_matches_the_full_sweep(untrimmed):
    def threshold(code):
        return untrimmed + 0.004 * code

    flip = next(code for code in range(-31, 32) if threshold(code) >= 0)
    full, full_periods = drive(offset.calibrated(), threshold, flip=flip)
    table = linear_table(0.004)
    short, short_periods = drive(offset.calibrated(lambda: table), threshold, flip=flip)
    assert (short.code, short.failed) == (full.code, full.failed) == (flip - 1, False)
    assert short.trimmed == full.trimmed and short.untrimmed == full.untrimmed
    assert short.start > -31 and short_periods < full_periods - 20
    assert short.predicted == pytest.approx(threshold(short.code), abs=offset.RESOLUTION)


def test_calibration_sweeps_every_code_when_the_table_misses_the_sampler():
    # the sampler's trim is three times as strong as the table says, so the codes passed over were not shown to read 1
    def threshold(code):
        return -0.021 + 0.012 * code

    full, _ = drive(offset.calibrated(), threshold, flip=2)
    again, _ = drive(offset.calibrated(lambda: linear_table(0.004)), threshold, flip=2)
    assert again.swept_again and again.start == -31 and again.predicted is None
    assert (again.code, again.trimmed) == (full.code, full.trimmed) == (1, pytest.approx(-0.009, abs=0.13e-3))


def test_trim_table_from_the_output_at_the_strongarm_clock():
    # output difference 3 V/V times (input minus threshold); thresholds 2 mV a code
    procedure = offset.trim_table([(-1, 0), (0, 0), (1, 1)])
    probe = next(procedure)
    while True:
        difference = 3.0 * (probe.level - 0.002 * probe.code)
        try:
            probe = procedure.send(offset.Seen(0, difference))
        except StopIteration as finished:
            table = finished.value
            break
    assert table == pytest.approx([-0.002, 0.0, 0.002])


def test_trim_table_refuses_an_output_that_falls_with_the_input():
    procedure = offset.trim_table([(0, 0)])
    next(procedure)
    procedure.send(offset.Seen(0, 0.0))
    procedure.send(offset.Seen(0, 0.01))
    with pytest.raises(offset.OffsetError, match="does not rise"):
        procedure.send(offset.Seen(0, 0.02))


def test_a_late_read_is_taken_again_once():
    assert not offset.late_read(0.69, 0.7, 0)
    assert not offset.late_read(0.01, 0.7, 0)
    assert offset.late_read(0.447, 0.7, 0)
    assert offset.late_read(0.278, 0.7, 0)
    assert not offset.late_read(0.447, 0.7, 1)


# figures

def test_worst_keeps_the_sign_in_either_order():
    assert offset.worst([0.003, -0.008, 0.005]) == -0.008
    assert offset.worst([-0.008, 0.003, 0.009]) == 0.009
    assert offset.worst([0.009, -0.008]) == 0.009
    with pytest.raises(offset.OffsetError):
        offset.worst([])
    with pytest.raises(offset.OffsetError):
        offset.worst([0.001, float("nan")])


def test_reversals_count_only_falls():
    rising = np.arange(64) * 0.003
    assert offset.reversals(rising) == 0
    fallen = rising.copy()
    fallen[20] -= 0.004
    assert offset.reversals(fallen) == 1
    assert offset.reversals(rising[::-1]) == 63


def test_range_sides_from_both_zeros():
    table = np.concatenate([np.linspace(-0.1, 0.0, 32), np.linspace(0.001, 0.081, 32)])
    down, up = offset.range_sides(table)
    assert down == pytest.approx(0.1) and up == pytest.approx(0.08)
    down, up = offset.range_sides(-table[::-1])
    assert down == pytest.approx(0.08) and up == pytest.approx(0.1)
    with pytest.raises(offset.OffsetError, match="63 codes"):
        offset.range_sides(table[:63])


def test_joined_table_takes_each_step_within_one_sampler():
    codes = np.arange(64) * 0.003
    first = codes[:33] + 0.010
    second = codes[31:] - 0.004
    assert offset.joined_table(first, second) == pytest.approx(codes + 0.010)
    with pytest.raises(offset.OffsetError, match="33 codes"):
        offset.joined_table(first[:32], second)


# netlists

def test_every_device_gets_its_own_shift_under_a_new_name():
    text = (CASES / "offset_cells.sp").read_text()
    bodies = offset.subcircuits(text)
    copied = offset.with_mismatch(bodies["rs_latch"], "rs_latch_seed1_e_hi", [0.01, -0.02, 0.03, 0.004])
    assert copied[0].split()[:2] == [".subckt", "rs_latch_seed1_e_hi"]
    shifted = [line for line in copied if "delvtrand=" in line]
    assert len(shifted) == 4
    assert "delvtrand=-2.000000e-02" in shifted[1] and shifted[1].rstrip().endswith("$ kept comment")
    with pytest.raises(offset.OffsetError, match="3 threshold shifts for 4 devices"):
        offset.with_mismatch(bodies["rs_latch"], "x", [0.0] * 3)


def test_draw_is_repeatable_and_has_the_stated_sigma():
    counts = {"cs_sampler": 300, "strongarm": 11, "rs_latch": 8}
    first, again = offset.draw(3, counts), offset.draw(3, counts)
    assert all(np.array_equal(first[key], again[key]) for key in first)
    values = np.concatenate(list(first.values()))
    assert np.std(values) == pytest.approx(offset.SIGMA, rel=0.1)
    assert not np.array_equal(offset.draw(4, counts)[("e_hi", "cs_sampler")], first[("e_hi", "cs_sampler")])


def test_garbled_netlists_are_refused():
    with pytest.raises(offset.OffsetError, match="no .ends"):
        offset.subcircuits((CASES / "offset_unterminated.sp").read_text())
    bodies = offset.subcircuits((CASES / "offset_cells.sp").read_text())
    with pytest.raises(offset.OffsetError, match="names no device model"):
        offset.with_mismatch(bodies["strongarm"], "x", [0.0] * len(offset.devices(bodies["strongarm"])))


def test_slice_copy_splits_pad_and_cal_en_and_renames_cells():
    text = (CASES / "offset_slice.sp").read_text()
    names = {(sampler, cell): f"{cell}_{sampler}" for sampler in offset.SAMPLERS for cell in offset.MISMATCHED}
    lines = offset.slice_copy(text, "copy", names)
    assert lines[0].split()[:6] == [".subckt", "copy", "pad_e_hi", "pad_e_lo", "pad_o_hi", "pad_o_lo"]
    sampler = next(line for line in lines if line.startswith("Xsampler_o_lo"))
    assert sampler.split()[1] == "pad_o_lo" and sampler.split()[5] == "cal_en_o_lo" and sampler.endswith("cs_sampler_o_lo")
    missing = "\n".join(line for line in text.split("\n") if not line.startswith("Xlatch_e_lo"))
    with pytest.raises(offset.OffsetError, match="Xlatch_e_lo"):
        offset.slice_copy(missing, "copy", names)



def test_retime_input_keeps_the_first_clock_stage_only():
    retime = offset.subcircuits((CASES / "offset_retime.sp").read_text())["rx_retime"]
    stage = offset.retime_input(retime)
    assert stage[0] == ".subckt rx_retime_input clk vdd vss" and stage[-1] == ".ends rx_retime_input"
    assert [line.split()[0] for line in stage[1:-1]] == ["Nclk_a_n", "Nclk_a_p", "Cw_clk_b"]


def test_retime_input_refuses_a_retime_it_cannot_cut():
    retime = offset.subcircuits((CASES / "offset_retime.sp").read_text())["rx_retime"]
    with pytest.raises(offset.OffsetError, match="no port clk"):
        offset.retime_input([retime[0].replace(" clk ", " ck "), *retime[1:]])
    with pytest.raises(offset.OffsetError, match="Rload of rx_retime also loads its clock"):
        offset.retime_input([*retime[:-1], "Rload clk vss 1k", retime[-1]])
    with pytest.raises(offset.OffsetError, match="Npass of rx_retime also loads its clock"):
        offset.retime_input([*retime[:-1], "Npass node_a d clk vss nmos_lvt l=20n nfin=1", retime[-1]])
    with pytest.raises(offset.OffsetError, match="no device driven by its clock"):
        offset.retime_input([line for line in retime if not line.startswith("Nclk_a")])


def test_pruned_slice_drops_the_muxes_and_keeps_the_retime_input():
    text = (CASES / "offset_slice.sp").read_text()
    names = {(sampler, cell): f"{cell}_{sampler}" for sampler in offset.SAMPLERS for cell in offset.MISMATCHED}
    retime_ports = ["d", "clk", "q", "vdd", "vss"]
    lines = offset.pruned(offset.slice_copy(text, "copy", names), retime_ports)
    first = [line.split()[0] for line in lines]
    assert not [name for name in first if name.startswith(("Xmux", "Cw_mux", "Cw_d_"))]
    assert "Xretime_even ck_sa_odd vdd vss rx_retime_input" in lines
    assert "Xretime_odd ck_sa_even vdd vss rx_retime_input" in lines
    assert "Cw_dec_e_hi" in first and lines[-1] == ".ends"
    ports = lines[0].split()[2:]
    assert not {"dfe_force_0", "dfe_force_1", "d_even", "d_odd"} & set(ports)
    assert {"pad_o_lo", "cal_en_e_hi", "vss"} <= set(ports)
    # the ports of rx_retime in another order move the nets with them
    swapped = offset.pruned(offset.slice_copy(text, "copy", names), ["clk", "d", "q", "vdd", "vss"])
    assert "Xretime_even mux_even vdd vss rx_retime_input" in swapped
    with pytest.raises(offset.OffsetError, match="5 ports of rx_retime"):
        offset.pruned(offset.slice_copy(text.replace(" d_even vdd", " vdd"), "copy", names), retime_ports)


def test_reads_fall_on_the_corners_of_the_bench_clock():
    # the even read at the next rise of the bench clock, the odd read where it starts to fall
    for index in (4, 37):
        even = offset.sample_time(index, False) + offset.READ_AFTER
        odd = offset.sample_time(index, True) + offset.READ_AFTER
        assert even == pytest.approx(offset.CLOCK_START + (index + 1) * offset.PERIOD, abs=1e-16)
        assert odd == pytest.approx(offset.CLOCK_START + (index + 1) * offset.PERIOD + 62.5e-12, abs=1e-16)
        assert offset.sample_time(index + 1, False) - even == pytest.approx(19.5e-12, abs=1e-16)


def test_printed_values_are_read_in_order_and_garbage_fails():
    lines = ["ngspice 4 -> print time[length(time)-1]", "time[length(time)-1] = 6.4382000000e-09",
             "v(a)[length(time)-1] = 7.0e-01"]
    assert offset.printed("x", lines, ["v(a)[length(time)-1]", "time[length(time)-1]"]) == [0.7, 6.4382e-9]
    with pytest.raises(offset.OffsetError, match="0 times"):
        offset.printed("x", lines, ["v(b)[length(time)-1]"])
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.printed("x", ["v(a) = nonsense"], ["v(a)"])
    with pytest.raises(offset.OffsetError, match="(?i)timestep too small"):
        offset.check_output("x", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9"])


def test_missing_environment_fails(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    with pytest.raises(offset.OffsetError, match="SIGNOFF_CORNER"):
        offset.environment_corner()
    assert offset.main(["--corner", "nokit"]) == 1


# the draw reaches the devices

def test_a_large_delvtrand_moves_the_device(tmp_path):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    models, osdi = kit / "models" / "ngspice" / "7nm_TT.pm", kit / "models" / "osdi" / "bsimcmg.osdi"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert models.is_file() and osdi.is_file(), "the ASAP7 models are missing"
    cell = [".subckt one d g s", "Nx d g s s nmos_lvt l=20n nfin=1 $ one device", ".ends one"]
    copies = offset.with_mismatch(cell, "one_plain", [0.0]) + offset.with_mismatch(cell, "one_shifted", [0.05])
    deck = ["delvtrand check", f".include {models}", *copies, "vd d 0 0.7", "vg g 0 0.4", "vh h 0 0.45",
            "x1 d g 0 one_plain", "x2 d g 0 one_shifted", "x3 d h 0 one_plain", ".control", "op",
            "echo \"check $&@n.x1.nx[ids] $&@n.x2.nx[ids] $&@n.x3.nx[ids]\"", ".endc", ".end", ""]
    (tmp_path / "check.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text("\n".join(offset.model_params.SPICE_INIT + [f"osdi {osdi}"]) + "\n")
    output = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    line = next((line for line in output.split("\n") if line.startswith("check ")), None)
    assert line, output[-500:]
    plain, shifted, driven = (float(word) for word in line.split()[1:])
    # 50 mV of delvtrand is 50 mV of gate drive
    assert shifted == pytest.approx(driven, rel=0.01)
    assert shifted > 1.2 * plain
