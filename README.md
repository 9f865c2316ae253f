# DQ slice

A GDDR-style data pin for the DRAM interface of a memory controller. The slice receives reads and sends writes
at 16 Gb/s NRZ, single-ended, with pseudo-open-drain (POD) signalling against a 60 ohm termination to VDD, timed
by a forwarded differential 8 GHz clock. Reads are taken by half-rate charge-steering samplers with a one-tap
loop-unrolled DFE, and the slice hands 8 bits at 2 Gb/s to the logic. It is a pre-layout design on the ASAP7
predictive FinFET models (low-threshold devices) at 0.7 V ±5 % and 0 to 100 °C, with ideal resistors and
capacitors that spread ±10 % over corners and 0.15 fF of wire load on every local net.

```
 ck_p/ck_n ──► clk_rx ──┬──► delay_line ──► clk_buf ──┬──► ck0 / ck180 (samplers, strongarms, retiming)
                        │                             └──► rx_div ──► 4 GHz I/Q, 2 GHz ──► demux_2to8, rx_clk2g
                        └──► clk_buf ──┬──► tx_mux (8 GHz)
                                       └──► tx_div ──► 4 GHz, 2 GHz ──► ser_8to2, tx_clk2g
 ref_dac ──► vref_hi, vref_lo
               │
 dq pad ─┬─ pad_esd, rx_term
         ├──► rx_slice: 4 cs_sampler ─► 4 strongarm ─► 4 rs_latch ─► 2 dfe_mux ─► 2 rx_retime ──► demux_2to8 ──► rx_data[7:0]
         └──◄ pod_driver ◄── tx_mux ◄── ser_8to2 ◄── tx_data[7:0]
```

