* memory transfers of the core at one mismatch sample, short runs for the cal bench
* the circuit and the runs up and down are those of the model's core deck, device for device, so
* a sample draws the same mismatch; each run stops after its sixth reading
.include blocks.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/code_drive.spice
.include clocks.spice
.include zero.spice
.param iin=0.1u

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias, vx buffer and code drive as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib4 ota
xcode hi hi hi hi hi lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vdd 0 code_drive
xdut fwd fbk vx vg ib2 zero phi1 phi1e phi2 lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd 0 core

* input, 1 Mohm from a source at vx plus or minus 0.1 V, steered like the forward ladder
vsign sign 0 1
bsrc src 0 v=v(vx)+{iin*1e6}*v(sign)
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
tran 20n 25.3u
let feedback = i(vam)
let charge = integ(i(vinj))
linearize feedback charge
set wr_singlescale
set wr_vecnames
wrdata core_plus.txt feedback charge

* the sign is altered in place, because a reset would load the extracted core again
alter vsign dc=-1
tran 20n 25.3u
let feedback = i(vam)
let charge = integ(i(vinj))
linearize feedback charge
wrdata core_minus.txt feedback charge

.endc

.end
