.subckt bias vdd vss vg vx ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7

* reference, n side
* m1 and m2 are self-cascoded like the sinks, which keeps their lower halves at the same small drain voltage
xm1 x1 vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1c vn vn x1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* eight times m1
xm2 x2 vn rtop vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm2c vp vn x2 vss sky130_fd_pr__nfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* reference resistor, about 480k
xr1 rtop r1 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.69 l=99
xr10 r9 vss vss sky130_fd_pr__res_high_po w=0.69 l=99

* reference, p side
* low-threshold devices, because a standard pmos diode leaves too little room at 1.4 V
* m4 returns four times the m2 current, which with the 8:1 pair keeps the loop gain near -12 dB
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* current sinks, 2 uA each
* a standard-threshold consumer diode leaves about 0.15 V here at 1.4 V and 0 C, too little for a cascode
xms0 s0 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc0 ib0 vn s0 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xms1 s1 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1 ib1 vn s1 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xms2 s2 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc2 ib2 vn s2 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xms3 s3 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc3 ib3 vn s3 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xms4 s4 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc4 ib4 vn s4 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xms5 s5 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc5 ib5 vn s5 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xms6 s6 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc6 ib6 vn s6 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xms7 s7 vn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc7 ib7 vn s7 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* gate rail
* 2 uA, wide and long to keep working with 0.14 V across it at 1.4 V and 0 C
xm5 vg vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58
* two stacked diodes near threshold drift with temperature as the threshold does and hold vx flat
xm6 vg vg mid vss sky130_fd_pr__nfet_01v8 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm7 mid mid vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* decoupling, 10 pF
xc1 vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc2 vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc3 vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc4 vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc5 vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vx divider, about 1 uA
* Its gates see vg through a 1 Mohm, 20 pF low-pass. The memory and ladder gates kick vg
* by several mV each phase, in proportion to the states, and vx must not follow, because
* a phase-to-phase step in vx is a gain error in every transfer that samples against it.
xrl vg vgf vss sky130_fd_pr__res_high_po w=0.35 l=1085
xcl vgf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=10
xma vdd vgf vx vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb vx vgf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up
* mpull is gated by vg and turns off once the rail is up, leaving no static current
xmpull start vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clear of the narrowest bin, whose slow-corner parameters were once reported invalid
xmsense start vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminject vp start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
