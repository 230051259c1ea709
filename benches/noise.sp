* dynamic range estimate from .noise with sampled kt/c folding
* ngspice has no periodic noise analysis, so a memory is rebuilt around the cells in its sampling
* phase, with a copy from a holding memory into its node: the noise on its hold capacitor,
* integrated over all frequencies, is taken as sampled once a period, turned into a current by the
* unit device conductance, and carried to the output by noise.tcl
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vvx vx 0 0.169 ac 1
vvg vg 0 1.2
i1 b1 0 2u
i2 b2 0 2u

* holding memory, unity-gain follower of its own hold node
xh vdd 0 vx vx vx vh hi lo vh b2 mota
xhc vh vg hc 0 sky130_fd_pr__nfet_01v8 w=5.6 l=10 ad=1.62 as=1.62 pd=11.78 ps=11.78
xhs hc vdd n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhw vh 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* sampling memory, its hold switch closed
xs vdd 0 vx n vx v lo hi v b1 mota
xsw n vdd ni 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi ni vg v 0 sky130_fd_pr__nfet_01v8 w=5.6 l=10 ad=1.62 as=1.62 pd=11.78 ps=11.78
xtr v hi h 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch h 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* conductance of a unit device at vx, for the conversion of held voltage to current
bgp gp 0 v=v(vx)+1m
bgm gm 0 v=v(vx)-1m
xgp gp vg gpx 0 sky130_fd_pr__nfet_01v8 w=5.6 l=10 ad=1.62 as=1.62 pd=11.78 ps=11.78
xgm gm vg gmx 0 sky130_fd_pr__nfet_01v8 w=5.6 l=10 ad=1.62 as=1.62 pd=11.78 ps=11.78
vgp gpx vx 0
vgm gmx vx 0

.options klu=0
.control
op
let g = (i(vgp) - i(vgm)) / 2m
let g_us = g * 1e6
echo "g_us = $&g_us"
set conductance = $&g
noise v(h) vvx dec 20 1 1g
setplot noise2
* onoise_total is the rms value, so it is squared here
let sampled = onoise_total * onoise_total * $conductance * $conductance
let memory_na = sqrt(sampled) * 1e9
echo "memory_na = $&memory_na"
* every memory and the stage that reads iout sample the same circuit
echo "s1var=$&sampled s1var=$&sampled s2var=$&sampled s2var=$&sampled outvar=$&sampled" > variances.txt
.endc
