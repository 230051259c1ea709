* integrator coefficient step, shared by the three code benches
* 100 periods at code 31 with the loop closed let the start-up state decay, then the loop is
* opened, the code set and the input stepped, once up and once down, so that offsets cancel
.param tsw={100*tp-10n} sign=1

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e code0 code1 code2 code3 code4 lo lo lo lo hi lo comp_clk comp_out tst channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0
vt tst 0 pwl(0 0 {tsw} 0 {tsw+1n} {vdd})
vc0 code0 0 pwl(0 {vdd} {tsw} {vdd} {tsw+1n} {vdd*bit0})
vc1 code1 0 pwl(0 {vdd} {tsw} {vdd} {tsw+1n} {vdd*bit1})
vc2 code2 0 pwl(0 {vdd} {tsw} {vdd} {tsw+1n} {vdd*bit2})
vc3 code3 0 pwl(0 {vdd} {tsw} {vdd} {tsw+1n} {vdd*bit3})
vc4 code4 0 pwl(0 {vdd} {tsw} {vdd} {tsw+1n} {vdd*bit4})

* input step with 1 Mohm and 1 pF of source impedance
iin 0 src pwl(0 0 {tsw} 0 {tsw+1n} {sign*step})
xrs src 0 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

* probe of the second integrator: a unit device and its switch at the held node of a2
bps2 ps2 0 v=v(xdut.xint2.xa2.v)
bpvg pvg 0 v=v(xdut.vg)
bpvx pvx 0 v=v(vx)
xps2 ps2 pvg pm2 0 sky130_fd_pr__nfet_01v8 w=5.6 l=10 ad=1.62 as=1.62 pd=11.78 ps=11.78
xpsw pm2 hi pmx 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vps2 pmx pvx 0

.control
tran 20n 648.4375u
let s1 = i(vam)
let s2 = i(vps2)
linearize s1 s2
set wr_singlescale
set wr_vecnames
wrdata plus.txt s1 s2
alterparam sign=-1
reset
tran 20n 648.4375u
let s1 = i(vam)
let s2 = i(vps2)
linearize s1 s2
wrdata minus.txt s1 s2
.endc
