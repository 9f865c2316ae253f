Sampler kT/C noise at the crossed corners
=========================================

Failure
-------

At the crossed corners of ``make crossed`` the noise testbench (schematic) read 0.874 mV on the pad side and
1.233 mV at the input with fast devices at 100 °C and 0.665 V (capacitors 10 % low, as at ff), and 0.877 and
1.237 mV with slow devices at 100 °C and the capacitors 10 % low, against 0.85 and 1.2 mV. The 5.5 fF
sampling capacitors were sized at the three locked corners, where the capacitors are 10 % low only at 0 °C.

Fix
---

Cs_pad and Cs_ref are 6.2 fF. The same runs give 0.836 and 1.180 mV, and 0.837 and 1.180 mV, and the locked
corners 0.717 to 0.770 and 1.008 to 1.087 mV. Both cases stay in signoff/dq_slice.toml as own rows
(sampler_ktc_noise_ff_hot, sampler_ktc_input_noise_ff_hot, sampler_ktc_noise_ss_low_c and
sampler_ktc_input_noise_ss_low_c). The larger capacitors lengthen the sampling time constant by about 12 %.
