.subckt ota vdd vss inp inn out ib

* bias, 2 uA in
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=4 ad=1.86 as=1.86 pd=13.38 ps=13.38
xmbc vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; puts the sinks at about 0.3 V
xmcp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.93 as=0.93 pd=6.98 ps=6.98
xmdp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; about vdd - 1 V, keeps both mirror devices saturated

* input pair, folded into the nmos sinks
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6 uA tail
xm1 f1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; weak inversion, gm and offset
xm2 f2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 uA, wide for a low saturation voltage
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 o1 vcn f1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 ng vcn f2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wide-swing pmos mirror
xm7 s7 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8 s8 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm9 o1 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm10 ng vcp s8 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* class-a output, the pmos source mirrors the bias diode
* a floating class-ab control needs two gate-source voltages below vdd, which ss at 1.4 V and 0 C does not leave
xm11 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA
xm12 out ng vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; weak inversion, stays saturated down to 0.1 V

* miller compensation
xcm ng cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz cz out vss sky130_fd_pr__res_high_po w=1 l=24

.ends ota
