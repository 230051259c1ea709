.subckt memory n v h vg track vdd vss

* input device, one unit of the mirror
* the always-on switch copies the drop of the steering switch in front of every copy device
xsmi n vdd ni vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the input device and every copy are five fingers of a ladder unit's width, so that k is set by
* the lengths in one model bin at every corner
* the units are 1.5 % longer than 10/(5 k), because the drop across xsmi enters the memory device
* and not the ladders
xmi ni vg v vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; imax 12.4 uA at vg

* track, opens before the sampling amplifier lets go of v
xsvh v track h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps its pole with ch above 20 MHz

* hold capacitor, 20 pF, because the output pole of the sampling amplifier must stay
* above its crossing with ch as its load
xch h vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire load
xwv v vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends memory

.subckt pair na va ha nb vb hb vxb vg ib sa sb ta tb qa qb vdd vss

* one sampling and one hold amplifier serve both memories, so each amplifier's offset
* enters the a-to-b and the b-to-a transfer with opposite signs and cancels every period
xa na va ha vg ta vdd vss memory
xb nb vb hb vg tb vdd vss memory

* sampling amplifier, holds the node of the sampling memory at vxb
xs vdd vss vxb sin sout ib vbn vcn vcp mota
xsna na sa sin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnb nb sb sin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoa sout sa va vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsob sout sb vb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold amplifier, a follower of the held memory's capacitor, sensing v behind its output switch
xh vdd vss hin hfb hout ib vbn vcn vcp fota
xhia ha qa hin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhib hb qb hin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhfa va qa hfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhfb vb qb hfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhoa hout qa va vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; carries two copies and a ladder
xhob hout qb vb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pair

.subckt steer in target dump on off vss
xst in on target vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 150 ohm, matched by the input switch of each memory
xsd in off dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends steer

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

.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends inverter

.subckt int1 in sum fwd iout vxb vg ib phi1 phi1e phi2 tst on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd vss

* phase gating
xd2 phi2 phi2d vdd vss delay
xti tst tstb vdd vss inverter

* a1 samples in phase 1 and holds the state, b1 samples a1 in phase 2 and gives it back in phase 1
xm sum va1 ha1 nb1 vb1 hb1 vxb vg ib phi1 phi2d phi1e phi2 phi2 phi1 vdd vss pair

* a1 copies: to b1, to the output
* a copy floats outside its target phase, so the amplifier carries no dumped current
xcab va1 vg oab vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsab oab phi2 nb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcout va1 vg iout vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08

* b1 copy into a1
xcba vb1 vg oba vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsba oba phi1 sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* forward ladder on a1, into a2 in phase 2
xfw va1 ofw vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsfw ofw fwd vxb phi2 phi1 vss steer

* input ladder with its shunt of ten units, into a1 in phase 1
* the ladder takes 1/11 of iin, which sets the input coefficient a = 0.468 for unity gain at 8 kHz
xin in oin vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsin oin sum vxb phi1 phi2 vss steer
xsh1 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh2 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh3 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh4 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh5 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh6 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh7 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh8 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh9 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh10 in vg vxb vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08

* damping on b1 own node, a series unit halves the ladder
xdsr vb1 vg dtop vss sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdp dtop odp vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsdpa odp tstb odq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpb odq phi2 nb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpc odp phi1 vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpd odp tst vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
xwsum sum vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwnb1 nb1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends int1

.subckt int2 sum fbk vxb vg ib phi1 phi1e phi2 tst on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd vss

* phase gating
xd2 phi2 phi2d vdd vss delay
xti tst tstb vdd vss inverter

* a2 samples in phase 2, clocked opposite to a1, and b2 tracks a2 in phase 1
xm sum va2 ha2 nb2 vb2 hb2 vxb vg ib phi2d phi1 phi2 phi1e phi1 phi2 vdd vss pair

* a2 copy into b2
xcab va2 vg oab vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsab oab phi1 nb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* b2 copy into a2
xcba vb2 vg oba vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsba oba phi2 sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* resonator feedback ladder on b2 while it tracks, into a1 in phase 1
xfb vb2 ofb vxb on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vss divider
xsfba ofb tstb ofq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfbb ofq phi1 fbk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfbc ofb phi2 vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfbd ofb tst vxb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
xwsum sum vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwnb2 nb2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends int2
