* impulse response at code 31 with the resonator closed, for the model's agreement
* one run only, with the impulse up, because a second run down would double the longest bench;
* the fit takes a level with the pole pair, which the offset and the start-up residue need
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice
.param tkick={4*tp}

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e hi hi hi hi hi lo lo lo lo hi lo comp_clk comp_out lo zero channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0

* one period of 5 uA after four periods at rest
iin 0 src pwl(0 0 {tkick} 0 {tkick+1n} 5u {tkick+tp} 5u {tkick+tp+1n} 0)
xrs src vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs src vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vin src iin 0

* the hold capacitors start near vx, at the zero state, so that the start-up does not ring

* gear at steps of at most 50 ns, because with the trapezoidal rule the fitted pole moves with
* the step; chgtol is relaxed for the small nodes that switch at the clock edges
.options method=gear chgtol=1e-13

.control
save i(vam)
tran 20n 519.53125u 0 50n
let iout = -i(vam)
linearize iout
set wr_singlescale
set wr_vecnames
wrdata impulse.txt iout
.endc

.end
