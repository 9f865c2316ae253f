Pad rising edge of the POD driver
=================================

Failure
-------

The first pod_driver, driven from an inverter and loaded with the write-path
testbench's pad (200 fF and 60 ohm to VDD), rose in 23.6 ps (20-80%) at tt and fell in
16.2 ps. Its delay from din was 42 ps rising and 29 ps falling, a 13 ps duty-cycle
error at the pad. Making the pull-up gate faster did not help.

Cause
-----

The pre-driver devices that turn a leg off had been sized as if their speed did not
matter: 24 fins on the nmos that discharges the gate of the 900-fin pull-down switch,
behind a 12-fin pmos in the NAND gate. The pull-down gate took 27 ps to fall, so the pull-up came on
while the pull-down still held the pad low, and the rising edge waited for the pull-down.

Fix
---

Each leg is now turned off as fast as the other leg is turned on. The off devices of the
last inverters are 36 fins (pull-down gate) and 44 fins (pull-up gate), and the NAND,
NOR and din inverter ahead of them were scaled to suit. In testbench/tx_tb.sp the pad
now rises in 19.3 ps and falls in 16.5 ps (10-90%) at tt, and every pad crossing lies
within 4 ps of its place on the tck grid. The pull-down and pull-up resistances are
unchanged.

All figures are from testbench/tx_tb.sp, ngspice on the transistor schematics.
