.subckt delay in out vdd vss

* about 25 ns, so that a phase-2 memory is let go of only after its track switch has opened
xp1 d1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 d1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4 out d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn4 out d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends delay
