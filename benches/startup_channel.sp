* start-up of the whole channel from a supply ramp, without initial conditions
* the engine holds every hold node at its zero state for two periods after its reset, which is
* released once the supply is up; the summing nodes are then read at the end of every phase
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include load.spice
.param tzero=20u

* supply ramp, 0 to vdd in 10 us
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

xdut vdd 0 iin iout vx phi1 phi2 phi1e vdd vdd vdd vdd vdd lo lo lo lo vdd lo comp_clk comp_out lo zero channel
vlo lo 0 0
vcc comp_clk 0 0

* zero state from the engine's reset, released 20 us after the ramp starts
vzr zr 0 pwl(0 {vdd} {tzero+2*tp} {vdd} {tzero+2*tp+1n} 0)
xzr zr 0 0 vclk vclk zero sky130_fd_sc_hd__buf_4

* input at rest, through its source impedance
xrs iin vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs iin vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.options method=gear chgtol=1e-13

.control
save v(xdut.sum) v(xdut.fwd) v(vx) v(xdut.vg)
tran 20n 187.5u 0 50n uic
let ground = v(vx)
let ground_final = ground[length(ground) - 1]
let gate = v(xdut.vg)
let gate_final = gate[length(gate) - 1]
echo "vx_v = $&ground_final"
echo "vg_v = $&gate_final"
let sum = v(xdut.sum) - v(vx)
let fwd = v(xdut.fwd) - v(vx)
linearize sum fwd
set wr_singlescale
set wr_vecnames
wrdata wave.txt sum fwd
.endc
