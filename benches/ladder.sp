* divider ratios at codes 0, 11, 15 and 31 under the channel's terminal voltages
* each code is held for two states, the ladder tops at vx + vsig and then at vx - vsig, and the
* input at +isig and then -isig, so that the difference of the two states cancels every offset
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
xload7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwvx vx 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* code 0, 11, 15, 31 from kit buffers
vc0 c0s 0 pwl(0 0 {tfirst+2*tstate} 0 {tfirst+2*tstate+1n} {vdd})
vc1 c1s 0 pwl(0 0 {tfirst+2*tstate} 0 {tfirst+2*tstate+1n} {vdd})
vc2 c2s 0 pwl(0 0 {tfirst+4*tstate} 0 {tfirst+4*tstate+1n} {vdd})
vc3 c3s 0 pwl(0 0 {tfirst+2*tstate} 0 {tfirst+2*tstate+1n} {vdd})
vc4 c4s 0 pwl(0 0 {tfirst+6*tstate} 0 {tfirst+6*tstate+1n} {vdd})
xbc0 c0s 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_4
xbc1 c1s 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_4
xbc2 c2s 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_4
xbc3 c3s 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_4
xbc4 c4s 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_4
xcode code0 code1 code2 code3 code4 lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vdd 0 code_drive

* held node, a follower at vx + vsig and vx - vsig in turn
vsig fin vx pwl(0 {vsig} {tfirst+tstate} {vsig} {tfirst+tstate+10n} {-vsig} {tfirst+2*tstate} {-vsig} {tfirst+2*tstate+10n} {vsig}
+ {tfirst+3*tstate} {vsig} {tfirst+3*tstate+10n} {-vsig} {tfirst+4*tstate} {-vsig} {tfirst+4*tstate+10n} {vsig}
+ {tfirst+5*tstate} {vsig} {tfirst+5*tstate+10n} {-vsig} {tfirst+6*tstate} {-vsig} {tfirst+6*tstate+10n} {vsig}
+ {tfirst+7*tstate} {vsig} {tfirst+7*tstate+10n} {-vsig})
xfol vdd 0 fin held held ib1 ota
vtop held tfw 0
vtopd held tdp 0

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
iin 0 src pwl(0 {isig} {tfirst+tstate} {isig} {tfirst+tstate+10n} {-isig} {tfirst+2*tstate} {-isig} {tfirst+2*tstate+10n} {isig}
+ {tfirst+3*tstate} {isig} {tfirst+3*tstate+10n} {-isig} {tfirst+4*tstate} {-isig} {tfirst+4*tstate+10n} {isig}
+ {tfirst+5*tstate} {isig} {tfirst+5*tstate+10n} {-isig} {tfirst+6*tstate} {-isig} {tfirst+6*tstate+10n} {isig}
+ {tfirst+7*tstate} {isig} {tfirst+7*tstate+10n} {-isig})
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

* trapezoidal integration rings from step to step on the slow tails after a code change and
* shifts the plateaus by up to 1 %, so gear is used
.options method=gear

* every current with the sign that enters its ladder or leaves it at out
.control
save vtop#branch vafw#branch vadp#branch vin#branch vain#branch vg vx
tran 20n 100u
let top = i(vtop)
let fwd = -i(vafw)
let damp = -i(vadp)
let input = i(vin)
let inout = -i(vain)
meas tran vg_v find v(vg) at=20u
meas tran vx_v find v(vx) at=20u
linearize top fwd damp input inout
set wr_singlescale
set wr_vecnames
wrdata wave.txt top fwd damp input inout
.endc

.end
