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

RESULTS_TABLE

Every figure above comes from ngspice on the transistor schematics (no layout is drawn on this kit). The
lane carries 130 PRBS7 bits of a read and a 56-bit write burst, so its zero-error rows show that those bits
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
| `make plots` | remakes the plots in doc/ |

Both need ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT, Python 3.11 with numpy and pytest, and
matplotlib for the plots. `.ci/run` installs the Python packages into build/venv and runs the tests and the
sign-off.

Until the logic and the real-number model exist, the lane picks its own delay, Vref and h1 codes. A short front
run of the pad-side blocks and the clock path folds the pad waveform into an eye conditioned on the prior bit,
sets the two thresholds at the centres of its two conditioned eyes, and steps the delay code over eight codes to
place a ck0 edge at the eye centre. The lane prints the codes it chose.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, transistor-level SPICE; the levels rx_slice, demux_2to8, ser_8to2 and dq_slice |
| testbench/ | the channel, the bench DRAM, the forwarded clock source and the testbenches |
| scripts/ | the lane, the PRBS source, and the eye, bit and channel measurements |
| tests/ | tests of the measurement code; tests/cases holds inputs written for them |
| doc/ | datasheet, design review, design notes and plots |
| signoff/ | the configuration, the locked limits and the pending list |
