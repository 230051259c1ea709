* recovery of the sampling loops from an input overload, at codes 0 and 31
* the input steps to +2 and then to -2 times full scale, which clips the held states, and is
* released; the summing nodes are read at the end of every phase
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice
.param bit=1 overload=10u
.param trise={4*tp} tfall={24*tp} trelease={44*tp}

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e code code code code code lo lo lo lo hi lo comp_clk comp_out lo zero channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0
vcode code 0 {bit*vdd}

* overload through the input's source impedance
iin 0 src pwl(0 0 {trise} 0 {trise+1n} {overload} {tfall} {overload} {tfall+1n} {-overload}
+ {trelease} {-overload} {trelease+1n} 0)
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

.options method=gear chgtol=1e-13

.control
save v(xdut.sum) v(xdut.fwd) v(vx)
tran 20n 328.125u 0 50n
let sum = v(xdut.sum) - v(vx)
let fwd = v(xdut.fwd) - v(vx)
linearize sum fwd
set wr_singlescale
set wr_vecnames
wrdata code31.txt sum fwd
alterparam bit=0
reset
save v(xdut.sum) v(xdut.fwd) v(vx)
tran 20n 328.125u 0 50n
let sum = v(xdut.sum) - v(vx)
let fwd = v(xdut.fwd) - v(vx)
linearize sum fwd
wrdata code0.txt sum fwd
.endc
