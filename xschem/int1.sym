v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 380 80 380 {}
L 4 -80 -20 -80 380 {}
L 4 80 -20 80 380 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 -100 320 -80 320 {}
L 4 -100 340 -80 340 {}
L 4 -100 360 -80 360 {}
L 4 0 -40 0 -20 {}
L 4 0 380 0 400 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=sum dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=fwd dir=out}
B 5 97.5 37.5 102.5 42.5 {name=iout dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vxb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vg dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=zero dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=phi1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=phi1e dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=phi2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=tst dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=on0 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=on1 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=on2 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=on3 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=on4 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=off0 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=off1 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=off2 dir=in}
B 5 -102.5 337.5 -97.5 342.5 {name=off3 dir=in}
B 5 -102.5 357.5 -97.5 362.5 {name=off4 dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 397.5 2.5 402.5 {name=vss dir=inout}
T {in} -75 -6.5 0 0 0.2 0.2 {}
T {sum} 75 -6.5 0 1 0.2 0.2 {}
T {fwd} 75 13.5 0 1 0.2 0.2 {}
T {iout} 75 33.5 0 1 0.2 0.2 {}
T {vxb} -75 13.5 0 0 0.2 0.2 {}
T {vg} -75 33.5 0 0 0.2 0.2 {}
T {ib} -75 53.5 0 0 0.2 0.2 {}
T {zero} -75 73.5 0 0 0.2 0.2 {}
T {phi1} -75 93.5 0 0 0.2 0.2 {}
T {phi1e} -75 113.5 0 0 0.2 0.2 {}
T {phi2} -75 133.5 0 0 0.2 0.2 {}
T {tst} -75 153.5 0 0 0.2 0.2 {}
T {on0} -75 173.5 0 0 0.2 0.2 {}
T {on1} -75 193.5 0 0 0.2 0.2 {}
T {on2} -75 213.5 0 0 0.2 0.2 {}
T {on3} -75 233.5 0 0 0.2 0.2 {}
T {on4} -75 253.5 0 0 0.2 0.2 {}
T {off0} -75 273.5 0 0 0.2 0.2 {}
T {off1} -75 293.5 0 0 0.2 0.2 {}
T {off2} -75 313.5 0 0 0.2 0.2 {}
T {off3} -75 333.5 0 0 0.2 0.2 {}
T {off4} -75 353.5 0 0 0.2 0.2 {}
T {vdd} 5 -18 0 0 0.15 0.15 {}
T {vss} 5 368 0 0 0.15 0.15 {}
T {@symname} -80 388 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
