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
| Eye at the pad conditioned on the prior bit, height | at least 90 mV at ss | 206 mV | 178 mV | 220 mV | lane, transistors |
| Eye at the pad conditioned on the prior bit, width | at least 0.45 UI at ss | 0.86 UI | 0.86 UI | 0.86 UI | lane, transistors |
| Receiver energy with the clock path, less termination | at most 0.25 pJ/bit at tt | 0.093 pJ/bit | 0.061 pJ/bit | 0.131 pJ/bit | lane, transistors |
| Strobe delay range | at least 70 ps at ff | 101.7 ps | 141.3 ps | 74.6 ps | delay testbench, transistors |
| Largest strobe delay step | at most 4 ps at ss | 2.07 ps | 2.95 ps | 1.49 ps | delay testbench, transistors |
| Strobe delay reversals | 0 | 0 | 0 | 0 | delay testbench, transistors |
| Driver pull-down at VDD/2, untrimmed | 32 to 48 ohm | 40.1 ohm | 45.8 ohm | 35.4 ohm | driver testbench, transistors |
| Channel loss at 8 GHz, pads included | at least 8 dB | 8.79 dB | | | channel testbench (passive) |
| Far-end crosstalk from both neighbours at 8 GHz | at least -30 dB | -26.3 dB | | | channel testbench (passive) |
| Sampler kT/C noise | at most 0.85 mV (own row) | 0.75 mV | 0.81 mV | 0.75 mV | noise testbench, transistors |
| Offset after trim, model agreement, model error rate, chain, logic, flow | see the specification | not built | | | |

The lane figures come from scripts/lane.py at each corner (the same run as `make lane`), the others from the
named testbench decks, all in ngspice. The lane chose delay codes 29, 0 and 53 and DAC codes 84/52, 87/53 and
83/52 (hi/lo) at tt, ss and ff. The lane holds 1,918 transistors.

Every figure above comes from ngspice on the transistor schematics (no layout is drawn on this kit). The
lane carries 130 PRBS7 bits of a read and a 48-bit write burst, so its zero-error rows show that those bits
were right and prove no error rate. Rows not met yet, and parts of the specification not built yet, are listed
in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the
specification from signoff/dq_slice.toml, which includes the locked limits in signoff/dq_slice.limits.toml.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending
list, and the slice is not signed off while it is.

## Use

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | runs the tests of the measurement code |
| `make signoff` | runs the whole sign-off, every bench at every corner |
| `make delay`, `make noise`, `make channel` | run one of the short testbenches |
| `make plots` | remakes the plots in doc/ |

Both need ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT, Python 3.11 with numpy and pytest, and
matplotlib for the plots. `.ci/run` installs the Python packages into build/venv and runs the tests and the
sign-off.

Until the logic and the real-number model exist, the lane picks its own delay, Vref and h1 codes, as
signoff/pending also records. Two short front runs come first. One folds the pad waveform of the pad-side blocks
into an eye conditioned on the prior bit and sets the two thresholds at the centres of its two conditioned eyes.
The other steps the delay code over eight codes through the clock path and places a ck0 edge at the eye centre
with the lowest code that reaches it. The lane prints the codes it chose. The front runs stand capacitors in for
the samplers' pad and clock loads, which only moves where the codes are placed.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, transistor-level SPICE; the levels rx_slice, demux_2to8, ser_8to2 and dq_slice |
| testbench/ | the channel, the bench DRAM, the forwarded clock source and the testbenches |
| scripts/ | the lane, the PRBS source, and the eye, bit and channel measurements |
| tests/ | tests of the measurement code; tests/cases holds inputs written for them |
| doc/ | datasheet, design review, design notes and plots |
| signoff/ | the configuration, the locked limits and the pending list |
