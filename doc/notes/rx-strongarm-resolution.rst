Strongarm resolution at the slow corner
=======================================

Failure
-------

At ss the strongarm fires about 34 ps after the sampling edge and should decide before
its sampler precharges, 62 ps after that edge. In the chain testbench at ss the first
strongarm brought its outputs half VDD apart 54 to 58 ps after the sampling edge for
20 mV inputs, but as late as 64 ps for 10 mV and 96 ps for 3 mV, and the 3 mV step lost
3 of its 16 bits. A decision that is still open when the sampler's outputs return to VDD
is left to the strongarm's own offset.

Fix
---

The input pair and the cross-coupled nmos pair have 4 fins, the tail 8 and the
cross-coupled pmos pair 3, so the latch regenerates faster against the fixed load of the
rs_latch inputs. Each sampler output carries about 0.05 fF more of gate. Three versions
were run at ss with the capture clock of the note on the rx_retime capture window:

========================================== ======== ========= ========= ============
Strongarm                                  Fires at 10 mV done 3 mV done 3 mV errors
========================================== ======== ========= ========= ============
first cut                                  33.5 ps  64.2 ps   96.1 ps   3 of 16
4/4/8/3 fins (kept)                        34.3 ps  60.2 ps   90.2 ps   0 of 16
4/4/8/3 fins, fired without the 0.4 fF     26.6 ps  52.2 ps   77.6 ps   3 of 16
on the middle clock stage
========================================== ======== ========= ========= ============

The times are the latest over the bits of each step, from the sampling edge. Firing
earlier decides sooner but on a smaller charge-steering output, and loses bits at
3 mV. The kept version decides every 10 mV input before the precharge (1.1 ps to spare)
and reads the 3 mV step, but its slowest 3 mV decisions finish up to 28 ps after the
precharge, so the aim of deciding a 3 mV input before the precharge at ss is not met.
The row that follows from it, the chain reading 10 mV, holds at every corner. The
slice's own energy at tt is 4.8 fJ per bit with this change and the rx_retime clock
gates, against a receiver total of about 93 fJ per bit.

All figures come from testbench/chain_bench.sp through signoff's sim command, with the
strongarm outputs written in a copy of the deck, ngspice on the transistor schematics.
"Done" is the first instant at which the selected strongarm's outputs lie half VDD apart.
