* a testbench part with no process corner, so nothing here is scaled by rfac or cfac

* one 1.8 ps section of three lines, n1 dq n2
* skin effect is the rs||ls branch and dielectric loss the rd-cd shunt; c is each line's total capacitance
* the outer lines couple at a quarter of k, because they are two pitches apart
.subckt channel_rlgc a1 a2 a3 b1 b2 b3 l=80p c=40f cm=1f r=10m rs=0.33 ls=13p cd=2.4f rd=5.5k k=0.025
r1 a1 s1 {r}
l1 s1 t1 {l}
rs1 t1 b1 {rs}
ls1 t1 b1 {ls}
c1 b1 0 {c-cm}
rd1 b1 d1 {rd}
cd1 d1 0 {cd}
r2 a2 s2 {r}
l2 s2 t2 {l}
rs2 t2 b2 {rs}
ls2 t2 b2 {ls}
c2 b2 0 {c-2*cm}
rd2 b2 d2 {rd}
cd2 d2 0 {cd}
r3 a3 s3 {r}
l3 s3 t3 {l}
rs3 t3 b3 {rs}
ls3 t3 b3 {ls}
c3 b3 0 {c-cm}
rd3 b3 d3 {rd}
cd3 d3 0 {cd}
cm12 b1 b2 {cm}
cm23 b2 b3 {cm}
k12 l1 l2 {k}
k23 l2 l3 {k}
k13 l1 l3 {k/4}
.ends

* dram package, 20 sections, 36 ps
.subckt channel_dram_package_section a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 b1 b2 b3 channel_rlgc l=75p c=42.5f cm=1.7f r=30m rs=0.38 ls=15p cd=2.5f rd=5.3k k=0.05
.ends

.subckt channel_dram_package_x10 a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 m1_1 m1_2 m1_3 channel_dram_package_section
x2 m1_1 m1_2 m1_3 m2_1 m2_2 m2_3 channel_dram_package_section
x3 m2_1 m2_2 m2_3 m3_1 m3_2 m3_3 channel_dram_package_section
x4 m3_1 m3_2 m3_3 m4_1 m4_2 m4_3 channel_dram_package_section
x5 m4_1 m4_2 m4_3 m5_1 m5_2 m5_3 channel_dram_package_section
x6 m5_1 m5_2 m5_3 m6_1 m6_2 m6_3 channel_dram_package_section
x7 m6_1 m6_2 m6_3 m7_1 m7_2 m7_3 channel_dram_package_section
x8 m7_1 m7_2 m7_3 m8_1 m8_2 m8_3 channel_dram_package_section
x9 m8_1 m8_2 m8_3 m9_1 m9_2 m9_3 channel_dram_package_section
x10 m9_1 m9_2 m9_3 b1 b2 b3 channel_dram_package_section
.ends

.subckt channel_dram_package a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 n1_1 n1_2 n1_3 channel_dram_package_x10
x2 n1_1 n1_2 n1_3 b1 b2 b3 channel_dram_package_x10
.ends

* board, 110 sections, 198 ps
.subckt channel_board_section a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 b1 b2 b3 channel_rlgc l=80p c=40f cm=1f r=10m rs=0.33 ls=13p cd=2.4f rd=5.5k k=0.025
.ends

.subckt channel_board_x10 a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 m1_1 m1_2 m1_3 channel_board_section
x2 m1_1 m1_2 m1_3 m2_1 m2_2 m2_3 channel_board_section
x3 m2_1 m2_2 m2_3 m3_1 m3_2 m3_3 channel_board_section
x4 m3_1 m3_2 m3_3 m4_1 m4_2 m4_3 channel_board_section
x5 m4_1 m4_2 m4_3 m5_1 m5_2 m5_3 channel_board_section
x6 m5_1 m5_2 m5_3 m6_1 m6_2 m6_3 channel_board_section
x7 m6_1 m6_2 m6_3 m7_1 m7_2 m7_3 channel_board_section
x8 m7_1 m7_2 m7_3 m8_1 m8_2 m8_3 channel_board_section
x9 m8_1 m8_2 m8_3 m9_1 m9_2 m9_3 channel_board_section
x10 m9_1 m9_2 m9_3 b1 b2 b3 channel_board_section
.ends

