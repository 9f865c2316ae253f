* cs_sampler in track mode for its kT/C noise, both sides
* pad at 0.7*vdd: 40 ohm driver against 60 ohm termination, pad capacitance
vsupply vdd 0 {vdd}
vdrive drive 0 dc {0.5*vdd} ac 1
rdrive drive pad {40*rfac}
rterm vdd pad {60*rfac}
cpad pad 0 {180f*cfac}

* reference at 0.7*vdd, decoupled as at the ref_dac outputs
rref_top vdd vref {3k*rfac}
rref_bot vref 0 {7k*rfac}
cref vref 0 {2.5p*cfac}

vck ck 0 0
vckb ckb 0 {vdd}
vcal cal_en 0 0
vtrim trim 0 0
xsampler pad vref ck ckb cal_en trim trim trim trim trim trim out_pad out_ref vdd 0 cs_sampler
