* virtual ground for iout at vx, the output current is read in the ammeter
vtb tsup 0 {vdd}
itb tib 0 2u
xtia tsup 0 vx iout tout tib ota
vam tout tr 0
xrf tr iout 0 sky130_fd_pr__res_high_po w=1 l=55
