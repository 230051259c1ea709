* calibration read-out: the transimpedance stage and the comparator, for small output currents
* the stage is rebuilt around the ota and comparator cells as in the channel, auto-zeroed in phase 1
* and read in phase 2; the current that one decision resolves is the smallest test current whose
* sign every decision gets right
.include clocks.spice
.include zero.spice
.param itest=50n

vdd vdd 0 {vdd}
vvx vx 0 0.17
itb ibc 0 2u
xcal vdd 0 vx qc co ibc ota
xrcal co sc 0 sky130_fd_pr__res_high_po w=0.35 l=401
xcaz qc sc sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xsaz1 qc phi1 co 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaz2 sc phi1 vx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the output copy of the channel seen through its switch, carrying the test current
xcp pcp vdd sc 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
itst pcp 0 {itest}
xcs pcp vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085

* strobe at the end of phase 2
vck ck 0 pwl(0 0 3750n 0 3751n {vdd} 3850n {vdd} 3851n 0 {tp} 0) r=0
xcmp vdd 0 co vx ck out comparator

.control
foreach current 25n -25n 50n -50n 100n -100n
  alterparam itest=$current
  reset
  tran 10n 19.53125u
  meas tran decision find v(out) at=19.4u
  meas tran swing find v(co) at=19.1u
  let swing_mv = (swing - 0.17) * 1000
  echo "current $current decision $&decision swing_mv $&swing_mv"
end
.endc
