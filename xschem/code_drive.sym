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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
L 4 -100 120 -80 120 {}
L 4 0 -40 0 -20 {}
L 4 0 200 0 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=code0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=code1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=code2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=code3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=code4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=force dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=on0 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=on1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=on2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=on3 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=on4 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=off0 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=off1 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=off2 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=off3 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=off4 dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=vg dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {code0} -75 -6.5 0 0 0.2 0.2 {}
T {code1} -75 13.5 0 0 0.2 0.2 {}
T {code2} -75 33.5 0 0 0.2 0.2 {}
T {code3} -75 53.5 0 0 0.2 0.2 {}
T {code4} -75 73.5 0 0 0.2 0.2 {}
T {force} -75 93.5 0 0 0.2 0.2 {}
T {on0} 75 -6.5 0 1 0.2 0.2 {}
T {on1} 75 13.5 0 1 0.2 0.2 {}
T {on2} 75 33.5 0 1 0.2 0.2 {}
T {on3} 75 53.5 0 1 0.2 0.2 {}
T {on4} 75 73.5 0 1 0.2 0.2 {}
T {off0} 75 93.5 0 1 0.2 0.2 {}
T {off1} 75 113.5 0 1 0.2 0.2 {}
T {off2} 75 133.5 0 1 0.2 0.2 {}
T {off3} 75 153.5 0 1 0.2 0.2 {}
T {off4} 75 173.5 0 1 0.2 0.2 {}
T {vg} -75 113.5 0 0 0.2 0.2 {}
T {vdd} 5 -18 0 0 0.15 0.15 {}
T {vss} 5 188 0 0 0.15 0.15 {}
T {@symname} -80 208 0 0 0.2 0.2 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
