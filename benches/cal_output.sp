* ladder shares at code 31, the ladder unit against the memory device, the output copy and the
* calibration resistor at one mismatch sample, a short run for the cal bench
* the circuit is that of the model's ladder deck, device for device, so a sample draws the same
* mismatch; the code is held at 31 and only one plus and one minus state are taken
* direct reading
.include blocks.spice
.param tstate=10u tfirst=20u vsig=0.08 isig=3u

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias and vx buffer, as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib0 ota
xload5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwvx vx 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* code 31 from kit buffers
vc0 c0s 0 {vdd}
vc1 c1s 0 {vdd}
vc2 c2s 0 {vdd}
vc3 c3s 0 {vdd}
vc4 c4s 0 {vdd}
xbc0 c0s 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_4
xbc1 c1s 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_4
xbc2 c2s 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_4
xbc3 c3s 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_4
xbc4 c4s 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_4
xcode code0 code1 code2 code3 code4 lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vdd 0 code_drive

* held node, a follower at vx + vsig and vx - vsig in turn
vsig fin vx pulse({vsig} {-vsig} {tfirst+tstate} 10n 10n {tstate-10n} {2*tstate})
xfol vdd 0 fin held held ib1 ota
vtop held tfw 0
vtopd held tdp 0
vtopm held tm 0
vtopc held tc 0
vtopr held tr 0

* memory device of a memory in hold, its node on vx
xmem nm vg tm 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
vmem nm vx 0

* output copy of a1, through the output switch into a virtual ground at vx
xcout tc vg io 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsc io lo vx 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso io hi iout 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtout vdd 0 vx iout too ib7 ota
vaout too rout 0
xrout rout iout 0 sky130_fd_pr__res_high_po w=1 l=55

* forward ladder, through its steering switch into a virtual ground
xfw tfw ofw vx on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg 0 divider
xsfw ofw gfw vx hi lo 0 steer
xwfw gfw 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtfw vdd 0 vx gfw ofa ib2 ota
vafw ofa rfw 0
xrfw rfw gfw 0 sky130_fd_pr__res_high_po w=1 l=55

* damping path, a series unit and a ladder behind two switches in series
xdsr tdp vg dtop 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xdp dtop odp vx on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg 0 divider
xsdpa odp hi odq 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpb odq hi gdp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpc odp lo vx 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpd odp lo vx 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwdp gdp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtdp vdd 0 vx gdp oda ib3 ota
vadp oda rdp 0
xrdp rdp gdp 0 sky130_fd_pr__res_high_po w=1 l=55

* input ladder and its shunt of ten units, driven by a current with 1 Mohm and 1 pF to vx
iin 0 src pulse({isig} {-isig} {tfirst+tstate} 10n 10n {tstate-10n} {2*tstate})
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src in 0
xin in oin vx on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg 0 divider
xsin oin gin vx hi lo 0 steer
xsh1 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh2 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh3 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh4 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh5 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh6 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh7 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh8 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh9 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsh10 in vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xwin gin 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtin vdd 0 vx gin oia ib4 ota
vain oia rin 0
xrin rin gin 0 sky130_fd_pr__res_high_po w=1 l=55

* resistor of the calibration stage across the same swing
xrcal tr vx 0 sky130_fd_pr__res_high_po w=0.35 l=401

* the memory device at the top of its range, its held side on vdd
xsat ns vg vdd 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
vsat ns vx 0

.options method=gear

* every current with the sign that enters its ladder or device or leaves it at out, and the
* code that the buffers present
.control
save vtop#branch vtopm#branch vtopc#branch vtopr#branch held vafw#branch vadp#branch vin#branch vain#branch vsat#branch vg vx vdd code0 code1 code2 code3 code4
tran 20n 40u 0 200n
let top = i(vtop)
let memory = i(vtopm)
let copy = i(vtopc)
let fwd = -i(vafw)
let damp = -i(vadp)
let input = i(vin)
let inout = -i(vain)
let saturation = i(vsat)
let resistor = i(vtopr)
let drive = v(held) - v(vx)
let half = 0.5 * v(vdd)
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half)
meas tran vg_v find v(vg) at=20u
meas tran vx_v find v(vx) at=20u
linearize top memory copy fwd damp input inout saturation resistor drive code
set wr_singlescale
set wr_vecnames
wrdata output.txt top memory copy fwd damp input inout saturation resistor drive code
.endc

.end
