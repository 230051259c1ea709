* distortion at code 31, 8 kHz at 70 % of full scale
.include ../build/channel.spice
.include ../cells/integrator.spice
.include clocks.spice
.include load.spice

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e hi hi hi hi hi lo lo lo lo hi lo comp_clk comp_out lo channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0

iin 0 src sin(0 3.5u 8k)
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

* the harmonics are a few nA and the trapezoidal rule rings, so this bench takes gear; steps of
* at most 50 ns read up to 0.3 dB lower than 30 ns, which the time of the whole run allows
.options method=gear chgtol=1e-13

.control
save i(vam)
tran 20n 1.125m 0 50n
let iout = -i(vam)
linearize iout
set wr_singlescale
set wr_vecnames
wrdata wave.txt iout
.endc
