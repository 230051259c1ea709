* code 0 transient over 300 periods after a kick, to show that the resonator stays bounded
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice
.param tkick={20*tp}

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e lo lo lo lo lo lo lo lo lo hi lo comp_clk comp_out lo zero channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0

* ten periods of full scale
iin 0 src pwl(0 0 {tkick} 0 {tkick+1n} 5u {tkick+10*tp} 5u {tkick+10*tp+1n} 0)
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

.control
tran 20n 1.25m
let iout = -i(vam)
meas tran mean_late avg iout from=1.05m to=1.25m
meas tran early_max max iout from=0.12m to=0.32m
meas tran early_min min iout from=0.12m to=0.32m
meas tran late_max max iout from=1.05m to=1.25m
meas tran late_min min iout from=1.05m to=1.25m
let early_ua = (early_max - early_min) * 0.5e6
let late_ua = (late_max - late_min) * 0.5e6
let envelope = late_ua / early_ua
print early_ua late_ua envelope
.endc
