cs_sampler sampling network, kT/C noise in track mode
.include ../circuits/cs_sampler.sp

vsupply vdd 0 {vdd}

* pad at 0.7*vdd: 40 ohm driver against 60 ohm termination, pad capacitance
vdrive drive 0 dc {0.5*vdd} ac 1
rdrive drive pad {40*rfac}
rterm vdd pad {60*rfac}
cpad pad 0 {180f*cfac}

* reference at 0.7*vdd, decoupled
rref_top vdd vref {3k*rfac}
rref_bot vref 0 {7k*rfac}
cref vref 0 {2p*cfac}

* track mode: ck low, ckb high, pad selected, trim at code zero
vck ck 0 0
vckb ckb 0 {vdd}
vcal cal_en 0 0
vtrim trim 0 0

Xsampler pad vref ck ckb cal_en trim trim trim trim trim trim out_pad out_ref vdd 0 cs_sampler

.options sparse

* integrate far past the switch pole (about 40 GHz) so the whole kT/C is caught
* the latch pair decides on samp_pad - samp_ref, so the two sides add as the pair sees them
.control
noise v(xsampler.samp_pad) vdrive dec 20 1meg 100T
noise v(xsampler.samp_pad, xsampler.samp_ref) vdrive dec 20 1meg 100T

* plots named explicitly so that a failed second run cannot reuse the first one's total
let ktc_noise_mv = noise2.onoise_total*1e3
let ktc_input_mv = noise4.onoise_total*1e3
print ktc_noise_mv
print ktc_input_mv
.endc
.end
