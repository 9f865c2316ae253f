Real-number model
=================

The model describes the DQ slice's read path in SystemVerilog with real numbers and closes the training and
tracking loops around the logic RTL, which it instantiates unchanged for all 16 bits. It runs in Verilator only.
Every block takes its numbers from a parameter file measured in ngspice at the corner under test by
scripts/model_params.py, so the model is an estimate of the transistor schematic at that corner and never a
measurement of it.

Time is in picoseconds from the first rising crossing of the forwarded clock at its source, which recurs every
two UI (125 ps at 16 Gb/s). DQ bit n of a lane leaves the bench DRAM driver with its edge centred on n·UI + φ,
where φ is the lane's own data phase.

Blocks
------

Each block is one file in model/.

================  ==========================================================================================
File              Contents
================  ==========================================================================================
params.sv         parameter file reader and range checks
noise.sv          seeded random stream (xorshift64*, Box-Muller)
channel.sv        pad voltage from the pulse responses
clock_path.sv     strobe delay and the ck180 instant
ref_dac.sv        code to volts with settling
sampler.sv        charge-steering sampler, trim and DFE select
dram.sv           bench DRAM of one bit
dq_lane.sv        one bit: DRAM, channel, clock path, ref_dac, four samplers, DFE, 1:8 demux, checker
dq_model.sv       the 16 lanes around dq_logic, clocks and totals
track_tb.sv       top of the training, tracking and pad-wave runs
unit_tb.sv        block harness of tests/test_model.py
================  ==========================================================================================

Channel
~~~~~~~

The pad voltage of a lane is the superposition of the measured pulses, scaled with the supply because the POD
levels are ratiometric:

.. math::

   v(t) = \frac{V}{V_0}\Big[v_{low} + \sum_k b_k\,p_{dq}(t - kT - \varphi)
          + \sum_k a_k\,p_{n1}(t - kT - \varphi) + \sum_k c_k\,p_{n2}(t - kT - \varphi)\Big]

where T is the UI, V₀ is vdd_v of the parameter file, b_k the bits sent, and a_k, c_k the two neighbours' own
PRBS7 streams (seeded per lane). Pulses are interpolated linearly between their samples and are zero outside
them. The lane evaluates the sum on 64 grid points a UI from tables of partial sums over 8 bits, which gives the
same value as the direct sum at every grid point, and interpolates between grid points. The sampler's aperture
average is applied to the pulses before the tables are built (mean of 9 points over aperture_ps, centred on the
instant), since averaging a sum of pulses equals summing averaged pulses. The pad-wave run evaluates the direct
sum without the aperture.

A testbench can move both pad levels of lane i by a fixed voltage, channel::lane_shift_v[i] (0 by default,
within ±0.3 V), before the lanes start. The shift is added to the sampled voltage and does not scale with the
supply. The logic testbench uses it to place the eye's centre near the top of the ref_dac.

Clock path
~~~~~~~~~~

The ck0 sample following forwarded-clock crossing k lies at k·125 ps plus

.. math::

   s(c) = s_0 + \sigma\,(s_c - s_0) + \frac{ds_c}{dT}(T - T_0) + \frac{ds_c}{dV}(V - V_0) + t_{so}

where c is the delay code (the number of ones of dly_therm), s_c is strobe_ps, σ is strobe_step_scale and
t_so is sample_offset_ps. The ck180 sample follows at UI + ck0_duty_ps[c]. Each sampling instant gets its own
Gaussian jitter. The code is read once per ck0 edge, so a code change moves the next edge.

A lane wakes only on the ck0 edges that move rx_clk2g (every second edge) and takes the samples of the
following edge at the same time, which quarters the scheduler's work. The logic's outputs change on word_clk,
so a code or threshold change can reach a sample up to 190 ps before it is made. That is a shift of when an
output takes effect, not of where the strobe sits.

Sampler and DFE
~~~~~~~~~~~~~~~

