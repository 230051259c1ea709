.subckt follower h v ib vdd vss

* flipped follower: xmf carries the fixed current of xmb, so v sits one gate-source voltage
* under h, and xms sinks whatever the memory device, its ladders and its copy return
* xmf and xmp have their body on v (isolated p-well). Without the body effect the shift stays
* near 0.5 V up to v = 0.53 V, which keeps the negative states under the transconductor's top at ss.
xmb x ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA
xmf x h v v sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xms v g vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; sinks 130 uA with 20 mV across it at ss

* level shift into the sink gate
* without it x settles at v once xms idles, xmf leaves saturation and xms turns into a diode on v
xml vdd x g vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, less puts a pole at g close to the follower crossover
xmk g nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plain follower beside it, which sources beyond the fixed current once xms turns off
xmp vdd h v v sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 6 uA idle, sources 47 uA at v = 0.53 V with h at 1.11 V at ss

* loop compensation
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends follower
