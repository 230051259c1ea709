* bias start-up from a supply ramp

* supply ramp, 0 to vdd in 10 us
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10

xbias vdd 0 vg vx ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias

* consumer diodes
vsense load0 ib0 0
xload0 load0 load0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* triode gates of the channel
xgates vg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* trapezoidal integration leaves sample-to-sample ringing in the sensed current after a fast ramp
.options method=gear

.control
tran 0.1u 300u 0 0.1u uic

* last sample outside 2 % of the final current
let sink = i(vsense)
let final = sink[length(sink) - 1]
let outside = abs(sink - final) gt 0.02 * final
let settle = (vecmax(time * outside) - 10e-6) * 1e6

* a reference that never came up has not settled within the run
if final lt 0.5e-6
  let settle = 290
end

* the current never left the band after the ramp, so it settled at the ramp's end
if settle lt 0
  let settle = 0
end

let gate = v(vg)
let gate_final = gate[length(gate) - 1]
let virtual_ground = v(vx)
let virtual_ground_final = virtual_ground[length(virtual_ground) - 1]
echo "settle_us = $&settle"
echo "vg_v = $&gate_final"
echo "vx_v = $&virtual_ground_final"
.endc

.end
