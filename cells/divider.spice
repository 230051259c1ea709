.subckt divider top out dump on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss

* every device is one unit, w=1.25 l=10.45, so the ladder looks like one unit from top
* and (code + 1)/32 of the current leaves at out whatever the gate rail
* the memory devices are five fingers of the unit's width at l=10, so k is the ratio of the
* lengths and the unit must keep the fingers' model bin

* bit 4
xo4a top on4 mo4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo4b mo4 on4 out vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd4a top off4 md4 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd4b md4 off4 dump vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xs4 top vg n3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

* bit 3
xo3a n3 on3 mo3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo3b mo3 on3 out vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd3a n3 off3 md3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd3b md3 off3 dump vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xs3 n3 vg n2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

* bit 2
xo2a n2 on2 mo2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo2b mo2 on2 out vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd2a n2 off2 md2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd2b md2 off2 dump vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xs2 n2 vg n1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

* bit 1
xo1a n1 on1 mo1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo1b mo1 on1 out vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd1a n1 off1 md1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd1b md1 off1 dump vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xs1 n1 vg n0 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

* bit 0
xo0a n0 on0 mo0 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo0b mo0 on0 out vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd0a n0 off0 md0 vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xd0b md0 off0 dump vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

* termination leg, always to out
xta n0 vg pt vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xtb pt vg out vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

.ends divider
