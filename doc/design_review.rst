Design review
=============

The plan of the slice was reviewed before design against the specification alone. The findings D1 to D11
come from that review and D12 to D16 from a second reading of the plan. D17 to D25 come from a review of the
first transistor lane, and D26 to D30 from a review of the revised plan by a reviewer who saw only the
specification and the plan. D31 to D36 come from the same kind of review of the plan as changed for the offset
and chain testbenches, the lane's two decks, the larger sampling capacitors, the retime capture and a delay
line on a local regulated supply. D37 to D47 come from a review of the trained slice, whose independent decks
measured the read chain, the clock path, the model against changed circuits and the logic through synthesis,
and D48 to D52 from a review of the plan as changed for it, by a reviewer who saw only the specification and
that plan. Each row gives the failing case, its
severity, the fix taken and the test or run that covers it. "Not built yet" means the covering part does not
exist, and the part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Trim weight of a switched-load trim scales with V_CM - V_TH. A sampler calibrated at h1 = 0 and used
       at Vref ± h1 keeps 7 to 8 mV of a 40 mV offset at ss, before drift.
     - serious
     - Each sampler is calibrated with cal_en at its own threshold, again after the h1 scan, and one sampler
       per idle gap while tracking. The model's trim gain follows V_CM and temperature.
     - cal_en input switch in cs_sampler. The logic calibrates each sampler at its own threshold (logic
       testbench), and the model's trim follows V_CM and temperature (model tracking run). Offset bench: not
       built yet.
   * - D2
     - Tracking probed inside the guard band and moved too rarely for a 35 mV supply step on a clock path of
       over 100 ps insertion.
     - serious
     - Probes a few codes either side of each window edge every 256 words. Insertion at code 0 capped at
       60 ps at ss. Supply-step line in the timing budget. Slopes with temperature and supply in the model.
     - Delay testbench (insertion and supply slope). The cap is missed: insertion at code 0 is 228.6 ps at
       ss on the regulated line (delay testbench, schematic), listed in signoff/pending. model_strobe_margin
       row, with the model's temperature and supply slopes from its own clock runs (0.102 UI at ss, met).
   * - D3
     - Lock at the reset delay code with h1 = 0 can sit on the crossing at ss, so a word-aligned checker
       never locks.
     - serious
     - h1 preloaded from the register block. Self-synchronising PRBS7 check during the delay scan. Bit slip
       last, at the chosen centre.
     - Logic testbench case with the data half a UI from the reset code.
   * - D4
     - A 1 fF sampled node gives 2.3 mV rms kT/C noise at 100 °C, and zero errors in 10^6 bits needs
       5.2 sigma, so the voltage budget overflowed.
     - serious
     - About 7 fF per side of sampling capacitance, switch R_on·C under 3 ps, kT/C in the model, budget at
       5.2 sigma.
     - Bench noise and the project's row sampler_ktc_noise (at most 0.85 mV): 0.81 mV at ss (100 °C),
       0.75 mV at tt and ff, from a .noise run of the cs_sampler sampling network. The model takes the
       noise of both sides from its own .noise run. Budget script: not built yet.
   * - D5
     - The model's strobe was the delay line alone, and the model carried mismatch the lane lacks, so codes
       centred on the model land off centre in the lane.
     - serious
     - Strobe measured from the clock pads to the sampling instant for every code. The run that gives the
       lane's codes carries no mismatch.
     - The model's strobe table is measured from the forwarded clock source through the clock channel to
       ck0 for every code, and the lane runs on the codes that the logic found on the model with no
       mismatch. Rows model_eye_height and model_eye_width, and the lane's read at every corner.
   * - D6
     - A segmented delay code changing from 7 to 8 flips four bits at once, so one edge can see any code
       from 0 to 15, a 20 ps jump at ss.
     - serious
     - Full thermometer code of 63 units, moved one step at a time.
     - Delay testbench steps the code one unit at a time with the clock running and checks every ck0 edge.
   * - D7
     - Writes launched on each bit's read-trained clock leave bits of a byte up to a UI apart, and an
       unretimed div_rst_n can start dividers 2 UI apart.
     - serious
     - tx_div on the undelayed clock times the write path. Each divider retimes div_rst_n on its own clock.
     - Lane write burst checked at the DRAM pad. Logic testbench case with read codes skewed across the 16
       bits, checking that every write word leaves on one tx_clk2g edge.
   * - D8
     - A four-high Bazes receiver has no headroom at 0.665 V with a 0.5 V input common mode.
     - serious
     - clk_rx uses an NMOS input pair, self-biased, at most three devices in a stack.
     - Lane at every corner. Crossed corners: not run yet.
   * - D9
     - A last serialiser stage retimed by a flop fills the UI at ss with its clock-to-q and the mux.
     - minor
     - Last stage is a latch, transparent while its stream is not selected.
     - Lane write burst at every corner.
   * - D10
     - A 75.6 ps range at ff leaves no room to centre and track a window near code 0.
     - minor
     - Range raised (see D13). Training picks the earliest window with full margin.
     - delay_range row. Logic testbench case with the window near code 0.
   * - D11
     - The CPU plan counted only the lane, so CI could pass 30 minutes.
     - minor
     - CPU table per bench, flow at slow and fast in one run, faults aimed at short benches.
     - CPU time of the lane and of CI in the datasheet.
   * - D12
     - PRBS7 shifted by any number of bits is still PRBS7, so a word-aligned PRBS checker either locks at a
       wrong boundary or cannot reach the right one within 32 slips.
     - serious
     - The align step sends a fixed 32-bit word whose 32 rotations all differ and slips until it matches.
       The logic testbench compares delivered non-PRBS words with the words sent.
     - Logic testbench: align, then delivered user words compared with the words sent.
   * - D13
     - An 80 ps range at ff cannot always hold both edges of one 0.55 UI window, so a good lane times out
       or centres on a cut window.
     - serious
     - Delay range at least 110 ps at ff (one UI, a window, probe codes and drift), held by the project's
       own row delay_range_full_window. Training to be run in the model at data phases across a whole UI.
     - Delay testbench at ff: 74.6 ps, so the row is still open and listed. Logic testbench: training at 8
       data phases across a UI on the model.
   * - D14
     - div_rst_n released asynchronously reaches the retiming flops of 16 slices near a clock edge with
       20 ps of skew, so some slices start a cycle late and write 2 UI late.
     - serious
     - div_rst_n is to be synchronised once to the 8 GHz clock and distributed to every slice's divider
       with setup and hold met. A single slice keeps its own two-flop retiming.
     - Two-slice testbench over swept release times: not built yet.
   * - D15
     - A DFE mux output is valid for only one UI, because it changes again when the other phase's mux
       resolves, so a demux built for an 8 Gb/s stream can capture the wrong bit.
     - serious
     - rx_retime captures each mux output inside its valid UI and holds it for two UI for the demux.
     - Lane read at every corner. Chain testbench through the first demux flops, with inputs between the
       thresholds: not built yet.
   * - D16
     - The supply-step line of the timing budget covered only the insertion delay at code 0, but the delay
       added by the trained code moves with the supply as well, up to 7.7 ps at ss.
     - serious
     - The budget takes the shift over the whole delay at the highest trained code, and the model runs its
       supply step at that code. The delay line moves by 8.8 ps at code 0 and 12.9 ps at code 63 for a
       35 mV step at ss (delay testbench with dvdd = 35 mV, schematic), far above the 3.3 ps line, so the timing budget must be redone.
     - Delay testbench (shift at codes 0 and 63, see D18). The model runs its supply step at the trained
       code of each bit. Budget script: not built yet.
   * - D17
     - The noise testbench integrated the kT/C noise of the pad side only. The reference side samples Vref on
       its own capacitor through its own switch, so the input-referred noise is the rms sum of both sides.
     - serious
     - The noise testbench also prints the noise of the difference of both sampled nodes, and the model and
       the voltage budget take it.
     - Noise testbench, figure ktc_input_mv and row sampler_ktc_input_noise (at most 1.2 mV): 1.01, 1.09 and
       1.01 mV at tt, ss and ff (schematic, clean-clone run), and 1.18 mV at the two crossed corners where it
       is highest, own rows after the sampling capacitors grew to 6.2 fF. The model reads ktc_noise_mv of both sides from its own
       .noise run. Budget script: not built yet.
   * - D18
     - A 35 mV supply step moves the strobe by far more than the timing budget's 4 ps, because every
       picosecond of the clock path moves with the supply, and a switched-load line of 110 ps range at ff
       has well over 100 ps of delay at ss.
     - serious
     - The clock path must compensate its supply sensitivity. Tracking moves the strobe at once by the
       probe's offset when a probe fails on the inside of an edge.
     - Delay testbench, own row delay_supply_shift (at most 4 ps at ss): 10.54 ps at ss, 8.31 at tt and 6.33
       at ff on the line on a local regulated supply (signoff sim delay, schematic; 15.5 ps at ss on the
       unregulated line), not met after the recorded attempts in signoff/pending. model_strobe_margin takes
       the step in the model.
   * - D19
     - At ss the StrongARM is still resolving a small input when its sampler precharges, so an input 5 mV
       past the threshold reads wrong after a 1, 0, 0 history.
     - serious
     - The StrongARM's input, latch and tail devices are larger, and the chain testbench runs bits between
       the thresholds at every corner and scans the overdrive down to 3 mV.
     - Chain testbench, own row chain_min_overdrive (at most 10 mV): every bit reads at 3 mV at tt, ss and ff
       (clean-clone run) and at the four crossed corners (make crossed), schematic. The aim of resolving 3 mV before the precharge at ss is
       missed (90.2 ps against 62.1 ps after three recorded attempts), see signoff/pending
       (strongarm_resolution).
   * - D20
     - rx_retime captures the mux output with 9.5 ps of setup at ss, and hold is the smaller side at ff.
     - minor
     - The capture is centred with at least 15 ps of setup and of hold at every corner.
     - Chain testbench, own rows chain_retime_setup and chain_retime_hold (at least 15 ps): 41.7/32.2,
       32.6/46.3 and 47.9/24.3 ps of setup/hold at tt, ss and ff (schematic, clean-clone run of .ci/run).
   * - D21
     - ck0's duty error drifts with the code at hot ss, to -8.4 ps at code 63 (and -22.3 ps with the clock
       through the clock channel, model parameter run at ss).
     - serious
     - Duty error at most 1 ps at every code and corner, doubled wires included.
     - The line runs on a local regulated supply and clk_rx is duty-balanced. Delay testbench, own row
       delay_duty_cycle (at most 1 ps) at every code: 0.62, 0.39 and 0.46 ps at tt, ss and ff and 0.27 to
       0.68 ps at the four crossed corners, but 1.28 ps at ss with doubled wires (signoff sim delay and make
       crossed, schematic; clock_duty_wire2x in signoff/pending). The delay
       testbench feeds clk_rx from 50 ohm sources with 200 fF pads. Through the clock channel the block
       measurement gives -0.45, -0.99 and -0.35 ps at tt, ss and ff and -1.20 ps at ss with doubled wires,
       which no row holds (doc/notes/clock-receiver-duty.rst). The model carries ck0_duty_ps for every code.
   * - D22
     - The channel's skin and dielectric branches stop adding loss above 4 and 12 GHz, so the line loses
       less at 28 to 40 GHz than at 12 GHz and its pulse is too sharp.
     - minor
     - More branches per section, so the loss rises smoothly to 24 GHz, with a test that halves the
       sections.
     - Channel test: not built yet.
   * - D23
     - The pad eye holds one fixed pair of neighbour patterns. Worst-case alignment of both neighbours
       costs about 32 mV and 0.2 UI by peak distortion.
     - minor
     - The datasheet names the neighbour patterns, and the model prints a peak-distortion eye with
       worst-case crosstalk beside it.
     - Datasheet names the patterns (PRBS7 seeds 0x15 and 0x4B). The model's peak-distortion figure: not
       built yet.
   * - D24
     - With 12 mV of mismatch on every device the untrimmed offset has an 18 mV sigma, and at ss the trim
       reaches only 2.9 sigma, so about one interface in five would have a calibration failure.
     - serious
     - The trim covers at least 4.5 sigma at every corner.
     - Offset testbench, own row trim_range_sigma (at least 4.5): 3.97, 3.11 and 4.42 at tt, ss and ff
       (clean-clone run), not
       met after five recorded banks (signoff/pending). offset_trimmed holds at every corner because no
       sampler of the ten seeds needs more than the range.
   * - D25
     - The trim's weights run backwards at the carries into bit 2, so a calibration that steps one code at
       a time can stop on a code that is not the nearest.
     - minor
     - The trim is monotonic over all 64 codes, and calibration ends on the nearer of the two codes around
       the flip.
     - Calibration ends on the nearer code (logic testbench). The model parameter run at tt measures 8
       reversals over the 63 codes at 0.7·VDD, the largest 3.05 mV, and the model carries them. Offset
       testbench, own row trim_reversals: 19, 25 and 14 reversals at tt, ss and ff, not met (signoff/pending).
   * - D26
     - A window near either end of the delay range has an edge outside it, so for part of every UI of data
       phase no window can be probed on both sides.
     - serious
     - An edge outside the range is taken from the same edge of the next window, one UI away, through the
       strobe table, and tracking probes it there.
     - Logic testbench: training at 8 data phases across a UI with the fast corner's step size.
   * - D27
     - A self-synchronising PRBS7 checker predicts 0 from an all-zero stream, so a lane stuck at 0 passes.
     - serious
     - A burst whose ones are outside 40 to 60 % fails. The model counts errors against the bits sent.
     - Logic testbench cases with the lane stuck at 0 and at 1. Model tracking run (errors against the bits
       sent).
   * - D28
     - The timing budget took the window at zero height while the voltage budget spends ±36.8 mV about each
       threshold, and tracking can leave the strobe a whole step from centre.
     - serious
     - The window is the eye's width at the trained thresholds with the noise and jitter, and the budget
       takes a whole delay step.
     - Model: shadow samplers at the trained thresholds find the error-free window over the whole run,
       model_strobe_margin. Budget script: not built yet.
   * - D29
     - The lane took 17 to 28 CPU minutes, so four lane runs would push CI past its time.
     - serious
     - The lane comes down to 10 CPU minutes with its block measurement and training.
     - CPU of every bench in the datasheet. The lane runs as a read deck and a write deck (1,714 to 1,833
       CPU s in the clean-clone run), still over the aim: see signoff/pending (lane_cpu, offset_cpu, model_params_cpu).
   * - D30
     - A capture taken from the same phase's next edge plus a gate delay loses hold at ff.
     - minor
     - The capture comes from the opposite phase's StrongARM clock through four gates (an inverter, a copy
       of the RS latch's NAND and two inverters), so it slides with the data.
     - Chain testbench rows chain_retime_setup and chain_retime_hold at every corner, and at the four crossed
       corners (hold 24.3 ps at ff in the clean-clone run, 26.0 ps at ff with the passives at +10 % in make crossed).
   * - D31
     - With the other timing items at ss the supply step may take 4.95 ps, but the strobe moves +7.5/-5.5 ps
       at code 0 and -11.7/+14.4 ps at code 63 on the regulated line, and clk_rx, clk_buf and the stages on
       vdd alone give about 4 ps, so for about a fifth of data phases at ss no trained code keeps the margin.
     - serious
     - Drive each unit switch from an inverter on the line's own supply, so the switch overdrive follows the
       line, and measure the shift at every eighth code, not only at codes 0 and 63.
     - Not fixed. delay_supply_shift stays in signoff/pending; the delay testbench measures codes 0 and 63.
   * - D32
     - The regulator lets about half of a 35 mV drop and a fifth of a rise through to the line, its
       reference being fed from the supply, and nothing measures vreg, its loop or its start-up.
     - serious
     - Bias the reference independently of the supply with a start-up device, settle the lowest supply that
       the step reaches, and measure vreg against vdd, the loop's phase margin and start-up.
     - Partly done. The reference is fed from vdd through a resistor, with a start-up device on the pass
       gate, so it no longer waits for vreg, and vreg settles within about four clock periods of the clock's
       start (doc/notes/clock-regulator-settling.rst). It still passes about 40 % of a supply step to vreg, a
       reference biased independently of the supply is not built, and no kept testbench measures vreg, the
       loop's phase margin or start-up; the regulator-only decks of that note are not kept.
   * - D33
     - The lane's read deck has the driver switched off with still inputs, and the write deck has its
       samplers' clocks tied, so a slip in which the transmit side disturbs a read (a pull-down leg not
       qualified by drv_en) passes both decks.
     - serious
     - Keep tx_mux and the serialiser's last latches switching in the read deck with the driver disabled only
       by drv_en, and clock the samplers in the write deck.
     - The read deck keeps tx_mux switching two PRBS7 streams at the serialiser's rate into pod_driver, which
       only drv_en holds off the pad, and the write deck clocks its four samplers from bench clocks at 8 GHz.
       Covered by the lane rows prbs_read, prbs_write, eye_height and eye_width at every corner (at tt:
       205.2 mV and 0.844 UI with 0 errors in 130 read bits, 0 errors in 48 write bits; signoff sim lane at tt
       and a write-deck run on the same corner, schematic). The serialiser's own latches stay out of the read
       deck as capacitors on tck and tckb.
   * - D34
     - A regulated line starting from its operating point droops when the clock starts, so the first bits of
       a short run see another strobe than the trained one.
     - minor
     - Measure the settling after the clock starts and begin comparing after it.
     - The block measurement takes the held code-0 strobe from the first cycle after which the delay from
       ck_in to ck0 stays within 0.5 ps, and starts its stepped run no earlier (scripts/model_params.py, tests
       in tests/test_model_params.py); its 1 ps check of the stepped against the held strobe is unchanged.
       The lane and the model bench run on the regulated line at every corner.
   * - D35
     - Tracking that moves the strobe at once by a probe's offset writes several codes at once, so several
       units flip together and one half period shrinks by up to 9 ps at ss.
     - minor
     - Every multi-code move is a series of single steps on successive word clocks.
     - The registered thermometer in rtl/dq_delay_step.sv moves at most one unit per word clock, so a move
       of several codes is several steps. The model (model/dq_lane.sv) stops the logic and model runs with an
       error if dly_therm moves more than one unit in a word clock.
   * - D36
     - The CPU table adds to 227, not 240 minutes, two decks do not cut the lane's CPU, and the faults rerun
       long benches, so CI passes its aim.
     - minor
     - Put measured CPU in the table and aim the faults at short benches.
     - CPU of every bench in the datasheet from the clean-clone run; the circuit faults sit on the chain and
       noise testbenches. Over the aim: signoff/pending (lane_cpu, offset_cpu, ci_cpu).
   * - D37
     - The block measurement samples the leaf blocks through a hand copy of rx_slice's level and the model's
       DFE select is ideal, so the chain fault leaves every model figure unchanged, and the noise fault reaches
       the model only by aborting its measurement. No circuit fault moves a model row.
     - serious
     - The block measurement instantiates the project's own subcircuit files, and one circuit fault is a
       slip that moves a model figure past its row.
     - Not built yet (signoff/pending: model_own_subcircuits, fault_model_row).
   * - D38
     - The logic was loaded with the corner's own strobe table, which a part cannot know; at ss the range is
       18 % longer than at tt, so a typical table maps an edge outside the range about 10 ps wrong.
     - serious
     - The logic keeps no table. It learns the codes per UI from two like edges of its own delay scan and maps
       an edge outside the range by that many codes.
     - Built. rtl/ keeps no strobe table and learns 23 to 39 codes per UI from its scans. Logic testbench
       cases slow and fast (lines 20 % slower and faster per code than the parameter set): every bit trains
       with its codes per UI inside the line's range, and 6 of 32 bits lie more than one delay step from the
       model's eye centre, listed misses in signoff/pending. Model bench at tt, ss and ff, each on its own
       measured line: 0 errors, margin 0.117, 0.102 and 0.133 UI.
   * - D39
     - 18 Gb/s training failed at ss: a window was taken only with 6.3 ps (fixed in time) from both edges, and
       the Vref scan stopped at code 107, where vref_hi already sits at ss.
     - serious
     - The margin is a fraction of the UI (MARGIN, 1/256 UI), the widest window is taken and flagged where none
       has it, and the Vref scan covers h1 to 127 − h1 with an edge at that bound flagged.
     - Built. Logic testbench cases narrow (MARGIN 128: the widest window taken and flagged, every bit
       trained, three bits more than a step off centre, listed misses) and vref_top (the eye's centre at
       code 111, the bound flagged). The model bench at 18 Gb/s now trains at every corner: 0 errors in
       1.601·10^7, 1.602·10^7 and 1.599·10^7 bits at tt, ss and ff (model_errors_18g, model_bits_18g).
   * - D40
     - Probe bursts took 40 % of the link in the tracking run.
     - serious
     - Probe events at TRACK_INTERVAL, whose reset value keeps the probes to at most 3 % of the words; the
       model prints the share and the drift per interval.
     - Built. TRACK_INTERVAL resets to 8,192 words, and a delay event probes from two codes sets inside
       each edge instead of from the window's middle. The model bench prints probe_share_pct (2.07, 1.92
       and 2.23 % over its whole run at tt, ss and ff) and the ramp per interval (25.6 °C, 4.4 to 5.1 ps).
       Over three whole intervals the logic testbench counts 2.91 % (check share_probe_words).
   * - D41
     - The logic synthesised to 106,859 generic cells: each per-bit block carried a whole engine, the strobe
       table was 1,024 flops, and every flop took a reset, so the flow would need about 7 CPU hours.
     - serious
     - One engine for the 16 bits, per-bit state only, no table, power-of-two time-outs, reset on control state
       only.
     - Built, missed. One engine with per-bit state in a ring, no table, power-of-two time-outs, reset on
       control state only: 35,629 cells of the slow library in Yosys, 32,611 before the registers that the
       flow's slow corner needed, against 20,000. Four attempts are recorded, and the floor of what the plan asks a bit to keep is
       about 23,000 in the flow's count (doc/logic.rst, section Size). logic_size in signoff/pending.
   * - D42
     - The offset testbench read each decision at a fixed time from the bench clock and from q alone; at ss
       with doubled wires 156 decisions were stale, and the 10.4 mV trimmed offset there is that artefact.
     - serious
     - Read from the measured ck0 edge plus the latch's settling, as q against q_b, again while they are not
       complementary.
     - Not built yet (signoff/pending: offset_settled_read).
   * - D43
     - With ten seeds the project never used, the untrimmed sigma is 17.7 to 18.0 mV, the trim reaches 2.76
       sigma at ss, and one sampler of 40 lies beyond its range; the capacitor bank is compressive.
     - serious
     - A trim that takes the reference side from the sampler's own ladder tap, about 7 bits.
     - Not built yet: trim_range_sigma and trim_reversals stay in signoff/pending.
   * - D44
     - The chain's smallest overdrive is the worst bit of 16 at the last clean step, on a noiseless run with
       no hard histories; with doubled wires at ss 11 of 114 bits fail at ±3 mV.
     - minor
     - The whole hard pattern at every step down to the first error, stated as noiseless; the doubled-wire
       chain at ss as own rows.
     - Not built yet (signoff/pending: chain_hard_pattern).
   * - D45
     - The delay testbench reads the supply shift before the line settles, and no testbench holds the
       regulator's vreg, loop or start-up (38° of phase margin at ff).
     - minor
     - Read the shift after settling; a regulator testbench with phase margin of at least 45° and start-up.
     - Not built yet (signoff/pending: regulator_checks, delay_shift_settled).
   * - D46
     - The model applies the supply slope of a drop to a rise as well, and takes the channel pulses into a
       15 fF capacitor instead of the samplers' input network.
     - minor
     - Slopes in both directions, pulses into the samplers' own input network.
     - Not built yet (signoff/pending: model_own_subcircuits).
   * - D47
     - The model's rows compare pad eyes, so they test the channel's superposition and not the samplers, the
       strobe or the DFE.
     - minor
     - The lane also compares the conditioned eye of the sampled voltage, as own rows within 20 %.
     - Not built yet (signoff/pending: sampled_eye).
   * - D48
     - A two-entry FIFO between rx_clk2g and the word clock loses words, because word k + 2 overwrites word k
       before the reader sees it through the two-flop synchroniser.
     - serious
     - At least four entries, the read pointer released two entries behind the write pointer after reset.
     - Built. Four entries, Gray pointers through two flops. Logic testbench case phases: words delivered
       equal to those sent at each of the eight data phases.
   * - D49
     - Choosing the earliest window can leave its centre at or below code 0, so the strobe sits 6.25 ps off
       centre with no room for a supply step.
     - serious
     - Of the windows with the margin, the one whose centre lies farthest inside the range.
     - Built. Logic testbench case phases: at each of eight data phases on a line of 1.76 UI the strobe lies
       at least 0.38 UI inside both ends of the range.
   * - D50
     - With a 0.86 UI window and 110 ps of range at ff, about 10 % of data phases leave no pair of like edges
       in range, so the codes per UI cannot be learned.
     - serious
     - Where the scan holds no pair, scan again with both thresholds raised toward the top of the eye.
     - Built. Logic testbench case fast: all 16 bits at phases with no pair in the first scan take their
       codes per UI from the raised scan (SCAN_RAISE 24 codes), and the case training has three such bits.
   * - D51
     - With a trim taken from ladder taps, a vref_hi sampler trimmed +31 codes at the top of the Vref scan
       needs a tap above VDD at ss.
     - serious
     - The Vref and h1 scans and the probes keep every trimmed tap inside the ladder, with an edge at that
       bound flagged.
     - The trim does not use ladder taps yet (D43), so no tap can clip. The Vref scan stays inside h1 to
       127 − h1 and flags an edge found at that bound (logic testbench, Vref-at-the-top case).
   * - D52
     - At 8,000 instances in 33 CPU minutes, 20,000 cells need about 82 CPU minutes, over the flow's share.
     - minor
     - The share is the binding figure; above about 14,000 cells the per-bit datapath is hardened once.
     - Not met. The flow bench (scripts/flow.py) records cells and CPU per stage: a two-bit part of 6,140
       cells took 3,948 CPU s, 3,167 of them in detailed routing, and the whole logic took 2,436 CPU s up to
       placement. With the per-bit datapath hardened once and placed in two rows of 8, one whole run through
       signoff sim routed with 0 violations in 14,313 CPU s (block 1,425, top 12,887 with 8,739 in detailed
       routing). With the engine's paths met the whole flow takes 5,907 CPU s (top 5,191), and the flow bench
       is in the sign-off; its CPU stays over the share (signoff/pending: flow_cpu, logic_size).
