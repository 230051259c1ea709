* impulse response at code 11 with the resonator closed, for the centre frequency of the pole pair
* code 11 drives the four ladders with unequal bits, so a ladder wired to a wrong bit moves the poles
* one run with the impulse up; the fit takes a level with the pole pair for the offset, because
* a second run turned over would double the bench
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice
.param tkick={20*tp}

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e code0 code1 code2 code3 code4 lo lo lo lo hi lo comp_clk comp_out lo zero channel
vhi hi 0 {vdd}
vlo lo 0 0
vcc comp_clk 0 0

* code 31 for 20 periods, then code 11 and one period of 5 uA, once up and once down, so that
* the offset and the start-up residue cancel
vc0 code0 0 {vdd}
vc1 code1 0 {vdd}
vc2 code2 0 pwl(0 {vdd} {tkick-10n} {vdd} {tkick-9n} 0)
vc3 code3 0 {vdd}
vc4 code4 0 pwl(0 {vdd} {tkick-10n} {vdd} {tkick-9n} 0)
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
tran 20n 585.9375u 0 50n
let iout = -i(vam)
linearize iout
set wr_singlescale
set wr_vecnames
wrdata plus.txt iout
.endc
