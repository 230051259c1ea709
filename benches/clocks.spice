* phases at 256 kHz from pwl sources through kit buffers
* phi1e falls 30 ns before phi1, and the gaps between the phases are 70 ns
.param tp=3.90625u

vck1 ck1 0 pwl(0 0 20n 0 21n {vdd} 1903n {vdd} 1904n 0 {tp} 0) r=0
vck1e ck1e 0 pwl(0 0 20n 0 21n {vdd} 1873n {vdd} 1874n 0 {tp} 0) r=0
vck2 ck2 0 pwl(0 0 1973n 0 1974n {vdd} 3856n {vdd} 3857n 0 {tp} 0) r=0

vclk vclk 0 {vdd}
xck1 ck1 0 0 vclk vclk phi1 sky130_fd_sc_hd__buf_4
xck1e ck1e 0 0 vclk vclk phi1e sky130_fd_sc_hd__buf_4
xck2 ck2 0 0 vclk vclk phi2 sky130_fd_sc_hd__buf_4

