.subckt trim_dac vdd vss t0 t1 t2 t3 t4 out ib

* bias
* low threshold, like every bias consumer, to leave the sink room at 1.4 V
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit sources
* Each unit is a stack of four w=1.18 l=20 devices and carries 25 nA. Narrow
* units track the bias device poorly, by up to 15 % over the corners at w=0.42.

* bit 0
xu0_0_a u0_0_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu0_0_b u0_0_b ib u0_0_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu0_0_c u0_0_c ib u0_0_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu0_0_d s0 ib u0_0_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94

* bit 1
xu1_0_a u1_0_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu1_0_b u1_0_b ib u1_0_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu1_0_c u1_0_c ib u1_0_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu1_0_d s1 ib u1_0_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu1_1_a u1_1_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu1_1_b u1_1_b ib u1_1_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu1_1_c u1_1_c ib u1_1_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu1_1_d s1 ib u1_1_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94

* bit 2
xu2_0_a u2_0_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_0_b u2_0_b ib u2_0_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_0_c u2_0_c ib u2_0_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_0_d s2 ib u2_0_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_1_a u2_1_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_1_b u2_1_b ib u2_1_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_1_c u2_1_c ib u2_1_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_1_d s2 ib u2_1_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_2_a u2_2_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_2_b u2_2_b ib u2_2_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_2_c u2_2_c ib u2_2_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_2_d s2 ib u2_2_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_3_a u2_3_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_3_b u2_3_b ib u2_3_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_3_c u2_3_c ib u2_3_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu2_3_d s2 ib u2_3_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94

* bit 3
xu3_0_a u3_0_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_0_b u3_0_b ib u3_0_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_0_c u3_0_c ib u3_0_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_0_d s3 ib u3_0_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_1_a u3_1_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_1_b u3_1_b ib u3_1_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_1_c u3_1_c ib u3_1_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_1_d s3 ib u3_1_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_2_a u3_2_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_2_b u3_2_b ib u3_2_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_2_c u3_2_c ib u3_2_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_2_d s3 ib u3_2_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_3_a u3_3_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_3_b u3_3_b ib u3_3_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_3_c u3_3_c ib u3_3_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_3_d s3 ib u3_3_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_4_a u3_4_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_4_b u3_4_b ib u3_4_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_4_c u3_4_c ib u3_4_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_4_d s3 ib u3_4_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_5_a u3_5_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_5_b u3_5_b ib u3_5_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_5_c u3_5_c ib u3_5_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_5_d s3 ib u3_5_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_6_a u3_6_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_6_b u3_6_b ib u3_6_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_6_c u3_6_c ib u3_6_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_6_d s3 ib u3_6_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_7_a u3_7_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_7_b u3_7_b ib u3_7_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_7_c u3_7_c ib u3_7_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu3_7_d s3 ib u3_7_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94

* bit 4
xu4_0_a u4_0_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_0_b u4_0_b ib u4_0_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_0_c u4_0_c ib u4_0_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_0_d s4 ib u4_0_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_1_a u4_1_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_1_b u4_1_b ib u4_1_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_1_c u4_1_c ib u4_1_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_1_d s4 ib u4_1_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_2_a u4_2_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_2_b u4_2_b ib u4_2_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_2_c u4_2_c ib u4_2_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_2_d s4 ib u4_2_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_3_a u4_3_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_3_b u4_3_b ib u4_3_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_3_c u4_3_c ib u4_3_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_3_d s4 ib u4_3_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_4_a u4_4_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_4_b u4_4_b ib u4_4_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_4_c u4_4_c ib u4_4_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_4_d s4 ib u4_4_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_5_a u4_5_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_5_b u4_5_b ib u4_5_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_5_c u4_5_c ib u4_5_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_5_d s4 ib u4_5_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_6_a u4_6_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_6_b u4_6_b ib u4_6_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_6_c u4_6_c ib u4_6_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_6_d s4 ib u4_6_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_7_a u4_7_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_7_b u4_7_b ib u4_7_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_7_c u4_7_c ib u4_7_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_7_d s4 ib u4_7_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_8_a u4_8_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_8_b u4_8_b ib u4_8_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_8_c u4_8_c ib u4_8_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_8_d s4 ib u4_8_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_9_a u4_9_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_9_b u4_9_b ib u4_9_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_9_c u4_9_c ib u4_9_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_9_d s4 ib u4_9_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_10_a u4_10_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_10_b u4_10_b ib u4_10_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_10_c u4_10_c ib u4_10_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_10_d s4 ib u4_10_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_11_a u4_11_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_11_b u4_11_b ib u4_11_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_11_c u4_11_c ib u4_11_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_11_d s4 ib u4_11_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_12_a u4_12_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_12_b u4_12_b ib u4_12_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_12_c u4_12_c ib u4_12_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_12_d s4 ib u4_12_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_13_a u4_13_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_13_b u4_13_b ib u4_13_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_13_c u4_13_c ib u4_13_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_13_d s4 ib u4_13_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_14_a u4_14_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_14_b u4_14_b ib u4_14_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_14_c u4_14_c ib u4_14_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_14_d s4 ib u4_14_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_15_a u4_15_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_15_b u4_15_b ib u4_15_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_15_c u4_15_c ib u4_15_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xu4_15_d s4 ib u4_15_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94

* half step, always in the dump
xuh_a uh_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xuh_b uh_b ib uh_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xuh_c uh_c ib uh_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xuh_d dump ib uh_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94

* steering
* The conducting switch has its gate at vss and serves as the cascode of the
* bit. Its low threshold keeps the bit node near 0.5 V, so the stacks stay
* saturated at 1.4 V. A bit that is off goes to the dump mirror, which pulls
* the same current back out of out. With the half step this gives (code - 16)
* steps of 50 nA.
xon0 out t0n s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff0 dump t0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon1 out t1n s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 dump t1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 out t2n s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff2 dump t2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon3 out t3n s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff3 dump t3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon4 out t4n s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff4 dump t4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code inverters
xinv0n t0n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p t0n t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1n t1n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p t1n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n t2n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p t2n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n t3n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p t3n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4n t4n t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4p t4n t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dump mirror
* The sink sees out at 0.12 to 0.25 V, and the kit's long nfets lose about
* 1 % per 0.1 V of drain voltage. The reference is therefore cascoded to hold
* its drain near 0.15 V instead of a gate-source voltage.
xub_a ub_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xub_b ub_b ib ub_a vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xub_c ub_c ib ub_b vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xub_d vb ib ub_c vdd sky130_fd_pr__pfet_01v8_lvt w=1.18 l=20 ad=0.3422 as=0.3422 pd=2.94 ps=2.94
xcbias vb vb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcasc dump vb dref vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xref dref dump vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsink out dump vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends
