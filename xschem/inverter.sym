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
L 4 -40 -20 -40 20 {}
L 4 -40 -20 20 0 {}
L 4 -40 20 20 0 {}
A 4 25 0 5 180 360 {}
L 4 30 0 40 0 {}
L 4 0 -20 0 -10 {}
L 4 0 10 0 20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -22.5 2.5 -17.5 {name=vdd dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=vss dir=inout}
T {@name} -40 -40 0 0 0.2 0.2 {}
