.subckt nor2 a b out vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb out b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nor2
