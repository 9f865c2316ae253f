Delay line on a regulated supply
================================

This line is not in circuits/delay_line.sp. It was built and measured on the delay testbench, and then
set aside because the block measurement could not follow it (see Not adopted below). The line in the
project is the unregulated one, in the same unit-subcircuit form.

The 22 loaded stages of delay_line run from vreg, a local supply made by clk_reg inside delay_line from the
line's own vdd. vreg is 4/3 of the gate voltage of a diode-connected reference device, so it sits higher at ss
than at ff, and the line slows more at ff than at ss. The switch gates of the units stay at the code level
(vdd), above the regulated swing. The entry inverter for the complement rail and the last two stages are on vdd
(see the note on the duty error of the level changes), and so are clk_rx and clk_buf.

=====================  ==========  ==========  ==========
Regulator              tt          ss          ff
=====================  ==========  ==========  ==========
vreg, 0.5 mA load      0.517 V     0.550 V     0.493 V
=====================  ==========  ==========  ==========

The compression of the corners is what lets one line hold the range at ff and the step at ss. The range at ss
is now 1.16 times the range at ff (1.9 before), and the units are 0.5 to 0.8 fF instead of 1.2 to 2 fF.

Results
-------

Delay testbench (testbench/delay_bench.sp with scripts/delay.py), ngspice on the transistor schematics of
clk_rx, delay_line and clk_buf:

===========================  ========  ========  ========  ==========
Run                          tt        ss        ff        ss, wire
                                                           3e-16
===========================  ========  ========  ========  ==========
range (ps)                   140.9     153.6     130.8     175.0
largest step (ps)            2.52      3.66      2.30      4.27
reversals                    0         0         0         0
worst duty error (ps)        0.57      0.54      0.48      0.76
worst supply shift (ps)      9.28      14.35     4.79      16.0
delay_line power, code 0     378 uW    399 uW    464 uW
delay_line power, code 63    764 uW    730 uW    825 uW
clk_buf (rx) power           516 uW    461 uW    616 uW
CPU (s)                      476       489       464       548
===========================  ========  ========  ========  ==========

With every wire load doubled at ss, ck0 toggles at every code and the largest step is 4.27 ps, above the 4 ps
that the specification holds at the nominal wire load. The crossed corners, from a copy of the configuration
with the corners of scripts/crossed.sh:

=======================  ========  ========  ========  ==========  ==========  ======
Corner                   range     largest   worst     worst       reversals   CPU
                         (ps)      step      duty      supply                  (s)
                                   (ps)      (ps)      shift (ps)
=======================  ========  ========  ========  ==========  ==========  ======
ss at 0 °C               123.3     2.33      0.59      10.19       0           546
ff, 0.665 V, 100 °C      136.8     3.56      0.48      6.27        0           518
ff, passives at 1.1      184.6     3.31      0.51      4.09        0           529
ss, passives at 0.9      90.7      1.84      0.57      7.49        0           543
=======================  ========  ========  ========  ==========  ==========  ======

ck0 toggles at every code at each of them. The units are ideal capacitors scaled by cfac, so the range follows
the passives: ss with the passives at 0.9 gives 90.7 ps, which the 110 ps row, held at ff, does not cover.

Supply shift at code 63
-----------------------

Failure
~~~~~~~

The supply-shift row is still missed: a 35 mV step of every clock supply moves the strobe at ss by +7.5 and
-5.5 ps at code 0 and by -11.7 and +14.4 ps at code 63 (before: 11.3 and 15.5 ps). At code 63 the strobe moves
earlier when the supply falls.

Cause
~~~~~

The unit switches are gated at the code level, which is vdd. With vreg about 0.115 V below vdd at ss, a
switch is close to cut-off at the top of the swing, so a lower vdd lets its plate follow less of the swing and
the 63 units load the line less. At code 0 the shift comes from clk_rx, clk_buf and the stages on vdd, which
are not regulated (about 4 ps), and from the regulator itself, whose pass device has about 80 mV across it at
ss and whose reference is fed from vreg. vreg also settles slowly at ss after the clock starts (about 2 mV per
250 ps at 3 ns), which inflates the first steps of the code sweep at ss (3.66 ps from code 0 to 1).

Attempts
~~~~~~~~

=========================================================================  ==================================
Attempt                                                                    Figures
=========================================================================  ==================================
first regulator, stacked amplifier (see the regulator headroom note)       line stops at code 63, ss and ff
units with the switch under the capacitor, so the gate drive does not      +11.2 ps at code 63 for -35 mV at
follow the swing                                                           ss; range ratio ss/ff 1.5
the present line (switch above the unit, gate at vdd)                      14.35 ps at ss, 9.28 ps at tt
=========================================================================  ==================================

The units with the switch under the capacitor remove the sign reversal but leave the regulator's own error at
ss, and they load the line more while off (code 0 about 28 ps later at ss) and compress the corners less. A
regulator with more headroom at ss, a reference that does not feed back through vreg, and switch gates driven
from a level tied to vreg are the next steps.

The figures of the attempts come from characterisation decks (clk_rx, the trial line with its regulator and
clk_buf at codes 0 and 63, supply held), which are not kept in the project.

Not adopted
-----------

The model's block measurement (scripts/model_params.py) failed on this line at both corners where it was run
through ``signoff sim ... model``. At tt the strobe of code 0 read 492.11 ps in the run that steps one code a
cycle and 493.73 ps held, 1.6 ps apart against the measurement's own 1 ps check, because vreg still settles
nanoseconds after the clock starts. At ss the run that switches from code 0 to code 63 at once found too few
ck0 edges. Starting the clock runs from their operating point instead of from rest did not cure either. The
lane and the model both start with that measurement, so the line was taken back to the unregulated one until
the regulator settles within the first clock periods, and the measurement waits for it. Design review D32 and
D34 name the same settling, and D31 the shift at code 63 that the vdd-level switch gates cause.
