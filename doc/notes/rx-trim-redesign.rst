Trim range and monotonicity of the sampler
==========================================

Failure
-------

With 12 mV of threshold mismatch on every device, the untrimmed offset of the sampler chain has a sigma
near 18 mV, and the trim must cover 4.5 times that on its smaller side at both working thresholds and every
corner, with no code whose threshold falls below the one before it (design review D24 and D25). The present
trim loads out_pad or out_ref with a binary bank of 0.66 to 8.4 fF whose cleared capacitors float. The offset
testbench (scripts/offset.py, ngspice on the transistor schematics) measures it on a sampler without mismatch
at its working threshold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed sigma
     - Range at vref_hi, down and up
     - Range at vref_lo, down and up
     - Smaller side over sigma
     - Reversals, largest
   * - tt
     - 16.3 mV
     - 62.6, 69.4 mV
     - 72.0, 79.0 mV
     - 3.84
     - 18, 2.5 mV
   * - ss
     - 16.5 mV
     - 49.8, 60.9 mV
     - 56.2, 69.7 mV
     - 3.02
     - 25, 5.8 mV
   * - ff
     - 15.9 mV
     - 69.5, 72.7 mV
     - 76.4, 84.5 mV
     - 4.38
     - 14, 0.8 mV

These runs were made before the dummy became a replica of the bank. The calibration still ends within 7.7 mV
of the threshold on all 40 samplers at tt and ss and within 8.8 mV at ff, because no
sampler of the ten seeds needs more than the range, but the specification's margin of 4.5 sigma is not met and
the threshold falls back at the carries.

Attempts
--------

Five other banks were tried on the chain deck of scripts/model_params.py (cs_sampler, its strongarm with
rx_slice's clock inverters and an rs_latch, driven through clk_buf), reading the threshold from the chain's
output at the strongarm clock, 20 mV either side of each reference. The figures below are at tt at
0.78*VDD (vref_hi), on 17 codes of the 63 (-31, -17, -16, -15, -8, -4, -1, 0 and their mirrors, with 7), in
ngspice on the transistor schematics.

.. list-table::
   :header-rows: 1

   * - Bank
     - Code -31, +31
     - Finding
   * - 1.86 fF binary on samp_pad, C_s cut by the same amount; each plate driven by an inverter that its bit
       line supplies, and the sign sets whether the plates rise or fall after the sampling edge
     - -95, +53 mV
     - a cleared plate floats in one phase, so the sampled node's capacitance in the evaluation depends on
       the sign and code +1 sits 14 mV below code 0
   * - as above with nor drivers that hold every cleared plate at vss
     - -105, +42 mV
     - the falling plates step while the sampling switch is still closing and lose most of their charge; the
       step from -16 to -15 is 9.6 mV and the threshold falls by 2.1 mV from +15 to +16
   * - as above with 2.79 fF and the plates one inverter later, after the switch has opened
     - -3.2, -3.5 mV (ss: -2.6, -9.8 mV)
     - the charge-steering pair has finished integrating by then, so the plates no longer move the
       threshold; the window between the opening of the switch and the end of the integration is a few
       picoseconds and moves with the corner
   * - 1.7 fF binary on out_pad, driven by nand gates from ck or ckb, plates falling or rising with the sign
     - -46.6, +38.3 mV
     - monotonic on the codes run, but a rising plate lifts out_pad above VDD as the precharge lets go and
       compresses (+24 to +31 adds 2.2 mV); the range is half of what is needed
   * - 4.0 fF binary switched to out_pad or out_ref as in the present trim, plates falling one gate after ck,
       C_d cut to 0.5 fF
     - -445, +158 mV
     - monotonic on the codes run, but the chain's gain at the strongarm clock falls from 2.0 to 0.57 at the
       ends, the steps near zero are 5.5 mV and the first step above zero 16.8 mV, too coarse for a 10 mV
       residual when calibration keeps the lower code

Result
------

None of the five banks holds the range, the monotonic steps and the chain's gain together, so cs_sampler keeps
its present trim, with only its dummy made a replica of the cleared bank (see the note on the zero gap with
doubled wires), and design review D24 and D25 stay open. The sampling-side banks are the efficient ones (a
tenth of the capacitance of an output-side bank for the same range) and would need a plate edge placed between
the opening of the switch and the start of the evaluation, which ck alone does not give.
