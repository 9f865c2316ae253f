Design review
=============

The plan of the slice was reviewed before design against the specification alone. The findings D1 to D11
come from that review and D12 to D16 from a second reading of the plan. Each row gives the failing case, its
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
     - cal_en input switch in cs_sampler. Offset bench and model tracking run: not built yet.
   * - D2
     - Tracking probed inside the guard band and moved too rarely for a 35 mV supply step on a clock path of
       over 100 ps insertion.
     - serious
     - Probes a few codes either side of each window edge every 256 words. Insertion at code 0 capped at
       60 ps at ss. Supply-step line in the timing budget. Slopes with temperature and supply in the model.
     - Delay testbench (insertion and supply slope). The cap is missed: insertion at code 0 is 193.5 ps at
       ss (delay testbench, schematic), listed in signoff/pending. model_strobe_margin row: not built yet.
   * - D3
     - Lock at the reset delay code with h1 = 0 can sit on the crossing at ss, so a word-aligned checker
       never locks.
     - serious
     - h1 preloaded from the register block. Self-synchronising PRBS7 check during the delay scan. Bit slip
       last, at the chosen centre.
     - Logic testbench case with the data half a UI from the reset code: not built yet.
   * - D4
     - A 1 fF sampled node gives 2.3 mV rms kT/C noise at 100 °C, and zero errors in 10^6 bits needs
       5.2 sigma, so the voltage budget overflowed.
     - serious
     - About 7 fF per side of sampling capacitance, switch R_on·C under 3 ps, kT/C in the model, budget at
       5.2 sigma.
     - Bench noise and the project's row sampler_ktc_noise (at most 0.85 mV): 0.81 mV at ss (100 °C),
       0.75 mV at tt and ff, from a .noise run of the cs_sampler sampling network. Budget script and
       model: not built yet.
   * - D5
     - The model's strobe was the delay line alone, and the model carried mismatch the lane lacks, so codes
       centred on the model land off centre in the lane.
     - serious
     - Strobe measured from the clock pads to the sampling instant for every code. The run that gives the
       lane's codes carries no mismatch.
     - Lane: its front run measures the strobe from the forwarded clock source to ck0. Model rows: not
       built yet.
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
     - Lane write burst checked at the DRAM pad. Skewed read codes across bits in the logic testbench: not
       built yet.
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
     - delay_range row. Logic testbench with the eye near code 0: not built yet.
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
     - Logic testbench: not built yet.
   * - D13
     - An 80 ps range at ff cannot always hold both edges of one 0.55 UI window, so a good lane times out
       or centres on a cut window.
     - serious
     - Delay range at least 110 ps at ff (one UI, a window, probe codes and drift), held by the project's
       own row delay_range_full_window. Training to be run in the model at data phases across a whole UI.
     - Delay testbench at ff: 74.6 ps, so the row is still open and listed. Model training sweep over
       phase: not built yet.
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
     - Delay testbench. Budget script and model supply-step run: not built yet.
