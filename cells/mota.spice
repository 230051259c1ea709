.subckt mota vdd vss inp inn out ib vbn vcn vcp

* bias, 2 uA in; vbn, vcn and vcp also bias the hold amplifier of the pair, which saves
* its 6 uA of bias branches
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmbc vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; puts the sinks at about 0.3 V
xmcp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; about vdd - 1 V, keeps both mirror devices saturated

* input pair, folded into the nmos sinks
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6 uA tail
xm1 f1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; deep weak inversion for gm
xm2 f2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA in strong inversion, so that its noise falls below the input pair's
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 o1 vcn f1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 ng vcn f2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wide-swing pmos mirror
xm7 s7 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8 s8 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm9 o1 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm10 ng vcp s8 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* class-a output, the pmos source mirrors the bias diode
* a floating class-ab control needs two gate-source voltages below vdd, which ss at 1.4 V and 0 C does not leave
xm11 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 24 uA, a memory whose current reverses is sampled through this source, and 12 uA clipped the 8 kHz tone at 70 % of full scale
xm12 out ng vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; weak inversion, stays saturated down to 0.1 V

* miller compensation
xcm ng cz sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xrz cz out vss sky130_fd_pr__res_high_po w=1 l=48

.ends mota
