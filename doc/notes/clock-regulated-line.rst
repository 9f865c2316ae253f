Delay line on a regulated supply
================================

The 22 loaded stages of delay_line run from vreg, a local supply made by clk_reg inside delay_line from the
line's own vdd. vreg is 4/3 of the gate voltage of a diode-connected reference device fed from vdd. The switch
gates of the units stay at the code level (vdd), above the regulated swing. The entry inverter for the
complement rail and the last two stages are on vdd (see the note on the duty error of the level changes), and
so are clk_rx and clk_buf.

The first regulator fed its reference from vreg. It compressed the corners (vreg 0.55 V at ss and 0.49 V at
ff), but the block measurement could not follow its start-up, and it was set aside (see Block measurement
below). The present regulator is described in the note on the regulator settling. Its vreg is nearly the same
at every corner, so the range at ss is 1.42 times the range at ff (1.16 with the first regulator, 1.9 for the
unregulated line).

=====================  ==========  ==========  ==========
Regulator              tt          ss          ff
=====================  ==========  ==========  ==========
vreg, 0.55 mA load     0.520 V     0.524 V     0.516 V
vreg, 1.1 mA load      0.517 V     0.518 V     0.513 V
=====================  ==========  ==========  ==========

Results
-------

Delay testbench (testbench/delay_bench.sp with scripts/delay.py), ngspice on the transistor schematics of
clk_rx, delay_line and clk_buf:

===========================  ========  ========  ========  ==========
Run                          tt        ss        ff        ss, wire
                                                           3e-16
===========================  ========  ========  ========  ==========
delay at code 0 (ps)         182.3     223.8     155.8     242.5
range (ps)                   132.6     157.2     110.7     177.5
largest step (ps)            2.41      2.94      1.98      3.29
reversals                    0         0         0         0
worst duty error (ps)        0.48      0.68      0.25      0.84
code of the worst duty       63        23        3         6
worst supply shift (ps)      7.85      9.97      5.69      11.23
delay_line power, code 0     439 uW    391 uW    519 uW    419 uW
delay_line power, code 63    798 uW    732 uW    898 uW    801 uW
clk_buf (rx) power, code 0   521 uW    462 uW    616 uW    465 uW
CPU (s)                      292       284       178       162
===========================  ========  ========  ========  ==========

ck0 toggles at every code in each run, with no edge missing. A run of the same line before its last wire
capacitor (on vz) was added gave the same figures in 309, 293, 304 and 294 CPU s, which shows how much the CPU
time moves with the load of the machine. At ff the range of 110.7 ps meets the 110 ps of the full-window row
with 0.7 ps to spare. The first regulator gave a range of 140.9, 153.6 and 130.8 ps at tt, ss and ff, largest
steps of 2.52, 3.66 and 2.30 ps and worst duty errors of 0.57, 0.54 and 0.48 ps (0.76 ps at ss with wire
3e-16). On the crossed corners of scripts/crossed.sh it held the duty error within 0.59 ps and toggled at
every code. The present regulator has not been run at the crossed corners.

Block measurement
-----------------

The model's block measurement (scripts/model_params.py) feeds the clock through the clock channel, from a
supply that ramps up with the clock source. With the first regulator it failed at tt and ss. At tt the strobe
of code 0 read 492.11 ps in the run that steps one code a cycle and 493.73 ps held, 1.6 ps apart against the
measurement's own 1 ps check, because vreg still settled nanoseconds after the clock started. At ss the run
that switches from code 0 to code 63 found too few ck0 edges. Starting the clock runs from their operating
point instead of from rest did not cure either. The cause and the new regulator are in the note on the
regulator settling.

The measurement now takes the held strobe at code 0 from the first cycle after which the delay from ck_in to
ck0 stays within 0.5 ps, and starts the stepped run no earlier. The held strobe at code 63 is taken from the
cycles launched after the switch (see the note on the lane with doubled wires). On the present line it
completes at every corner, run by hand with one ngspice run at a time:

=========================  ========  ========  ========  ==========
Figure                     tt        ss        ff        ss, wire
                                                         3e-16
=========================  ========  ========  ========  ==========
strobe at code 0 (ps)      527.1     568.0     500.9     586.2
strobe range (ps)          133.2     158.1     111.2     178.9
largest step (ps)          2.47      2.99      1.94      3.83
worst ck0 duty (ps)        -1.54     -2.46     -1.42     -2.70
CPU, clock runs (s)        190       208       186       198
CPU, all runs (s)          268       293       261       292
=========================  ========  ========  ========  ==========

On the unregulated line the same measurement took 236, 242 and 236 CPU s in its clock runs at tt, ss and ff
(328, 350 and 322 s in all) and stopped at ss with wire 3e-16. The CPU seconds move by up to a quarter from run
to run with the load of the machine, as the unchanged trim run shows, so the clock runs were also compared by
their ngspice work. They take 5 % fewer to 1 % more Newton iterations than on the unregulated line, the same
time points in the two-code runs and up to 0.8 % more in the stepped run, whose code 63 is later. Run side by
side with the unregulated line's decks, the clock runs took 4.7 % more CPU at tt and 2 % less at ss, in decks
that still ended ten periods after the switch.

The strobe here runs from the clock source, so it includes the clock channel and clk_rx. The ck0 duty error of
the block measurement is larger than on the delay testbench because clk_rx, fed through the clock channel,
gives ck_in -1.04 ps of duty error at ss (about -1.9 ps in the first measured cycle, while the channel still
settles), against -0.02 ps with the RC stand-in of the delay testbench. The line adds the rest.

Supply shift
------------

Failure
~~~~~~~

The supply-shift row is still missed: a 35 mV step of every clock supply moves the strobe at ss by +9.97 and
-8.35 ps at code 0 and by +7.29 and -6.28 ps at code 63. With the first regulator it was +7.5 and -5.5 ps at
code 0 and -11.7 and +14.4 ps at code 63, where the strobe moved earlier when the supply fell.

Cause
~~~~~

The reference is fed from vdd through 36 kohm, so about 40 % of a supply step reaches vreg. clk_rx, clk_buf
and the stages on vdd are not regulated and give about 4 ps. The sign reversal at code 63 of the first
regulator came from the unit switches, gated at vdd, which pass less of the swing when vdd falls while vreg
holds. vreg now follows part of the step, the slowing of the stages outweighs that of the switches, and the
shift at code 63 has the sign of the one at code 0.

Attempts
~~~~~~~~

=========================================================================  ==================================
Attempt                                                                    Figures
=========================================================================  ==================================
first regulator, stacked amplifier (see the regulator headroom note)       line stops at code 63, ss and ff
units with the switch under the capacitor, so the gate drive does not      +11.2 ps at code 63 for -35 mV at
follow the swing                                                           ss; range ratio ss/ff 1.5
first regulator, switch above the unit, gate at vdd                        14.35 ps at ss, 9.28 ps at tt
present regulator, reference fed from vdd                                  9.97 ps at ss, 7.85 ps at tt
=========================================================================  ==================================

The units with the switch under the capacitor remove the sign reversal but leave the regulator's own error at
ss, and they load the line more while off (code 0 about 28 ps later at ss) and compress the corners less. A
reference that does not follow the supply (design review D32) and switch gates driven from a level tied to
vreg (D31) are the next steps.

The figures of the first attempts come from characterisation decks (clk_rx, the trial line with its regulator
and clk_buf at codes 0 and 63, supply held), which are not kept in the project. The other figures come from
testbench/delay_bench.sp with scripts/delay.py and from scripts/model_params.py run by hand, ngspice on the
transistor schematics.
