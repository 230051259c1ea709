* power-up calibration on transistors, the engine in Icarus through d_cosim
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include load.spice
.param trelease=20u

vdd vdd 0 {vdd}
xdut vdd 0 iin iout vx phi1 phi2 phi1e code0 code1 code2 code3 code4 trim0 trim1 trim2 trim3 trim4
+ cal_en comp_clk comp_out lo zero channel
vhi hi 0 {vdd}
vlo lo 0 0

* input at rest, through its source impedance
xrs iin vx 0 sky130_fd_pr__res_high_po w=0.35 l=1085
xcs iin vx sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* engine clock rising at the end of phase 2, where the comparator is read; reset until the bias is up
vclkin clkin 0 pwl(0 {vdd} 1797n {vdd} 1798n 0 3750n 0 3751n {vdd} {tp} {vdd}) r=0
vrstin rstin 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})

* user code 31, so that the trimmed offset is read at the calibration code
abin [clkin rstin lo hi hi hi hi hi comp_out] [dclk drst dstart dc4 dc3 dc2 dc1 dc0 dcomp] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
aengine [dclk drst dstart dc4 dc3 dc2 dc1 dc0 dcomp]
+ [dzero dk4 dk3 dk2 dk1 dk0 dt4 dt3 dt2 dt1 dt0 dcal dstrobe ddone] engine
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal/cal_cosim.vvp"]
about [dzero dk4 dk3 dk2 dk1 dk0 dt4 dt3 dt2 dt1 dt0 dcal dstrobe ddone]
+ [ezero ek4 ek3 ek2 ek1 ek0 et4 et3 et2 et1 et0 ecal estrobe done] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* engine outputs into the channel through kit buffers
xbk0 ek0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_4
xbk1 ek1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_4
xbk2 ek2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_4
xbk3 ek3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_4
xbk4 ek4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_4
xbt0 et0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_4
xbt1 et1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_4
xbt2 et2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_4
xbt3 et3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_4
xbt4 et4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_4
xbcal ecal 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_4
xbstr estrobe 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_4
xbzero ezero 0 0 vdd vdd zero sky130_fd_sc_hd__buf_4

.options method=gear chgtol=1e-13

.control
save i(vam) v(hi) v(zero) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(comp_clk) v(done) v(xdut.co) v(vx)
tran 20n 2.2m 0 50n
let period = 3.90625e-6
let half = 0.5 * v(hi)[length(v(hi)) - 1]
meas tran done_at when v(done)=$&half rise=1

* trim code at the end
foreach bit 0 1 2 3 4
  meas tran level$bit find v(trim$bit) at=2.19m
end
let trim_found = (level0 gt half) + 2*(level1 gt half) + 4*(level2 gt half) + 8*(level3 gt half) + 16*(level4 gt half)
print trim_found done_at

* transimpedance stage at each strobe, the first one at trim 16
foreach strobe 1 2 3 4 5
  meas tran strobe$strobe when v(comp_clk)=$&half rise=$strobe
  let when = strobe$strobe
  meas tran reading$strobe find v(xdut.co) at=$&when
  meas tran ground$strobe find v(vx) at=$&when
  let reading_mv = 1000 * (reading$strobe - ground$strobe)
  echo "strobe $strobe at $&when s, stage output $&reading_mv mV"
end

* output at the end of phase 2 over 64 periods, two cycles of the pole pair at code 31, from
* 32 periods after done, when the step of cal_en has decayed
let first = (floor(done_at / period) + 32) * period + 3.8e-6
let total = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let at = first + $index * period
  meas tran sample$index find i(vam) at=$&at
  let total = total - sample$index
end
let offset_after_na = 1e9 * total / 64
print offset_after_na
.endc
