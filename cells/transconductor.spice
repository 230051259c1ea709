.subckt transconductor vdd vss inp inn out o1 ib vbn vcn vcp

* bias, 2 uA in, 1 uA in each branch; vbn, vcn, vcp and ib also bias the followers of the pair
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=8 ad=0.774 as=0.774 pd=5.92 ps=5.92
xmbc vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; same type as xm5, keeps f1 60 to 70 mV above the sink saturation voltage at every corner
xmcp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; s7 only 40 mV above the mirror saturation voltage at ss, which leaves room for h

* input pair, folded into the nmos sinks
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1 f1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 ; weak inversion
xm2 f2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=41 l=8 ad=11.89 as=11.89 pd=82.58 ps=82.58 ; about 2 uA left for each output branch at tt
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=41 l=8 ad=11.89 as=11.89 pd=82.58 ps=82.58

* output branches
* xm6 and xm10 are regulated by the boosters, xm5 and xm9 sit on the fixed bias
xm5 o1 vcn f1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 out gn f2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide for a low saturation voltage, h goes down to 0.40 V at ff
xm7 s7 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm8 s8 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm9 o1 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm10 out gp s8 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; wide for a low saturation voltage, h goes up to 1.1 V at ss

* n booster, holds f2 at f1
* a pmos pair because f2 sits near 0.2 V; the output mirrors leave gn free to swing
xna tn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 na f1 tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 nb f2 tn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 na na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long mirrors, drain-voltage mismatch in the booster is input offset of the amplifier
xn4 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 gn na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 nc nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 nc nc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 gn nc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p booster, holds s8 at s7
xpa tp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=8 ad=0.194 as=0.194 pd=1.92 ps=1.92
xp1 pa s7 tp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; standard threshold, an lvt pair is left with about 50 mV across it at ss
xp2 pb s8 tp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 gp pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 pc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 pc pc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 gp pc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends transconductor