A sampler at reference voltage r (vref_hi or vref_lo as ref_dac drives it) decides 1 when

.. math::

   v_{in} + n > r + \big(v_{os} + \Delta(s, r, T)\big)/1000

with the offset v_os and the trim shift Δ in millivolts. Δ is trim_code_mv interpolated linearly in V_CM = r
between the trim_vcm_v points (and extended along the end segments beyond them), times
1 + trim_temp_per_c·(T − T₀). The trim code is sign and magnitude, s = +mag when bit 5 is set and −mag otherwise,
and because trim_code_mv is a threshold shift that rises with s, raising s raises the threshold. The noise n is
Gaussian with σ = √(noise² + ktc_noise_mv²), drawn for each sampler and decision. An input within
sensitivity_mv of the threshold decides by a seeded coin toss. With cal_en set, each sampler's input is its own
reference r, so only the noise, offset and trim decide.

The select of each phase follows the other phase's last decided bit:

=========  ==============  ====================
dfe_force  last bit        decision taken from
=========  ==============  ====================
0          1               vref_hi sampler
0          0               vref_lo sampler
1          either          vref_hi sampler
2          either          vref_lo sampler
=========  ==============  ====================

ref_dac
~~~~~~~

An output is dac_v[code]·V/V₀. After a code change at t₁ the difference between the output just before the
change and the new target decays as exp(−(t − t₁)/τ) with τ = dac_settle_ns. The string follows the supply at
once.

Demultiplexer and receive clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider counts ck0 edges from the release of div_rst_n. A byte holds the samples of four ck0 edges, each ck0
sample followed by its ck180 sample, so rx_data[0] is the earliest bit. rx_data changes and rx_clk2g falls at the
ck0 edge after the byte is complete, and rx_clk2g rises two ck0 edges later, so rx_clk2g moves with the strobe.

Bench DRAM
~~~~~~~~~~

The dram_pattern value sampled on word_clk rising edge m sets the word launched from the first UI boundary
after edge m + 2 (DRAM_LATENCY_WORDS). The patterns are:

=====  ==================================================================
Value  Bits sent
=====  ==================================================================
0      user data, 32 bits a word from the lane's own xorshift64* stream
1      PRBS7 (x⁷ + x⁶ + 1), each lane from its own seed
2      ALIGN_WORD of rtl/dq_logic_pkg.sv, bit 0 first
3      ones (bus idle)
=====  ==================================================================

Lane faults
~~~~~~~~~~~

lane_fault 1 and 2 force every decision of the lane to 0 and 1. With lane_fault 3 the lane's rx_clk2g and
rx_data stop.

Read checker
~~~~~~~~~~~~

Errors are counted against the bits each lane's DRAM sent, never by the logic's PRBS checker. Once train_done is
set with train_fail clear (or with train_fail set, under +count_failed), each lane searches the first 1024 bit
offsets for the one at which four delivered words in a row equal the user data sent. That latency is then fixed,
so a later slip counts as errors. A lane that finds no such offset within 256 words counts 32 errors for every
later word. A word delivered while probe_active is set counts as a probe word against the bits sent. A word
delivered with idle_gap set, or whose bits were not all sent as user data, is counted as skipped. dq_model
refreshes its totals over the 16 bits (user_words, user_errors, probe_words, probe_errors) once a word clock,
because a sum kept up to date would wake the scheduler on every sample.

Shadow samplers
~~~~~~~~~~~~~~~

Every user bit sampled after the checker has locked, outside probe bursts, idle gaps and calibration, is also
decided at offsets of i·UI/64 from its own sampling instant, with the same jitter, noise draw and thresholds as
the real decision and the reference chosen by the bit sent before it. An input within sensitivity_mv of the
threshold counts as an error there, since the sampler may decide it either way. On each side the edge of the
error-free window is placed half a step inside the nearest failing offset. Because the offsets are taken from
each bit's own instant, the edges of all bits of a run can be compared directly, and a lane's margin on each
side is the smallest over every bit of the run. The strobe margin is the smaller of the two.