## Results

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 read errors, 130 bits at 16 Gb/s through the channel | 0 | 0 | 0 | 0 | lane, transistors |
| Write burst errors at the DRAM pad, 48 bits | 0 | 0 | 0 | 0 | lane, transistors |
| Eye at the pad conditioned on the prior bit, height | at least 90 mV at ss | 204 mV | 179 mV | 218 mV | lane, transistors |
| Eye at the pad conditioned on the prior bit, width | at least 0.45 UI at ss | 0.86 UI | 0.83 UI | 0.86 UI | lane, transistors |
| Receiver energy with the clock path, less termination | at most 0.25 pJ/bit at tt | 0.090 pJ/bit | 0.081 pJ/bit | 0.103 pJ/bit | lane, transistors |
| Model against transistors, conditioned eye height | within 20 % | 4.4 % | 0.2 % | 2.6 % | lane, model and transistors |
| Model against transistors, conditioned eye width | within 20 % | 1.8 % | 3.8 % | 3.6 % | lane, model and transistors |
| Model errors with tracking over a 0 to 100 °C ramp and a 35 mV step | 0 in 10^6 bits | 0 in 1.606·10^7 | 0 in 1.608·10^7 | 0 in 1.603·10^7 | model estimate |
| Strobe inside each edge of the error-free window | at least 0.1 UI | 0.117 UI | 0.102 UI | 0.133 UI | model estimate |
| Probe bursts during tracking, share of the words | at most 3 % (own aim) | 2.07 % | 1.92 % | 2.23 % | model estimate |
| Model errors at 18 Gb/s, stretch | 0 in 10^6 bits | 0 in 1.608·10^7 | 0 in 1.609·10^7 | 0 in 1.606·10^7 | model estimate |
| Offset after trim, worst of 40 samplers with 12 mV sigma on every device | at most 10 mV | 5.4 mV | 7.2 mV | 5.6 mV | offset testbench, transistors |
| Offset before trim, worst of 40 samplers | reported | 28.8 mV | 29.1 mV | 28.6 mV | offset testbench, transistors |
| Trim range over the untrimmed sigma, smaller side | at least 4.5 (own row) | 3.98 (missed) | 3.12 (missed) | 4.43 (missed) | offset testbench, transistors |
| Trim threshold reversals over 64 codes | 0 (own row) | 19 (missed) | 25 (missed) | 14 (missed) | offset testbench, transistors |
| Sampler-to-select chain errors, 66 bits at 16 Gb/s, 20 mV past the selected threshold | 0 | 0 | 0 | 0 | chain testbench, transistors |
| Chain, smallest overdrive read without error | at most 10 mV (own row) | 1.5 mV | 1.5 mV | 1.3 mV | chain testbench, transistors |
| Chain, setup and hold at the rx_retime capture | at least 15 ps (own rows) | 41.7, 32.2 ps | 32.6, 46.3 ps | 47.9, 24.3 ps | chain testbench, transistors |
| Strobe delay range | at least 70 ps at ff, 110 ps (own row) | 132.6 ps | 157.1 ps | 110.7 ps | delay testbench, transistors |
| Largest strobe delay step | at most 4 ps at ss | 2.43 ps | 2.91 ps | 1.95 ps | delay testbench, transistors |
| Strobe delay reversals | 0 | 0 | 0 | 0 | delay testbench, transistors |
| ck0 duty-cycle error, worst over every code | at most 1 ps (own row) | 0.62 ps | 0.39 ps | 0.46 ps | delay testbench, transistors |
| Strobe shift for a 35 mV clock supply step | at most 4 ps at ss (own row) | 8.3 ps | 10.5 ps (missed) | 6.3 ps | delay testbench, transistors |
| Driver pull-down at VDD/2, untrimmed | 32 to 48 ohm | 40.1 ohm | 45.8 ohm | 35.4 ohm | driver testbench, transistors |
| Channel loss at 8 GHz, pads included | at least 8 dB | 8.79 dB | | | channel testbench (passive) |
| Far-end crosstalk from both neighbours at 8 GHz | at least -30 dB | -26.3 dB | | | channel testbench (passive) |
| Sampler kT/C noise, pad side | at most 0.85 mV (own row) | 0.72 mV | 0.77 mV | 0.71 mV | noise testbench, transistors |
| Sampler kT/C noise, both sides at the input | at most 1.2 mV (own row) | 1.01 mV | 1.09 mV | 1.01 mV | noise testbench, transistors |
| Logic testbench failures, checks, calibration failures flagged | 0, at least 100, at least 1 | 0 (9 listed misses), 782, 3 | | | logic testbench on the model |
| Logic cells of the kit's slow library | at most 20,000 (own aim) | 35,629 (missed) | | | Yosys synthesis |
| Logic through the stock OpenROAD flow, routed, slack at slow and fast | 0 violations, no negative slack | 0 violations; setup −39.45 ps at slow (missed), 136.15 ps at fast; hold 9.35 and 17.12 ps | | | flow bench |
| Outputs unknown after reset, Icarus | 0 | 0 | | | logic reset test |
| IBIS-AMI agreement, flow | see the specification | not built | | | |

Every figure comes from one run of `.ci/run` on a clean clone (43.2 minutes of wall time and 306 CPU minutes
on 8 cores), through `signoff run` at each corner: the lane, model, offset and logic figures from
scripts/lane.py, scripts/model.py, scripts/offset.py and scripts/logic.py, the others from the named testbench
decks, all in ngspice and Verilator on the transistor schematics. The logic cells come from outside the
sign-off (doc/datasheet.rst). The lane ran on the codes that the logic found by training on the
model with no mismatch: delay code 36, DAC codes 85/53 (hi/lo) and trims of 0 at tt, delay code 43, DAC codes
97/65 at ss and delay code 18, DAC codes 85/53 at ff. The lane holds 1,971 transistors and runs as a read deck
and a write deck side by side. The delay line runs on a local regulated supply. The kT/C rows also hold at two
crossed corners (fast devices at 100 °C and 0.665 V, and slow devices with the capacitors 10 % low), and `make
crossed` runs the shortest testbench of each block at four crossed corners (doc/datasheet.rst). With every wire
load doubled the lane at ss reads without error with a conditioned eye of 179 mV and 0.83 UI, and the offset
after trim is 4.4, 10.4 and 4.4 mV at tt, ss and ff.

The transistor lane carries 130 PRBS7 bits of a read and a 48-bit write burst, so its zero-error rows show that
those bits were right and prove no error rate. The model's error count is an estimate that assumes 0.6 ps rms of
jitter and 2 mV rms of input noise. Rows not met yet, and parts of the specification not built yet, are listed in
signoff/pending, which CI prints.

