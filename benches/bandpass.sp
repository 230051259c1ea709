* pass band and selectivity at code 31, tones at 8 kHz and 2 kHz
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

* 40 % of full scale in each tone, source with 1 Mohm and 1 pF to vx to vx
iin 0 src sin(0 2u 8k) 
iin2 0 src sin(0 2u 2k)
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

* gear at steps of at most 50 ns, because the trapezoidal rule rings in i(vin) through the source
* capacitor and the input is read from one sample a period; chgtol is relaxed for the small nodes
* that switch at the clock edges
.options method=gear chgtol=1e-13

.control
save i(vam) i(vin)
tran 20n 1.125m 0 50n
let iout = -i(vam)
let iin = i(vin)
linearize iout iin
set wr_singlescale
set wr_vecnames
wrdata wave.txt iout iin
.endc
