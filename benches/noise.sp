* dynamic range estimate from .noise with sampled kt/c folding
* ngspice has no periodic noise analysis, so each of the four memories is rebuilt in its sampling
* phase with the copy of the holding memory and the ladders that deliver into its node: the noise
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

* memory in its sampling phase, held at vx by the sampling amplifier; the loop can be broken
* at the amplifier input for the feedback factor
.subckt sampler n h v vx vg ib inj vbn vcn vcp vdd vss
xota vdd vss vx nl out ib vbn vcn vcp mota
xsn n vdd sin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
lbreak sin nl 1e-9
cinj inj nl 1
xso out vdd v vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw n vdd ni vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi ni vg v vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xtr v vdd h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch h vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xwv v vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sampler

* memory in its hold phase, its hold node frozen near vx (1 Gohm holds it against junction
* leakage), followed by the hold amplifier, its copy
* delivering into a sampling node
.subckt holder target vx vg ib vbn vcn vcp vdd vss
xota vdd vss hin fb out ib vbn vcn vcp fota
xsi h vdd hin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf v vdd fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso out vdd v vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
rfreeze h vx 1e9 noisy=0
xch h vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xwv v vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcp v vg c vss sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcs c vdd target vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends holder

* ladder at code 31 into a sampling node through its steering switch
.subckt delivery top target vx vg vdd vss
xl top out vx vg vg vg vg vg vss vss vss vss vss vg vss divider
xst out vdd target vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends delivery

* a1: copy of b1, input ladder behind its shunt of ten units, resonator feedback ladder
xsa1 na1 ha1 va1 vx vg ib0 inj bn0 cn0 cp0 vdd 0 sampler
xha1 na1 vx vg ib0 bn0 cn0 cp0 vdd 0 holder
xina1 ina1 na1 vx vg vdd 0 delivery
xsha1 ina1 vg vx 0 sky130_fd_pr__nfet_01v8 w=12.5 l=10.45 ad=3.63 as=3.63 pd=25.58 ps=25.58
xfba1 vx na1 vx vg vdd 0 delivery

* b1: copy of a1, damping from its own output through a series unit
xsb1 nb1 hb1 vb1 vx vg ib2 inj bn2 cn2 cp2 vdd 0 sampler
xhb1 nb1 vx vg ib2 bn2 cn2 cp2 vdd 0 holder
xdsb1 vb1 vg dtop 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdpb1 dtop nb1 vx vg vdd 0 delivery

* a2: copy of b2, forward ladder
xsa2 na2 ha2 va2 vx vg ib4 inj bn4 cn4 cp4 vdd 0 sampler
xha2 na2 vx vg ib4 bn4 cn4 cp4 vdd 0 holder
xfwa2 vx na2 vx vg vdd 0 delivery

* b2: copy of a2
xsb2 nb2 hb2 vb2 vx vg ib6 inj bn6 cn6 cp6 vdd 0 sampler
xhb2 nb2 vx vg ib6 bn6 cn6 cp6 vdd 0 holder

* conductance of the memory device at vx
bgp gp 0 v=v(vx)+1m
bgm gm 0 v=v(vx)-1m
xgp gp vg gpx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xgm gm vg gmx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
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
