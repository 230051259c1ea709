.subckt trim_dac vdd vss t0 t1 t2 t3 t4 out ib

* bias, 2 uA in, and the cascode gate
* the diode has the length of the steps, so a step is 1/40 of the bias whatever the corner
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcb vcd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmcd vcd vcd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sixteen steps sunk at out, so code 16 gives zero
xmz0 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz1 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz2 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz3 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz4 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz5 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz6 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz7 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz8 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz9 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz10 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz11 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz12 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz13 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz14 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmz15 vz ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmzd vz vz vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmzs out vz vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, saturated above 0.1 V

* bit 0, 1 step of 50 nA, steered to out or to vss
xu0_0 s0 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc0 c0 vcd s0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso0 out tb0 c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd0 vss t0 c0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 steps of 50 nA, steered to out or to vss
xu1_0 s1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu1_1 s1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc1 c1 vcd s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso1 out tb1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd1 vss t1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, 4 steps of 50 nA, steered to out or to vss
xu2_0 s2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu2_1 s2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu2_2 s2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu2_3 s2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc2 c2 vcd s2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso2 out tb2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsd2 vss t2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, 8 steps of 50 nA, steered to out or to vss
xu3_0 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu3_1 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu3_2 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu3_3 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu3_4 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu3_5 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu3_6 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu3_7 s3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc3 c3 vcd s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso3 out tb3 c3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd3 vss t3 c3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 steps of 50 nA, steered to out or to vss
xu4_0 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_1 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_2 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_3 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_4 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_5 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_6 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_7 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_8 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_9 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_10 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_11 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_12 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_13 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_14 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu4_15 s4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc4 c4 vcd s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xi4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xso4 out tb4 c4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd4 vss t4 c4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trim_dac
