.subckt int1 in sum fwd iout vxb vg ib zero phi1 phi1e phi2 tst on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd vss

* phase gating
xd2 phi2 phi2d vdd vss delay
xti tst tstb vdd vss inverter

* a1 samples in phase 1 and holds the state, b1 samples in phase 2 what a1 delivers
* a1's hold node is let go of on phi1e, before the phase-1 inputs are steered away
xm sum va1 vb1 ha1 hb1 vxb vg ib zero phi1e phi2 vdd vss pair

* output copy of a1
xco1 iout vg va1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xco2 iout vg va1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xco3 iout vg va1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xco4 iout vg va1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xco5 iout vg va1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xco6 iout vg va1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08

* forward ladder on a1, into a2 in phase 2
* it is steered in on the delayed phase 2, so a2's hold node is let go of first
xfw va1 ofw vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsfw ofw fwd vxb phi2d phi1 vss steer

* input ladder with its shunt of ten units, into a1 in phase 1
* the ladder takes 1/11 of iin, which sets the input coefficient a = 0.468 for unity gain at 8 kHz
xin in oin vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsin oin sum vxb phi1 phi2 vss steer
xsh1 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh2 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh3 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh4 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh5 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh6 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh7 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh8 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh9 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh10 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

* damping on b1's own terminal into the node while b1 samples, a series unit halves the ladder
xdsr vb1 vg dtop vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdp dtop odp vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsdpa odp tstb odq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpb odq phi2d sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpc odp phi1 vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpd odp tst vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load
xwsum sum vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends int1
