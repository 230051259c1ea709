* trim DAC output at every code, into a virtual ground at vx through the channel's output switch
* the code counts down from 31 to 0, one code every tcode
* the dump mirror is slowest at code 31, where it carries 25 nA, so that code comes first and
* settles with the bias
.param tcode=10u tfirst=20u

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias and vx buffer, as in the channel
xbias vdd 0 vg vxr ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xbuf vdd 0 vxr vx vx ib0 ota
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwvx vx 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* trim code from kit buffers
vt0 t0s 0 pulse({vdd} 0 {tfirst+tcode} 1n 1n {tcode-1n} {2*tcode})
vt1 t1s 0 pulse({vdd} 0 {tfirst+2*tcode} 1n 1n {2*tcode-1n} {4*tcode})
vt2 t2s 0 pulse({vdd} 0 {tfirst+4*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vt3 t3s 0 pulse({vdd} 0 {tfirst+8*tcode} 1n 1n {8*tcode-1n} {16*tcode})
vt4 t4s 0 pulse({vdd} 0 {tfirst+16*tcode} 1n 1n {16*tcode-1n} {32*tcode})
xbt0 t0s 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_4
xbt1 t1s 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_4
xbt2 t2s 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_4
xbt3 t3s 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_4
xbt4 t4s 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_4
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 dout ib6 trim_dac

* the current is read at the DAC's own pin, because a1's output copy also carries about 67 nA
* for every mV between vx and the virtual ground
vdac dout io 0

* io as in the channel, with a1's output copy to its held node at vx and the calibration switch open
xcout vx vg io 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsc io lo vx 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso io hi iout 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* virtual ground for iout at vx
xtia vdd 0 vx iout tout ib1 ota
xrf tout iout 0 sky130_fd_pr__res_high_po w=1 l=55
xwout iout 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* trapezoidal integration rings on the long stacks after each code step and throws single
* samples off by hundreds of nA, so gear is used
.options method=gear

* the current that the DAC delivers, and the code that the buffers present
.control
save vdac#branch vg vx vdd trim0 trim1 trim2 trim3 trim4
tran 100n 340u
let dac = i(vdac)
let half = 0.5 * v(vdd)
let code = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half)
meas tran vg_v find v(vg) at=20u
meas tran vx_v find v(vx) at=20u
linearize dac code
set wr_singlescale
set wr_vecnames
wrdata wave.txt dac code
.endc

.end
