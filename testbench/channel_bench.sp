DQ channel insertion loss and far-end crosstalk at 8 GHz, 50 ohm ports
.include channel.sp
.include dram_pad.sp

.subckt padded_channel d_dq d_n1 d_n2 c_dq c_n1 c_n2
x1 d_dq d_n1 d_n2 c_dq c_n1 c_n2 channel
x2 d_dq dram_pad
x3 d_n1 dram_pad
x4 d_n2 dram_pad
x5 c_dq dram_pad
x6 c_n1 dram_pad
x7 c_n2 dram_pad
.ends

* one copy of the channel for each driven line, so each transfer is measured alone
* every source is 2 V behind 50 ohm, so a matched far end reads S21 directly

* dq driven
vdq src_dq 0 dc 0 ac 2
r1 src_dq dq_d_dq 50
r2 dq_d_n1 0 50
r3 dq_d_n2 0 50
x1 dq_d_dq dq_d_n1 dq_d_n2 dq_c_dq dq_c_n1 dq_c_n2 padded_channel
r4 dq_c_dq 0 50
r5 dq_c_n1 0 50
r6 dq_c_n2 0 50

* n1 driven
vn1 src_n1 0 dc 0 ac 2
r11 src_n1 n1_d_n1 50
r12 n1_d_dq 0 50
r13 n1_d_n2 0 50
x11 n1_d_dq n1_d_n1 n1_d_n2 n1_c_dq n1_c_n1 n1_c_n2 padded_channel
r14 n1_c_dq 0 50
r15 n1_c_n1 0 50
r16 n1_c_n2 0 50

* n2 driven
vn2 src_n2 0 dc 0 ac 2
r21 src_n2 n2_d_n2 50
r22 n2_d_dq 0 50
r23 n2_d_n1 0 50
x21 n2_d_dq n2_d_n1 n2_d_n2 n2_c_dq n2_c_n1 n2_c_n2 padded_channel
r24 n2_c_dq 0 50
r25 n2_c_n1 0 50
r26 n2_c_n2 0 50

.ac lin 400 50meg 20g

* the crosstalk adds both magnitudes, which a dot measure can't, so both figures are measured here
.control
run
let loss = -db(v(dq_c_dq))
let fext = db(mag(v(n1_c_dq)) + mag(v(n2_c_dq)))
meas ac loss_8g_db find loss at=8g
meas ac fext_8g_db find fext at=8g
.endc

.end
