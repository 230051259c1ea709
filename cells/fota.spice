.subckt fota vdd vss inp inn out ib vbn vcn vcp

* bias from the sampling amplifier of the pair: ib is its pmos diode, vbn, vcn and vcp its
* sink, cascode and mirror gates, so the two amplifiers share one set of bias branches

* input pair, folded into the nmos sinks
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6 uA tail
* the pair sits in its own well on the tail, so its gates keep their charge when inp moves
* from one hold capacitor to the other
xm1 f1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; long, the tail moves with the held state and a short pair turns that into an error in proportion to it
xm2 f2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA in strong inversion, so that its noise falls below the input pair's
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 o1 vcn f1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long, o1 and ng sit 0.4 to 0.8 V apart and the difference must not reach f1 and f2
xm6 ng vcn f2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wide-swing pmos mirror
xm7 s7 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; l=4 lowers o1, which leaves xm9 enough drain voltage at ff_hot
xm8 s8 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm9 o1 vcp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm10 ng vcp s8 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* class-a output, the pmos source mirrors the bias diode
* a floating class-ab control needs two gate-source voltages below vdd, which ss at 1.4 V and 0 C does not leave
xm11 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 12 uA, sources two copies and a ladder at full scale
xm12 out ng vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; weak inversion, stays saturated down to 0.1 V

* miller compensation
xcm ng cz sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xrz cz out vss sky130_fd_pr__res_high_po w=1 l=24

.ends fota
