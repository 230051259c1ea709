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
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
L 4 0 -40 0 -20 {}
L 4 0 200 0 220 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
L 4 60 160 80 160 {}
L 4 60 180 80 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vg dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vx dir=out}
B 5 77.5 37.5 82.5 42.5 {name=ib0 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=ib1 dir=out}
B 5 77.5 77.5 82.5 82.5 {name=ib2 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=ib3 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=ib4 dir=out}
B 5 77.5 137.5 82.5 142.5 {name=ib5 dir=out}
B 5 77.5 157.5 82.5 162.5 {name=ib6 dir=out}
B 5 77.5 177.5 82.5 182.5 {name=ib7 dir=out}
T {vdd} 5 -18 0 0 0.15 0.15 {}
T {vss} 5 188 0 0 0.15 0.15 {}
T {vg} 55 -6.5 0 1 0.2 0.2 {}
T {vx} 55 13.5 0 1 0.2 0.2 {}
T {ib0} 55 33.5 0 1 0.2 0.2 {}
T {ib1} 55 53.5 0 1 0.2 0.2 {}
T {ib2} 55 73.5 0 1 0.2 0.2 {}
T {ib3} 55 93.5 0 1 0.2 0.2 {}
T {ib4} 55 113.5 0 1 0.2 0.2 {}
T {ib5} 55 133.5 0 1 0.2 0.2 {}
T {ib6} 55 153.5 0 1 0.2 0.2 {}
T {ib7} 55 173.5 0 1 0.2 0.2 {}
T {@symname} -60 208 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
