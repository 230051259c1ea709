* supply ripple at the output, 50 mVpp at 10 kHz on vdd, input at vx, code 31
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice

vdd vdd 0 sin({vdd} 25m 10k)
xdut vdd 0 iin iout vx phi1 phi2 phi1e hi hi hi hi hi lo lo lo lo hi lo comp_clk comp_out lo zero channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0

* no signal, the source impedance alone
xrs iin vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs iin vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* the ripple is far below the row and scatters by several dB with the step, so the truncation
* limit is relaxed
.options chgtol=1e-13 trtol=40

.control
save i(vam)
* steps of at most 50 ns, which are enough between the clock edges
tran 20n 1.125m 0 50n
let iout = -i(vam)
linearize iout
set wr_singlescale
set wr_vecnames
wrdata wave.txt iout
.endc
