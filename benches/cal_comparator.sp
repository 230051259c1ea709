* comparator input offset at one mismatch sample, a short run for the cal bench
* the circuit and the search are those of the comparator_offset bench, with six halvings of the
* 80 mV bracket instead of nine, because 1.25 mV is 3 nA at the output, a sixteenth of a trim step;
* the offset is read at the pins, so the follower's own offset does not enter; the drive is
* altered between runs in place of a reset, which would load the circuit again

vdd vdd 0 {vdd}

* bias and vx buffer, as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib0 ota
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwvx vx 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* input drive
vset cin vx 0
xfol vdd 0 cin inp inp ib1 ota

* two strobes of 0.5 us, the first clears the latch after the operating point and the second
* decision is read at the end
vck cks 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd})
xbck cks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xcmp vdd 0 inp vx clk out comparator
xwout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* trapezoidal integration rings in the regenerating latch, and at the default reltol of 1e-3
* the decisions still scatter by about 0.5 mV and depend on the previous one, so gear and a
* tighter reltol are used
.options method=gear reltol=1e-4

.control
save out inp vx vdd
set low = -40e-3
set high = 40e-3
repeat 6
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vset dc = $middle
  tran 10n 2.45u
  let decision = v(out)[length(v(out)) - 1] gt 0.5 * v(vdd)[0]
  if decision
    set high = $middle
  else
    set low = $middle
  end
end

* a search that never left an end of the bracket gives no figure, in place of testing both ends
let stuck = ($low eq -40e-3) or ($high eq 40e-3)
if stuck
  echo "cal_comparator: the decision does not change between -40 and +40 mV"
else
  * the pins, read while the gates track them before the last strobe
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vset dc = $middle
  tran 10n 2.45u
  let pins = v(inp) - v(vx)
  meas tran differential_v avg pins from=1.8u to=1.99u
  let offset_mv = 1000 * differential_v
  let resolution_mv = 1000 * ($high - $low)
  echo "offset_mv = $&offset_mv"
  echo "resolution_mv = $&resolution_mv"
end
.endc

.end