With +shadow_every=N only every Nth such bit is swept (N odd keeps both phases). The bench sweeps every bit,
for the reason given under CPU below.

Assertions
~~~~~~~~~~

Each lane stops the simulation with $fatal when, more than two word_clk cycles after reset:

- its dly_therm is not a thermometer code or moves by more than one unit in one word_clk cycle;
- its dfe_force is 3;
- any of its logic inputs is unknown.

Verilator simulates two states, so the unknown check never fires in this model. The logic's reset test in
Icarus covers unknown outputs.

The model also stops on an environment outside its range (temp_c −40 to 150 °C, vdd_v 0.5 to 0.9 V,
strobe_step_scale 0.1 to 10, a data phase beyond ±1000 ps, a data rate outside 10 to 25 Gb/s), on a ck0 edge
that would come before the previous sample, on a tracking run without a positive +track_words or with
+shadow_every below 1, and on a parameter file that breaks the rules below. It clamps nothing.

Parameter file
--------------

The file named by +params=FILE is plain text, one parameter a line, a name followed by its values separated by
blanks. Lines starting with # are comments, and the first of them say that the file is generated, by which
script, at which corner and from which ngspice runs. An array is written as its name, its length and then its
values. Every name below must be present exactly once. An unknown name, a repeated name, a value that is not a
number, a length that does not match, a missing name or a value outside its range stops the model with $fatal
and a message that names the file, the line and the parameter.

=======================  ==================  ==================================================================  ========================================
Name                     Values              Meaning                                                             Range
=======================  ==================  ==================================================================  ========================================
corner                   word                tt, ss, ff or a crossed corner's name
vdd_v                    1                   supply of the measurement runs (V₀)                                 0.5 to 0.9
temp_c                   1                   temperature of the measurement runs (T₀)                            −40 to 150
ui_ps                    1                   UI                                                                  62.5 within 1e-6
pulse_step_ps            1                   sample spacing of the pulses                                        0.1 to 1
pad_low_v, pad_high_v    1 each              pad voltage with the DRAM sending 0s and 1s, rx_term on              0 to vdd_v, high above low + 0.1 V
pulse_dq                 N, then N values    pad voltage minus pad_low_v for a single 1 bit                      N 200 to 5000, each below vdd_v
pulse_n1, pulse_n2       N, then N values    pad voltage change for a single 1 bit on neighbour 1 or 2           N 200 to 5000, each below vdd_v
strobe_ps                64, then 64         forwarded-clock crossing to the ck0 crossing at VDD/2, per code     0 to 1000, rising with the code
strobe_temp_ps_per_c     64, then 64         slope of the strobe with temperature                                below 2 in magnitude
strobe_vdd_ps_per_v      64, then 64         slope of the strobe with the clock supplies                         below 2000 in magnitude
ck0_duty_ps              64, then 64         ck0 high time minus half a period                                   below 60 in magnitude
dac_v                    128, then 128       ref_dac output per code at vdd_v                                    0 to vdd_v, rising with the code
dac_settle_ns            1                   time constant of a ref_dac output after a one-code change           0 to 1000
ktc_noise_mv             1                   input-referred kT/C noise of a sampler, both sides, rms             0 to 10
trim_vcm_v               K, then K           common-mode voltages of the trim measurement                        K at least 3, rising
trim_code_mv             63·K, then values   threshold shift of s = −31 to 31 at each trim_vcm_v, in blocks      below 200 in magnitude, rising with s
trim_temp_per_c          1                   relative change of the trim weight per °C                           below 0.05 in magnitude
sensitivity_mv           1                   smallest input past the threshold that resolves at 16 Gb/s          0 to 50
aperture_ps              1                   sampler aperture, full width                                        0 to 30
sample_offset_ps         1                   sampling instant minus the ck0 crossing at VDD/2                    below 30 in magnitude
=======================  ==================  ==================================================================  ========================================