The logic trains and tracks the 16 bits with one shared engine (doc/logic.rst). It learns the delay codes per UI
from its own delay scan and keeps no strobe table. Its testbench ends with nine listed misses, each a row of
signoff/pending: bits whose
strobe trained more than one delay step from the centre of the model's eye on a line 20 % slower or faster per
code or with no window at the margin. The logic synthesises to 35,629 cells of the kit's slow library in Yosys,
against the plan's 20,000, and the analysis in doc/logic.rst puts the floor of what the plan asks a bit to
keep at about 23,000 in the flow's count. The flow (flow/, run by scripts/flow.py, the sign-off's flow bench)
hardens the per-bit datapath once and places it 16 times in two rows of 8 beside the pads, with the engine
between them (doc/flow.png). In one run of scripts/flow.py on four threads it routed with 0 violations (block
1,860 cells, top 10,851 of its own, 40,595 in all) in 5,907 CPU s and 33.0 minutes of wall time, against the
plan's 60 CPU minutes, 4,149 of them in the top's detailed routing. Every slack is met but setup at slow, which
misses by 39.45 ps on the engine's window search (signoff/pending). The layout fault would rerun the whole flow,
so it is not in the configuration yet.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the
specification from signoff/dq_slice.toml, which includes the locked limits in signoff/dq_slice.limits.toml.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending
list, and the slice is not signed off while it is.

## Use

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make model` | runs the model's training and tracking at the typical corner (`CORNER=ss` or `ff`) |
| `make logic` | runs the logic testbench around the model and the logic's reset test |
| `make model-params` | remakes the committed typical parameter set from ngspice runs |
| `make test` | runs the tests of the measurement code, the model's reader and the logic bench's parser |
| `make signoff` | runs the whole sign-off, every bench at every corner |
| `make delay`, `make chain`, `make noise`, `make channel` | run one of the short testbenches |
| `make offset` | runs the fixed-seed mismatch testbench (40 samplers) at the typical corner (`CORNER=ss` or `ff`) |
| `make crossed` | runs the shortest testbench of each block at the crossed corners |
| `make plots` | remakes the plots in doc/ |
| `make flow`, `make flow-image` | take the logic through the stock OpenROAD flow outside the sign-off, and draw its routed layout |

They need ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT, Verilator 5 and Icarus Verilog, Python 3.11
with numpy and pytest, and matplotlib for the plots. `.ci/run` installs the Python packages into build/venv and runs the tests and the
sign-off.

The lane does not choose its own codes. Its bench first measures the blocks at the corner with ngspice
(scripts/model_params.py: the channel's pulse responses with the bench DRAM driver and the pad-side blocks, the
strobe from the forwarded clock source to ck0 for every delay code with its temperature and supply slopes, the
reference DAC and the samplers' trim, noise and timing), then runs the logic's training on the real-number model
with those parameters, and runs the transistor lane on the delay, Vref, h1 and trim codes that the logic found.
The model's own pad eye on the lane's bits is compared with the lane's. The model bench measures the same way,
then trains with sampler offsets of 18 mV sigma and tracks over more than 10^6 bits while the temperature ramps
and the supply steps. The logic testbench runs the RTL around the model on the committed typical parameter set
(model/params/tt.params, generated by `make model-params`).

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, transistor-level SPICE; the levels rx_slice, demux_2to8, ser_8to2 and dq_slice |
| testbench/ | the channel, the bench DRAM, the forwarded clock source, the testbenches and the logic testbench |
| rtl/ | the logic: register block, PRBS7, one training and tracking engine for the 16 bits, 8:32 and 32:8 stages |
| flow/ | the logic's stock OpenROAD flow: configuration, constraints and the picture script |
| model/ | the real-number model of the channel, clock path, samplers and reference DAC, and its parameter sets |
| scripts/ | the lane, the block measurement, the model and logic benches, the PRBS source, and the eye, bit and channel measurements |
| tests/ | tests of the measurement code and the model's reader; tests/cases holds inputs written for them, tests/faults the planted faults |
| doc/ | datasheet, design review, design notes and plots |
| signoff/ | the configuration, the locked limits and the pending list |
