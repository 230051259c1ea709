* distortion at code 31, 8 kHz at 70 % of full scale, and the memories' held currents at 70 % and
* at full scale
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e hi hi hi hi hi lo lo lo lo hi lo comp_clk comp_out lo zero channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0

.param amplitude=3.5u
iin 0 src sin(0 {amplitude} 8k)
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

* the harmonics are a few nA and the trapezoidal rule rings, so this bench takes gear; steps of
* at most 50 ns read up to 0.3 dB lower than 30 ns, which the time of the whole run allows
.options method=gear chgtol=1e-13

* replica of a memory device, apart from the channel: in the second run its drain is ramped
* slowly with its source and gate at the mean vx and vg of the first run, and each device's
* current is read from its own terminal voltages through that ramp; the clipping current is
* the device's with its terminal 20 mV above ground
vrg rg 0 1.2
vrs rs 0 0.17
vrd rd 0 pwl(0 -0.3 0.625m 0.6)
xreplica rd rg rs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
vcx cx 0 0.17
vclip clip 0 0.02
xclip cx rg clip 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08

.control
save i(vam) v(xdut.xint1.va1) v(xdut.xint1.vb1) v(xdut.sum) v(xdut.xint2.va2) v(xdut.xint2.vb2) v(xdut.fwd) v(xdut.vg) v(vx)
tran 20n 1.125m 0 50n
meas tran gate_mean avg v(xdut.vg) from=0.1m to=1.1m
meas tran ground_mean avg v(vx) from=0.1m to=1.1m
set gate = "$&gate_mean"
set ground = "$&ground_mean"
let iout = -i(vam)
let va1 = v(xdut.xint1.va1)
let vb1 = v(xdut.xint1.vb1)
let n1 = v(xdut.sum)
let va2 = v(xdut.xint2.va2)
let vb2 = v(xdut.xint2.vb2)
let n2 = v(xdut.fwd)
linearize iout va1 vb1 n1 va2 vb2 n2
set wr_singlescale
set wr_vecnames
wrdata wave.txt iout va1 vb1 n1 va2 vb2 n2

* full scale for 96 periods and two cycles of the tone, for the held currents only
alterparam amplitude=5u
reset
alter vrg dc = $gate
alter vrs dc = $ground
alter vcx dc = $ground
save i(vam) v(xdut.xint1.va1) v(xdut.xint1.vb1) v(xdut.sum) v(xdut.xint2.va2) v(xdut.xint2.vb2) v(xdut.fwd) v(rd) v(rs) i(vrd) i(vclip)
tran 20n 0.625m 0 50n
meas tran clip avg i(vclip) from=0.1m to=0.6m
let imax = abs(clip)
echo "imax = $&imax" > imax.txt
let iout = -i(vam)
let va1 = v(xdut.xint1.va1)
let vb1 = v(xdut.xint1.vb1)
let n1 = v(xdut.sum)
let va2 = v(xdut.xint2.va2)
let vb2 = v(xdut.xint2.vb2)
let n2 = v(xdut.fwd)
let drain = v(rd) - v(rs)
let current = i(vrd)
linearize iout va1 vb1 n1 va2 vb2 n2 drain current
wrdata full.txt iout va1 vb1 n1 va2 vb2 n2
wrdata replica.txt drain current
.endc