The pulses start at the launch edge of the pulsed bit and must fit in 128 UI. The trim table holds the 63 codes
of the first trim_vcm_v, then those of the next, and so on.

Runs
----

model/track_tb.sv has three modes, chosen by +mode.

=======  =========================================================================================================
Mode     Run
=======  =========================================================================================================
train    no offsets, data phase 0 on every bit, supply and temperature of the parameter file; prints bit 0's codes
track    the tracking run below
wave     the direct channel sum on bits from files, for the lane's comparison of conditioned pad eyes
=======  =========================================================================================================

The logic holds no strobe table and learns its codes per UI from its own delay scan, so the testbench writes
nothing before training but TRACK_INTERVAL where a run asks for it. The train mode prints bit 0's registers,
its window edges in delay codes (window_left_code, window_right_code) and codes_per_ui, and the edges as strobe
times, window_left_ps and window_right_ps, from s(c) at the training temperature and supply. An edge beyond the
range is placed as the same edge of the neighbouring window, codes_per_ui codes away, moved back by one UI.

Tracking run
~~~~~~~~~~~~

The command bench ``model`` (scripts/model.py) measures the parameters at the corner in $SIGNOFF_DIR, builds the
model there with Verilator and runs the tracking mode for 32,000 word_clk cycles (64 µs). The run:

- draws each sampler's input-referred offset from a Gaussian of 18 mV sigma with a fixed seed;
- places lane i at a data phase of i·UI/16;
- trains at 0 °C and the corner's supply (0.7 V at tt, 0.665 V at ss, 0.735 V at ff) with tracking enabled;
- ramps the temperature linearly from 0 to 100 °C over the run;
- steps the supply by 35 mV over 10 ns toward the far end of its range (down at tt and ff, up at ss), starting
  as the first delay event that ends after the middle of the run ends (at three quarters of the run if none
  does);
- assumes 0.6 ps rms jitter on every sampling instant and 2 mV rms input noise, on top of the kT/C noise.

The step is placed just after a delay event so that the strobe carries the whole shift for at least one
TRACK_INTERVAL before a probe can see it. Every register keeps its reset value, so tracking makes an event
every TRACK_INTERVAL words as in the product (4,096 at reset), and the run prints the value it reads back.

The ramp is compressed. 100 °C in 64 µs is 1.6 °C/µs, far faster than any die or package heats, so the run
holds the tracking to a harder drift than it meets in use. The run prints the worst drift between two delay
events over every lane and pair of events, in picoseconds from strobe_temp_ps_per_c at the lane's code and in
delay steps at that code, and the drift that the ramp makes in one TRACK_INTERVAL, in °C and in picoseconds at
the worst of the codes that the bits held when tracking began.

The run prints these figures as name = value, and scripts/model.py adds the totals over the 16 bits.

==========================  ===================================================================================
Figure                      Meaning
==========================  ===================================================================================
track_errors                bit errors in user words delivered during tracking, against the bits sent
track_bits                  user bits compared during tracking
strobe_margin_ui            smallest strobe margin of the shadow samplers over every bit and the whole run
strobe_margin_ps            the same in picoseconds
worst_bit                   the bit with that margin
worst_side_right            1 when that margin is to the right (later) edge
probe_errors, probe_bits    errors and bits of the words delivered during probe bursts
skipped_bits                bits of words neither user nor probe (idle gaps, pattern changes)
shadow_bits                 bits swept by the shadow samplers
lanes_unlocked              bits whose checker found no latency (each later word counts 32 errors)
data_rate_gbps              8 bits per period of bit 0's rx_clk2g during tracking
jitter_ps_rms               jitter assumed
noise_mv_rms                input noise assumed
offset_sigma_mv             sigma of the drawn sampler offsets
delay_code ... trims        bit 0's trained codes as the logic reports them
train_words                 word_clk cycles from START to the end of training
track_interval_words        TRACK_INTERVAL read back after training
track_us, step_at_us        length of the tracking run, start of the supply step within it
track_events, delay_events  tracking events, and those that moved the strobe to probe
words_per_delay_event       mean spacing of the delay events
ramp_drift_per_event_ps     worst strobe drift of the ramp between two delay events
ramp_drift_per_event_steps  the same in delay steps
ramp_c_per_interval         temperature change of the ramp over one TRACK_INTERVAL
ramp_ps_per_interval        strobe drift of the ramp over one TRACK_INTERVAL, worst over the bits' codes
probe_share_pct             probe bits over every bit delivered during tracking (user, probe and other)
bitN_*                      per bit: user_bits, errors, probe_bits, probe_errors, other_bits, shadow_bits,
                            unlocked, left_ps and right_ps (its margins), left_at_us and right_at_us (when)
