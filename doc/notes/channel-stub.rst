Length of the via stub
======================

Failure
-------

A via stub of 18 ps (10 sections at 35 ohm) on each line at the DRAM package ball put
its quarter-wave notch at 12 GHz. The DQ lost 23.8 dB at 12 GHz, and its return loss at
8 GHz was only 6 dB, so the stub took more than a realistic share of the 8 GHz loss.

Fix
---

The stub is 14.4 ps (8 sections of 63 pH and 51 fF, 35 ohm). Its notch is at 16.4 GHz,
near the first null of the 16 Gb/s NRZ spectrum, and it adds 1.0 dB to the loss at
8 GHz (7.76 dB without the stubs, 8.79 dB with them). The skin loss was set with the
stub in place.

The reflection stays plain in the pulse response. For a 62.5 ps, 1 V bit sent from a
50 ohm source, the DRAM pad sees -0.13 V and then +0.14 V, 97 ps and 160 ps after the
leading edge of the 0.47 V incident pulse, where the channel without stubs returns less
than 0.03 V. At the far end the stub lowers the peak from 0.340 V to 0.326 V and adds a
shoulder about 30 ps after it.

The figures come from ngspice ac and transient runs of the passive channel model (testbench/channel_bench.sp and the pulse test in tests/test_channel.py).
