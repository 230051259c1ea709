* memory transfers of the core, integrator 2 alone, with its feedback ladder at code 31
* a constant current enters a2 in phase 2 as the forward ladder would deliver it, once up and
* once down; the state is read every period in the feedback ladder's current, which b2 gives
* while it samples what a2 delivers, because device currents are not probed in the extracted core
.include ../cells/inverter.spice
.include ../cells/steer.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/code_drive.spice
.include clocks.spice
.include zero.spice
.param iin=0.1u sign=1

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias, vx buffer and code drive as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib4 ota
xcode hi hi hi hi hi lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vdd 0 code_drive
xdut fwd fbk vx vg ib2 zero phi1 phi1e phi2 lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd 0 core

* input, 1 Mohm from a source at vx plus or minus 0.1 V, steered like the forward ladder
bsrc src 0 v=v(vx)+{sign*iin*1e6}
xrin src feed 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xsin feed fwd vx phi2 phi1 0 steer

* the feedback ladder delivers into a virtual ground at vx, as a1 holds it
vtb tsup 0 {vdd}
xtia tsup 0 vx fbk tout ib5 ota
vam tout tr 0
xrf tr fbk 0 sky130_fd_pr__res_high_po w=1 l=55

* replica of a memory device, apart from the core: in the second run its drain is ramped slowly
* with its source and gate at the mean vx and vg of the first run, and each device's current is
* read from its own terminal voltages through that ramp
vrg rg 0 1.2
vrs rs 0 0.17
vrd rd 0 pwl(0 0 78.125u 0.5)
xreplica rd rg rs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08

* gear, because the trapezoidal rule rings from step to step on the memory nodes and moved
* the offset a period by up to 2 nA
.options method=gear

.control
save i(vam) v(fwd) v(xdut.va2) v(xdut.vb2) v(vg) v(vx)
tran 20n 78.125u
meas tran gate_mean avg v(vg) from=15.625u to=78u
meas tran ground_mean avg v(vx) from=15.625u to=78u
set gate = "$&gate_mean"
set ground = "$&ground_mean"
let state = i(vam)
let grounda = v(fwd)
let groundb = v(fwd)
let helda = v(xdut.va2)
let heldb = v(xdut.vb2)
let node = v(fwd)
linearize state grounda groundb helda heldb node
set wr_singlescale
set wr_vecnames
wrdata plus.txt state grounda groundb helda heldb node
alterparam sign=-1
reset
alter vrg dc = $gate
alter vrs dc = $ground
save i(vam) v(fwd) v(xdut.va2) v(xdut.vb2) v(rd) v(rs) i(vrd)
tran 20n 78.125u
let state = i(vam)
let grounda = v(fwd)
let groundb = v(fwd)
let helda = v(xdut.va2)
let heldb = v(xdut.vb2)
let node = v(fwd)
let drain = v(rd) - v(rs)
let current = i(vrd)
linearize state grounda groundb helda heldb node drain current
wrdata minus.txt state grounda groundb helda heldb node
wrdata replica.txt drain current
.endc
