.subckt pair sum va vb ha hb vxb vg ib zero ta tb vdd vss

* memory devices, both on the summing node, six fingers each as separate instances so that
* every finger draws its own mismatch; 7.5/12 keeps the ladder unit's model bin and gives
* imax near 12 uA at vg
xda1 sum vg va vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xda2 sum vg va vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xda3 sum vg va vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xda4 sum vg va vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xda5 sum vg va vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xda6 sum vg va vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdb1 sum vg vb vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdb2 sum vg vb vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdb3 sum vg vb vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdb4 sum vg vb vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdb5 sum vg vb vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdb6 sum vg vb vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 ad=0.36 as=0.36 pd=3.08 ps=3.08

* one transconductor holds the node at vxb in both phases and drives the hold node of the
* memory that samples, so its offset is the same in the sample that a takes and in the one b takes
xg vdd vss sum vxb out rest ib vbn vcn vcp transconductor

* hold switches, transmission gates because the hold nodes span 0.5 to 1.1 V
* low threshold on both sides, because near 0.65 V at 1.4 V and 0 C standard devices leave
* tens of kilohms in series with the hold capacitor, which slows the loop's last settling
xna ta zero tan vdd vss nor2
xnb tb zero tbn vdd vss nor2
xia tan tap vdd vss inverter
xib tbn tbp vdd vss inverter
xsan out tap ha vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap out tan ha vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbn out tbp hb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp out tbn hb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on the hold side take back the channel charge that each switch leaves there
* as it opens, which grows with the hold node's voltage and so with the state
xdan ha tan ha vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdap ha tap ha vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn hb tbn hb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdbp hb tbp hb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* while neither hold node is driven the output rests on the mirror's own node
* left floating it slews away from the hold node just let go of, and its swing reaches both hold
* nodes through the open switches and the charge it carries reaches the next, in proportion to the state
xng tap tbp gap vdd vss nor2
xig gap gapn vdd vss inverter
xsrn out gap rest vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp out gapn rest vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors, 55 pF, which set the sampled noise and the loop's time constant
xcha ha vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141
xchb hb vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* followers, inside the sampling loop and loaded alike in both phases
xfa ha va ib vdd vss follower
xfb hb vb ib vdd vss follower

* zero state: both hold nodes on the transconductor and both terminals on the node, so the loop
* settles each hold node where its device carries no current
xza va zero sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzb vb zero sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pair
