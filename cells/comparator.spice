.subckt comparator vdd vss inp inn clk out

* clock phases
* All pfets are at l=0.35 or longer, since an off pfet at l=0.15 leaks
* about 20 nA per um in the fast corner at 70 C.
xckbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ck1 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck1p ck1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckdn ckd ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckdp ckd ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input sampling
* The gates are sampled on ckb and left floating through the decision, which
* starts two gate delays later on ckd. The kickback charge then stays on the
* two matched gate nodes instead of reaching drivers of unequal impedance.
* minimum size for little charge injection
xswp gp ckb inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn gn ckb inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the gates against bootstrap from the tail
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail, narrow so that the input pair stays saturated at high supply
xtail tail ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, area set by offset
xinp pa gp tail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinn pb gn tail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* latch
xlpa xa xb pa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpb xb xa pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low threshold to start regeneration within 1.4 V
xlna xa xb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb xb xa vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while clk is low
xrpa pa ckd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrpb pb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxa xa ckd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxb xb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense inverters
* The trip point is set high so that both latch nodes sitting near
* metastability assert neither input of the set-reset latch.
xsan sa xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap sa xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn sb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp sb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set-reset latch
xqp1 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp2 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn1 q sb nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 nq qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnp1 qn sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnp2 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnn1 qn sa nqn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnn2 nqn q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
xon out qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop out qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