errors_18g, bits_18g        track_errors and track_bits of the 18 Gb/s run
strobe_margin_18g_ui        strobe_margin_ui of the 18 Gb/s run, when it trained
probe_bits_18g              probe_bits of the 18 Gb/s run
probe_share_18g_pct         probe_share_pct of the 18 Gb/s run
train_fail_18g              1 when training failed at 18 Gb/s
measure_cpu_s, build_cpu_s  CPU seconds of the parameter measurement and the Verilator build
track_cpu_s                 CPU seconds of the 16 Gb/s run
track_18g_cpu_s, cpu_s      CPU seconds of the 18 Gb/s run, and of the whole bench
==========================  ===================================================================================

The bench then makes the same run at 18 Gb/s (+rate_gbps=18). The UI becomes 55.6 ps, the forwarded clock
9 GHz and word_clk 562.5 MHz, and each measured pulse is remade for the shorter bit from the step response,
the sum of the measured pulses one UI apart, since the channel sum already takes the driver and channel as
linear. The clock path, the sampler and ref_dac keep their measured values. The run is made with
+count_failed, so a training that fails at that rate does not end it. The logic then keeps the codes that
training left, and the model counts the bits delivered on them against the bits sent, a bit whose latency is
never found with 32 errors a word. errors_18g and bits_18g are printed in either case, train_fail_18g says which,
and strobe_margin_18g_ui is printed only after a training that passed, since bits that never locked have no
swept window.

Lane 0 (or the lane given by +trace_lane) writes its mean strobe and window edges after every 1024 shadow bits
to model_track.txt in $SIGNOFF_DIR, from which scripts/plot_track.py draws doc/model_track_ss.png.

Results
-------

The figures below are model estimates, not measurements of the transistor schematic. Each comes from one run
of ``signoff sim signoff/dq_slice.toml model --corner C --out build/final2_tt`` (tt), ``build/final2_ss`` (ss)
and ``build/final_ff`` (ff), on the model files, the logic RTL of the single training engine and the parameter
set measured in that run, with 0.6 ps rms jitter and 2 mV rms input noise besides the sampler's kT/C noise.
Bits are counted over the 16 bits, and the margin is the smallest over every bit and the whole run, supply step
included.

==============================  ===================  ===================  ===================
Figure                          tt                   ss                   ff
==============================  ===================  ===================  ===================
track_errors                    0                    0                    0
track_bits                      15,992,320           16,013,312           15,964,160
probe_bits                      410,112              389,120              438,272
probe_share_pct                 2.50                 2.37                 2.67
strobe_margin_ui                0.148                0.102                0.133
strobe margin, worst bit        9.28 ps, bit 15      6.35 ps, bit 8       8.30 ps, bit 4
                                right edge           left edge            right edge
