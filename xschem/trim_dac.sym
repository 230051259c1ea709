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
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
L 4 0 -40 0 -20 {}
L 4 0 120 0 140 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 0 80 0 {}
L 4 -80 100 -60 100 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=t0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=t1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=t2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=t3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=t4 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 97.5 -77.5 102.5 {name=ib dir=in}
T {vdd} 5 -18 0 0 0.15 0.15 {}
T {vss} 5 108 0 0 0.15 0.15 {}
T {t0} -55 -6.5 0 0 0.2 0.2 {}
T {t1} -55 13.5 0 0 0.2 0.2 {}
T {t2} -55 33.5 0 0 0.2 0.2 {}
T {t3} -55 53.5 0 0 0.2 0.2 {}
T {t4} -55 73.5 0 0 0.2 0.2 {}
T {out} 55 -6.5 0 1 0.2 0.2 {}
T {ib} -55 93.5 0 0 0.2 0.2 {}
T {@symname} -60 128 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
