* zero state of every hold node for the first two periods, as the calibration engine gives it
vzr zr 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+1n} 0)
xzr zr 0 0 vclk vclk zero sky130_fd_sc_hd__buf_4
