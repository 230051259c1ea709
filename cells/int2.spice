.subckt int2 sum fbk vxb vg ib zero phi1 phi1e phi2 tst on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd vss

* phase gating
xti tst tstb vdd vss inverter

* a2 samples in phase 2, clocked opposite to a1, and b2 samples in phase 1 what a2 delivers
xm sum va2 vb2 ha2 hb2 vxb vg ib zero phi2 phi1e vdd vss pair

* resonator feedback ladder on b2 while it samples, into a1 in phase 1
xfb vb2 ofb vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsfba ofb tstb ofq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfbb ofq phi1 fbk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfbc ofb phi2 vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfbd ofb tst vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load
xwsum sum vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends int2
