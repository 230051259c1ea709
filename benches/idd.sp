* supply current, calibration idle, no input, code 31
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

xrs iin vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs iin vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* taken from a transient, since a failed operating point would pass silently; the trapezoidal
* rule is kept, because only with it is the average of i(vdd) the charge drawn
.options chgtol=1e-13 trtol=40

.control
save i(vdd)
tran 20n 117.1875u 0 50n
meas tran supply avg i(vdd) from=39.0625u to=117.1875u
let idd_ua = -1e6 * supply
print idd_ua
.endc
