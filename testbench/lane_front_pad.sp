* pad-side blocks of the slice, for folding the pad eye; the samplers' inputs are a capacitor in this run only
xesd dq vdd_tx 0 pad_esd
xterm dq bench_on vdd_term 0 rx_term
xdriver bench_on drive_off dq vdd_tx 0 pod_driver
vdrive_off drive_off 0 0
csample_load dq 0 15f