.subckt channel_board a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 n1_1 n1_2 n1_3 channel_board_x10
x2 n1_1 n1_2 n1_3 n2_1 n2_2 n2_3 channel_board_x10
x3 n2_1 n2_2 n2_3 n3_1 n3_2 n3_3 channel_board_x10
x4 n3_1 n3_2 n3_3 n4_1 n4_2 n4_3 channel_board_x10
x5 n4_1 n4_2 n4_3 n5_1 n5_2 n5_3 channel_board_x10
x6 n5_1 n5_2 n5_3 n6_1 n6_2 n6_3 channel_board_x10
x7 n6_1 n6_2 n6_3 n7_1 n7_2 n7_3 channel_board_x10
x8 n7_1 n7_2 n7_3 n8_1 n8_2 n8_3 channel_board_x10
x9 n8_1 n8_2 n8_3 n9_1 n9_2 n9_3 channel_board_x10
x10 n9_1 n9_2 n9_3 n10_1 n10_2 n10_3 channel_board_x10
x11 n10_1 n10_2 n10_3 b1 b2 b3 channel_board_x10
.ends

* controller package, 50 sections, 90 ps
.subckt channel_controller_package_section a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 b1 b2 b3 channel_rlgc l=80p c=40f cm=1.6f r=30m rs=0.38 ls=15p cd=2.4f rd=5.5k k=0.05
.ends

.subckt channel_controller_package_x10 a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 m1_1 m1_2 m1_3 channel_controller_package_section
x2 m1_1 m1_2 m1_3 m2_1 m2_2 m2_3 channel_controller_package_section
x3 m2_1 m2_2 m2_3 m3_1 m3_2 m3_3 channel_controller_package_section
x4 m3_1 m3_2 m3_3 m4_1 m4_2 m4_3 channel_controller_package_section
x5 m4_1 m4_2 m4_3 m5_1 m5_2 m5_3 channel_controller_package_section
x6 m5_1 m5_2 m5_3 m6_1 m6_2 m6_3 channel_controller_package_section
x7 m6_1 m6_2 m6_3 m7_1 m7_2 m7_3 channel_controller_package_section
x8 m7_1 m7_2 m7_3 m8_1 m8_2 m8_3 channel_controller_package_section
x9 m8_1 m8_2 m8_3 m9_1 m9_2 m9_3 channel_controller_package_section
x10 m9_1 m9_2 m9_3 b1 b2 b3 channel_controller_package_section
.ends

.subckt channel_controller_package a1 a2 a3 b1 b2 b3
x1 a1 a2 a3 n1_1 n1_2 n1_3 channel_controller_package_x10
x2 n1_1 n1_2 n1_3 n2_1 n2_2 n2_3 channel_controller_package_x10
x3 n2_1 n2_2 n2_3 n3_1 n3_2 n3_3 channel_controller_package_x10
x4 n3_1 n3_2 n3_3 n4_1 n4_2 n4_3 channel_controller_package_x10
x5 n4_1 n4_2 n4_3 b1 b2 b3 channel_controller_package_x10
.ends

* open via stub at the DRAM package ball, 14 ps at 35 ohm
.subckt channel_via_stub a
r1 a s1 50m
l1 s1 t1 63p
c1 t1 0 51f
r2 t1 s2 50m
l2 s2 t2 63p
c2 t2 0 51f
r3 t2 s3 50m
l3 s3 t3 63p
c3 t3 0 51f
r4 t3 s4 50m
l4 s4 t4 63p
c4 t4 0 51f
r5 t4 s5 50m
l5 s5 t5 63p
c5 t5 0 51f
r6 t5 s6 50m
l6 s6 t6 63p
c6 t6 0 51f
r7 t6 s7 50m
l7 s7 t7 63p
c7 t7 0 51f
r8 t7 s8 50m
l8 s8 t8 63p
c8 t8 0 51f
.ends

.subckt channel d_dq d_n1 d_n2 c_dq c_n1 c_n2
x1 d_n1 d_dq d_n2 ball_n1 ball_dq ball_n2 channel_dram_package
x2 ball_n1 channel_via_stub
x3 ball_dq channel_via_stub
x4 ball_n2 channel_via_stub
x5 ball_n1 ball_dq ball_n2 via_n1 via_dq via_n2 channel_board
x6 via_n1 via_dq via_n2 c_n1 c_dq c_n2 channel_controller_package
.ends
