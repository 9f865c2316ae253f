Memory in the strongarm
=======================

Failure
-------

With the first strongarm, the chain of cs_sampler, strongarm and rs_latch repeated its
first decision whatever the input. A chain deck at tt that stepped the pad between
vref - 20 mV and vref + 20 mV read the same bit every cycle, although the
charge-steering outputs at the firing instant were 50 mV apart in the right direction.

Cause
-----

The drains of the input pair had no reset. During the reset phase they were only pulled
up through the cross-coupled nmos devices, which stop conducting a threshold below vdd,
so the side that had discharged in the last decision started the next one lower. That
head start was worth more than the input.

Fix
---

A one-fin pmos on each pair drain, gated by the strongarm clock, returns both drains to
vdd in the reset phase. The strongarm has 11 devices.

The chain deck (cs_sampler, strongarm and rs_latch, transistor schematics, tt) is not kept in the project; testbench/rx_slice_tb.sp covers the same blocks inside rx_slice.
