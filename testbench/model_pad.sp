* pad side of the slice for the channel pulses: pad_esd, rx_term on, pod_driver released
* the four samplers' inputs are a capacitor here, because four cs_sampler instances clocked at 8 GHz made the pulse
* run cost 65 CPU seconds against 12 at tt; with them the dq pulse peaked 6 mV (2 %) lower and 2 ps later, and
* 10 to 20 fF here moves the peak by under 0.5 mV
xesd dq vdd_tx 0 pad_esd
xterm dq bench_on vdd_term 0 rx_term
xdriver bench_on drive_off dq vdd_tx 0 pod_driver
rdrive_off drive_off 0 1k
csample_load dq 0 {sampler_load}

* supplies ramp from zero, as in the lane; the enable level comes through 1 kohm, because with a bare source there
* ngspice's time step collapses at the first neighbour edge after the quiet lead-in at ss
vvdd_tx vdd_tx 0 pwl(0 0 50p {vdd})
vvdd_term vdd_term 0 pwl(0 0 50p {vdd})
vvdd_dram vdd_dram 0 pwl(0 0 50p {vdd})
vbench_on bench_on_src 0 pwl(0 0 50p {vdd})
rbench_on bench_on_src bench_on 1k