data_rate_gbps                  16.0                 16.0                 16.0
delay events, words apart       3, 8,185             3, 8,175             3, 8,187
ramp drift between events       5.14 ps, 2.81 steps  4.63 ps, 1.98 steps  4.41 ps, 3.05 steps
ramp over one TRACK_INTERVAL    25.6 °C, 5.14 ps     25.6 °C, 4.77 ps     25.6 °C, 4.41 ps
supply step starts at           33.18 µs             33.16 µs             33.24 µs
bit 0 delay, hi and lo codes    39, 82, 58           25, 94, 70           20, 80, 56
bit 0 codes per UI              28                   26                   36
training                        29,868 words         30,851 words         32,646 words
errors_18g, bits_18g            0, 16,014,336        0, 16,021,504        0, 15,994,368
strobe_margin_18g_ui            0.039                −0.008               0.055
probe_share_18g_pct             2.37                 2.32                 2.49
==============================  ===================  ===================  ===================

Every row of the model, model_strobe_margin included, is met at every corner, and both stretch rows at 18 Gb/s
are met at every corner too.

TRACK_INTERVAL resets to 8,192 words, so the 64 µs run holds only three tracking events, and the compressed
ramp moves the strobe by about two to three delay steps between two of them, while an event moves it by one
code unless a probe fails. The strobe therefore lags the ramp. Bit 0's strobe lies up to 13.7 ps (tt),
9.8 ps (ss) and 14.7 ps (ff) from the centre of its error-free window, averaged over 1024 bits, and the margin
holds with that window about 43 ps wide. At ss the worst margin comes just after the supply step,
which moves the strobe earlier by about 12 ps. The ramp is far faster than any die heats, so the lag says
nothing of the part in use, but the bench cannot show that tracking follows a slow drift.

The run's probe share is taken over the whole run, which holds three events in 3.9 intervals, so it reads
lower than the 3.68 % that the logic testbench counts over three whole intervals at the same reset values.

At 18 Gb/s every corner trains and delivers every user bit without error. The shadow samplers leave
2.2 ps (tt) and 3.0 ps (ff) of margin, and at ss they find an input within the sampler's sensitivity at the
strobe itself (−0.008 UI), which they count as an error although the sampler decided it correctly.

Earlier states of the single engine gave these 16 Gb/s margins on the same bench: 0.148 UI at tt with
TRACK_INTERVAL 4,096 and the first form of the engine, and 0.102 and 0.133 UI at ss and ff with TRACK_INTERVAL
4,096 and delay probes from a per-bit probe register. Their probe shares were 8.61, 6.11 and 6.83 %.

CPU
~~~

The bench took these CPU seconds, with other runs sharing the machine:

==================================  =====  =====  =====
Part                                tt     ss     ff
==================================  =====  =====  =====
block measurement (ngspice)         616    556    543
Verilator build                     130    109    124
16 Gb/s run                         234    211    241
18 Gb/s run                         225    185    239
whole bench                         1204   1061   1147
==================================  =====  =====  =====

The plan's budget is 300 CPU seconds a corner, so the bench misses it, mostly in the block measurement. Both
runs take about twice as long as with the first logic, because the training of the single engine takes about
30,000 words against 20,000 and the 18 Gb/s run now trains at every corner. The build and the run were cut as
follows, each pair timed back to back on the same sources unless stated:

- The build runs Verilator at ``-O2`` with ``--x-assign fast`` and compiles the fast files at ``-O1`` and the
  slow ones at ``-O0``: 110 CPU seconds against 144 with ``-O2`` throughout. Compiling everything at ``-O0``
  builds in 58 seconds but runs nine times slower, and ``-fno-inline`` saves nothing.
- The lanes wake on every second ck0 edge instead of on every sample: a 3,000-word tt run took 32 CPU seconds
  against 49 before.
- The channel keeps each grid row's table offsets, and a lane that writes no trace sweeps only the offsets that
  can still lower its worst margin: 110 against 144 CPU seconds for the 32,000-word tt run of the first logic,
  with the same figures.
- Sweeping only every third bit (+shadow_every=3) cut a 16,000-word tt run of the model binary from 85 to 46
  CPU seconds but read the margin 2.0 ps wider (10.25 against 8.30 ps), so the bench sweeps every bit.

doc/model_track_ss.png shows bit 0's strobe and window edges over the ss run.
