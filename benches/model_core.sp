* memory transfers of the core for the model, integrator 2 alone, feedback ladder at code 31
* as in the transfer bench, a constant current enters a2 in phase 2 once up and once down, and
* its charge is recorded for the integrator's gain; the state is read every period in the
* feedback ladder's current, which b2 gives while it samples what a2 delivers, because device currents are not
* probed in the extracted core
.include blocks.spice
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
xrin src feedr 0 sky130_fd_pr__res_high_po w=0.35 l=1085
vinj feedr feed 0
xsin feed fwd vx phi2 phi1 0 steer

* the feedback ladder delivers into a virtual ground at vx, as a1 holds it
vtb tsup 0 {vdd}
xtia tsup 0 vx fbk tout ib5 ota
vam tout tr 0
xrf tr fbk 0 sky130_fd_pr__res_high_po w=1 l=55

* gear, because the trapezoidal rule rings from step to step on the memory nodes
.options method=gear

.control
tran 20n 78.125u
let feedback = i(vam)
let va2 = v(fwd)
let vb2 = v(fwd)
let charge = integ(i(vinj))
linearize feedback va2 vb2 charge
set wr_singlescale
set wr_vecnames
wrdata core_plus.txt feedback va2 vb2 charge
alterparam sign=-1
reset
tran 20n 78.125u
let feedback = i(vam)
let va2 = v(fwd)
let vb2 = v(fwd)
let charge = integ(i(vinj))
linearize feedback va2 vb2 charge
wrdata core_minus.txt feedback va2 vb2 charge

.endc
