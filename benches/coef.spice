* integrator coefficient step, shared by the three code benches
* 19 periods at code 31 with the loop closed, then the loop is opened and the code set, and a
* period later the input is stepped, once up and once down, so that offsets cancel
.param tsw={20*tp-10n} tcode={19*tp-10n} sign=1

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e code0 code1 code2 code3 code4 lo lo lo lo hi lo comp_clk comp_out tst zero channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0
vt tst 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vc0 code0 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} {vdd*bit0})
vc1 code1 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} {vdd*bit1})
vc2 code2 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} {vdd*bit2})
vc3 code3 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} {vdd*bit3})
vc4 code4 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} {vdd*bit4})

* input step with 1 Mohm and 1 pF to vx of source impedance
iin 0 src pwl(0 0 {tsw} 0 {tsw+1n} {sign*step})
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

* the engine's zero pulse sets every hold node to its zero state for the first two periods,
* so 19 closed periods are enough; the code drive kicks every memory when the code changes,
* so the step waits a period for it

* replica of the memory device of a2, apart from the channel: in the second run its drain is
* ramped slowly with its source and gate at the mean vx and vg of the first run, and the second
* state is read from the device's own terminal voltages through that ramp, because the devices
* of an extracted core have no names
vrg rg 0 1.2
vrs rs 0 0.17
vrd rd 0 pwl(0 0 335.9375u 0.5)
xreplica rd rg rs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08

* gear at steps of at most 30 ns, because the trapezoidal rule rings in the memory currents
* and its figures moved with the step
.options method=gear chgtol=1e-13

.control
* the second state is what the memory device of a2 delivers into the node while b2 samples
* in phase 1; both states are taken with the sign of the current that enters the channel at
* iout; the node of each pair at the end of either phase gives the offset a period
save i(vam) v(xdut.vg) v(vx) v(xdut.xint2.va2) v(xdut.fwd) v(xdut.sum)
tran 20n 335.9375u 0 30n
meas tran gate_mean avg v(xdut.vg) from=97.65625u to=335.9u
meas tran ground_mean avg v(vx) from=97.65625u to=335.9u
set gate = "$&gate_mean"
set ground = "$&ground_mean"
let s1 = i(vam)
let held = v(xdut.xint2.va2)
let far = v(xdut.fwd)
let va1 = v(xdut.sum)
let vb1 = v(xdut.sum)
let va2 = v(xdut.fwd)
let vb2 = v(xdut.fwd)
linearize s1 held far va1 vb1 va2 vb2
set wr_singlescale
set wr_vecnames
wrdata plus.txt s1 held far va1 vb1 va2 vb2
alterparam sign=-1
reset
alter vrg dc = $gate
alter vrs dc = $ground
save i(vam) v(xdut.xint2.va2) v(xdut.fwd) v(xdut.sum) v(rd) v(rs) i(vrd)
tran 20n 335.9375u 0 30n
let drain = v(rd) - v(rs)
let current = i(vrd)
let s1 = i(vam)
let held = v(xdut.xint2.va2)
let far = v(xdut.fwd)
let va1 = v(xdut.sum)
let vb1 = v(xdut.sum)
let va2 = v(xdut.fwd)
let vb2 = v(xdut.fwd)
linearize s1 held far va1 vb1 va2 vb2 drain current
wrdata minus.txt s1 held far va1 vb1 va2 vb2
wrdata replica.txt drain current
.endc
