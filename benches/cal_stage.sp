* transimpedance stage of the calibration at rest, its output against vx at the strobes
* the stage is wired as in the channel with cal_en high, a1's output copy on io with its held
* node at vx, and the comparator's inputs idle on co and vx
.include blocks.spice
.include clocks.spice
.include zero.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias and vx buffer, as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib4 ota
xload0 ib0 ib0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwvx vx 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* io with a1's output copy, the output switch open and the calibration switch closed
xcout vx vg io 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xso io lo vx 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsc io hi sc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage, auto-zeroed in phase 1
xsp ib5 hi ibc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal vdd 0 vx qc co ibc ota
xrcal co sc 0 sky130_fd_pr__res_high_po w=0.35 l=401
xcaz qc sc sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xsaz1 qc phi1 co 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaz2 sc phi1 vx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp vdd 0 co vx lo out comparator

.control
tran 20n 7.8u
let stage = v(co) - v(vx)
linearize stage
set wr_singlescale
set wr_vecnames
wrdata stage.txt stage
.endc

.end
