* memory transfers of integrator 1 alone, its damping sent to vx by tst, at code 31
* a constant current enters a1 in phase 1 as the input ladder would deliver it, once up and
* once down, and its charge is recorded; the state is read every period at the end of phase 2
* in the output copy's current
.include blocks.spice
.include clocks.spice
.include zero.spice
.param iin=0.1u sign=1

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias, vx buffer and code drive as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib4 ota
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwvx vx 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcode hi hi hi hi hi lo on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vg vdd 0 code_drive
xdut in sum fwd io vx vg ib0 zero phi1 phi1e phi2 hi on0 on1 on2 on3 on4 off0 off1 off2 off3 off4 vdd 0 int1

* the input ladder's top, held at vx
vint in vx 0

* input, 1 Mohm from a source at vx plus or minus 0.1 V, steered like the input ladder
bsrc src 0 v=v(vx)+{sign*iin*1e6}
xrin src feedr 0 sky130_fd_pr__res_high_po w=0.35 l=1085
vinj feedr feed 0
xsin feed sum vx phi1 phi2 0 steer

* the forward ladder delivers into a virtual ground at vx, as a2 holds it
xtfw vdd 0 vx fwd fout ib2 ota
vafw fout rf 0
xrf rf fwd 0 sky130_fd_pr__res_high_po w=1 l=55

* output switch into a virtual ground at vx, as in the channel
xso io hi iout 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtout vdd 0 vx iout tout ib5 ota
vam tout tr 0
xrout tr iout 0 sky130_fd_pr__res_high_po w=1 l=55

* gear, because the trapezoidal rule rings from step to step on the memory nodes
.options method=gear

.control
tran 20n 78.125u
let output = -i(vam)
let charge = integ(i(vinj))
linearize output charge
set wr_singlescale
set wr_vecnames
wrdata int1_plus.txt output charge
alterparam sign=-1
reset
tran 20n 78.125u
let output = -i(vam)
let charge = integ(i(vinj))
linearize output charge
wrdata int1_minus.txt output charge
.endc

.end
