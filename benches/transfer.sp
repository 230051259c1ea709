* memory transfers of the core, integrator 2 alone, with its feedback ladder at code 31
* a constant current enters a2 in phase 2 as the forward ladder would deliver it, once up and
* once down, and the copies of a2 and b2 are read every period; the model gives the magnitude of a
* drain current, so each copy takes the sign of its vds
.include ../cells/integrator.spice
.include clocks.spice
.param iin=0.1u sign=1

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias, vx buffer and code drive as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib4 ota
xcode hi hi hi hi hi lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vdd 0 code_drive
xdut fwd fbk vx vg ib2 ib3 phi1 phi1e phi2 lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd 0 core

* input, 1 Mohm from a source at vx plus or minus 0.1 V, steered like the forward ladder
bsrc src 0 v=v(vx)+{sign*iin*1e6}
xrin src feed 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xsin feed fwd vx phi2 phi1 0 steer

* the feedback ladder delivers into a virtual ground at vx, as a1 holds it
vtb tsup 0 {vdd}
xtia tsup 0 vx fbk tout ib5 ota
vam tout tr 0
xrf tr fbk 0 sky130_fd_pr__res_high_po w=1 l=55

.ic v(xdut.ha2)=0.168 v(xdut.hb2)=0.168
.control
save all @m.xdut.xcab.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcab.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcba.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcba.msky130_fd_pr__nfet_01v8[vds]
tran 20n 117.1875u
let a2 = -@m.xdut.xcab.msky130_fd_pr__nfet_01v8[id] * (2 * (@m.xdut.xcab.msky130_fd_pr__nfet_01v8[vds] ge 0) - 1)
let b2 = -@m.xdut.xcba.msky130_fd_pr__nfet_01v8[id] * (2 * (@m.xdut.xcba.msky130_fd_pr__nfet_01v8[vds] ge 0) - 1)
let feedback = i(vam)
let va2 = v(fwd)
let vb2 = v(xdut.nb2)
linearize a2 b2 feedback va2 vb2
set wr_singlescale
set wr_vecnames
wrdata plus.txt a2 b2 feedback va2 vb2
alterparam sign=-1
reset
save all @m.xdut.xcab.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcab.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcba.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcba.msky130_fd_pr__nfet_01v8[vds]
tran 20n 117.1875u
let a2 = -@m.xdut.xcab.msky130_fd_pr__nfet_01v8[id] * (2 * (@m.xdut.xcab.msky130_fd_pr__nfet_01v8[vds] ge 0) - 1)
let b2 = -@m.xdut.xcba.msky130_fd_pr__nfet_01v8[id] * (2 * (@m.xdut.xcba.msky130_fd_pr__nfet_01v8[vds] ge 0) - 1)
let feedback = i(vam)
let va2 = v(fwd)
let vb2 = v(xdut.nb2)
linearize a2 b2 feedback va2 vb2
wrdata minus.txt a2 b2 feedback va2 vb2
.endc
