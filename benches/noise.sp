* dynamic range estimate from .noise with sampled kt/c folding
* ngspice has no periodic noise analysis, so each of the four memories is rebuilt in its sampling
* phase with the holding memory of its pair and the ladders that deliver into its node: the noise
* on its hold capacitor, integrated over all frequencies, is taken as sampled once a period,
* turned into a current by the conductance of the memory device, and carried to the output by noise.tcl
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* bias and vx buffer as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbias2 vdd 0 vg2 vxr2 jb0 vdd vdd vdd vdd vdd vdd vdd bias
xbuf vdd 0 vxr vx vx jb0 ota
xcvx vx 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vinj inj 0 dc 0 ac 1

* memory in its sampling phase: the transconductor drives its hold capacitor through the closed
* switch, the follower drives the device's terminal; the loop can be broken at the transconductor's
* input for the feedback factor. The other memory of the pair holds on the same node: its hold
* capacitor follows the sampling one only at dc (1 Gohm), so both devices sit at the zero state.
.subckt sampler n h v vx vg ib inj vdd vss
xg vdd vss nl vx out rest ib vbn vcn vcp transconductor
lbreak n nl 1e-9
cinj inj nl 1
xsn out vdd h vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp out vss h vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch h vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141
xf h v ib vdd vss follower
xm n vg v vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xfh hh vh ib vdd vss follower
xchh hh vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141
rfreeze hh h 1e9 noisy=0
xmh n vg vh vss sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
.ends sampler

* ladder at code 31 into a sampling node through its steering switch
.subckt delivery top target vx vg vdd vss
xl top out vx vg vg vg vg vg vss vss vss vss vss vg vss divider
xst out vdd target vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends delivery

* a1: input ladder behind its shunt of ten units and resonator feedback ladder into the node,
* output copy and forward ladder on the terminal
xsa1 na1 ha1 va1 vx vg ib0 inj vdd 0 sampler
xina1 ina1 na1 vx vg vdd 0 delivery
xsha1 ina1 vg vx 0 sky130_fd_pr__nfet_01v8 w=12.5 l=10.45 ad=3.63 as=3.63 pd=25.58 ps=25.58
xfba1 vx na1 vx vg vdd 0 delivery
xcoa1 vx vg va1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xfwa1 va1 vx vx vg vdd 0 delivery

* b1: damping from its own terminal through a series unit into the node
xsb1 nb1 hb1 vb1 vx vg ib2 inj vdd 0 sampler
xdsb1 vb1 vg dtop 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdpb1 dtop nb1 vx vg vdd 0 delivery

* a2: forward ladder into the node
xsa2 na2 ha2 va2 vx vg ib4 inj vdd 0 sampler
xfwa2 vx na2 vx vg vdd 0 delivery

* b2: resonator feedback ladder on the terminal
xsb2 nb2 hb2 vb2 vx vg ib6 inj vdd 0 sampler
xfbb2 vb2 vx vx vg vdd 0 delivery

* conductance of the memory device at vx
bgp gp 0 v=v(vx)+1m
bgm gm 0 v=v(vx)-1m
xgp gp vg gpx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xgm gm vg gmx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
vgp gpx vx 0
vgm gmx vx 0

.options klu=0
.control
op
let g = (i(vgp) - i(vgm)) / 2m
let g_us = g * 1e6
echo "g_us = $&g_us"
echo "conductance=$&g" > conductance.txt
let vg_v = v(vg)
let vx_v = v(vx)
echo "vg_v = $&vg_v"
echo "vx_v = $&vx_v"

* feedback factor: with every loop broken at its amplifier input, what reaches the
* memory node of the voltage at the memory output
alter l.xsa1.lbreak = 1e6
alter l.xsb1.lbreak = 1e6
alter l.xsa2.lbreak = 1e6
alter l.xsb2.lbreak = 1e6
ac lin 1 100 100
let beta_a1 = real(v(na1) / v(va1))
let beta_b1 = real(v(nb1) / v(vb1))
let beta_a2 = real(v(na2) / v(va2))
let beta_b2 = real(v(nb2) / v(vb2))
echo "beta_a1 = $&beta_a1"
echo "beta_b1 = $&beta_b1"
echo "beta_a2 = $&beta_a2"
echo "beta_b2 = $&beta_b2"
alter l.xsa1.lbreak = 1e-9
alter l.xsb1.lbreak = 1e-9
alter l.xsa2.lbreak = 1e-9
alter l.xsb2.lbreak = 1e-9
alter c.xsa1.cinj = 1e-18
alter c.xsb1.cinj = 1e-18
alter c.xsa2.cinj = 1e-18
alter c.xsb2.cinj = 1e-18

* sampled noise on each hold capacitor against vx, since a shift of vx moves every
* virtual ground and hold node alike and stores no current
noise v(ha1, vx) vinj dec 20 1 1g 1
print noise2.all > contributions_a1.txt
noise v(hb1, vx) vinj dec 20 1 1g 1
print noise4.all > contributions_b1.txt
noise v(ha2, vx) vinj dec 20 1 1g 1
print noise6.all > contributions_a2.txt
noise v(hb2, vx) vinj dec 20 1 1g 1
print noise8.all > contributions_b2.txt
.endc
