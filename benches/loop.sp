* stability of every feedback amplifier in its own loop, each loop broken at the amplifier input
* the loops are rebuilt around the cells with the loads that they see in the channel, because a
* loop inside a cell cannot be opened from a testbench: the dc path runs through 1 MH and the
* ac test signal enters through 1 F at the amplifier input
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vvs vs 0 0.2
vinj inj 0 dc 0 ac 1

* bias and vx buffer as in the channel, a second bias for the spare currents
xbias vdd 0 vg vxr b1 b2 b3 b4 b5 b7 b8 vdd bias
xbuf vdd 0 vxr vx vx b5 ota

* each sampling loop as it runs in the channel: transconductor through its closed hold switch
* into the hold capacitor, follower, memory device into the node; the memory that holds is its
* device to a source at vx, the ladders on the node and on the terminal are units to vs
* a1 samples: the input and feedback ladders on the node, the output copy and forward ladder on v
xg1 vdd 0 n1a vx o1 r1 b1 bn1 cn1 cp1 transconductor
xsn1 o1 vdd h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 o1 0 h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch1 h1 0 sky130_fd_pr__cap_mim_m3_1 w=166 l=166
xf1 h1 v1 b1 vdd 0 follower
xm1 n1 vg v1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo1 vx vg n1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl1a vs vg n1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl1b vs vg n1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xc1 vs vg v1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl1c vs vg v1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
iinj1 0 n1 0
l1 n1 n1a 1meg
c1 inj n1a 1

* b1 samples: damping ladder out on the node, its top (a series unit and the ladder) on v
xg2 vdd 0 n2a vx o2 r2 b2 bn2 cn2 cp2 transconductor
xsn2 o2 vdd h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 o2 0 h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch2 h2 0 sky130_fd_pr__cap_mim_m3_1 w=166 l=166
xf2 h2 v2 b2 vdd 0 follower
xm2 n2 vg v2 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo2 vx vg n2 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl2a vs vg n2 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl2b v2 vg d2 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl2c d2 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
iinj2 0 n2 0
l2 n2 n2a 1meg
c2 inj n2a 1

* a2 samples: the forward ladder out on the node, nothing on v
xg5 vdd 0 n5a vx o5 r5 b3 bn5 cn5 cp5 transconductor
xsn5 o5 vdd h5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5 o5 0 h5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch5 h5 0 sky130_fd_pr__cap_mim_m3_1 w=166 l=166
xf5 h5 v5 b3 vdd 0 follower
xm5 n5 vg v5 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo5 vx vg n5 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl5a vs vg n5 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
iinj5 0 n5 0
l5 n5 n5a 1meg
c5 inj n5a 1

* b2 samples: the feedback ladder on v
xg6 vdd 0 n6a vx o6 r6 b4 bn6 cn6 cp6 transconductor
xsn6 o6 vdd h6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp6 o6 0 h6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch6 h6 0 sky130_fd_pr__cap_mim_m3_1 w=166 l=166
xf6 h6 v6 b4 vdd 0 follower
xm6 n6 vg v6 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xo6 vx vg n6 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xl6a vs vg v6 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
iinj6 0 n6 0
l6 n6 n6a 1meg
c6 inj n6a 1

* memory's clipping current: the device with its terminal 20 mV above ground, where the
* follower's sink leaves too little drain voltage to hold it
vclip clip 0 0.02
ecx cx 0 vx 0 1
xclip cx vg clip 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08

* vx buffer: ladder dumps and switch junctions on its output
x3 vdd 0 vxr v3a v3 b7 ota
xld3a v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xld3b v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xld3c v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xld3d v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcl3 v3 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
l3 v3 v3a 1meg
c3 inj v3a 1

* calibration stage in its reading phase, the auto-zero switch replaced by 1 Tohm for the dc point
x4 vdd 0 vx q4a co4 b8 ota
xr4 co4 s4 0 sky130_fd_pr__res_high_po w=0.35 l=401
xc4 q4 s4 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
rdc4 co4 q4 1e12 noisy=0
xcp4 vx vg c4 0 sky130_fd_pr__nfet_01v8 w=1.25 l=12 m=6 mult=6 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcs4 c4 vdd s4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
l4 q4 q4a 1meg
c4 inj q4a 1

.control
ac dec 40 1 1g
let t1 = -v(n1)/v(n1a)
let t2 = -v(n2)/v(n2a)
let t5 = -v(n5)/v(n5a)
let t6 = -v(n6)/v(n6a)
let t3 = -v(v3)/v(v3a)
let t4 = -v(q4)/v(q4a)
foreach loop t1 t2 t5 t6 t3 t4
  let mag = db($loop)
  let ph = 180/pi*cph($loop)
  meas ac fc_$loop when mag=0 fall=last
  meas ac phc_$loop find ph when mag=0 fall=last
  * the phase margin is read at the last unity-gain crossing, because below 10 Hz the 1 MH of
  * the break no longer opens the calibration stage's loop and its gain crosses 0 dB there too;
  * the phase is unwrapped from dc, so the margin is taken modulo 360 degrees
  let pm = 180 + phc_$loop
  let pm = pm - 360 * floor((pm + 180) / 360)
  * the gain margin is the largest loop gain above the crossing where the phase, counted from
  * the crossing, has passed -180, or, where it never does below 1 GHz, the loop gain at 1 GHz
  let shifted = ph - phc_$loop + pm - 180
  let past = (shifted le -180) * (frequency ge fc_$loop)
  let worst = vecmax(mag * past - 400 * (1 - past))
  if worst lt -399
    let worst = mag[length(mag) - 1]
  end
  let gm = -worst
  echo "pm_deg = $&pm"
  echo "gm_db = $&gm"
  let fc_khz = fc_$loop / 1000
  echo "fc_khz = $&fc_khz"
end

* dc gain of each transconductor over the held range, from the hold node's change against the
* node's own, with the loop closed through the inductor
op
let imax = abs(i(vclip))
let imax_ua = 1e6 * imax
echo "imax_ua = $&imax_ua"
let stride = imax / 40
set top = "$&imax"
set stride = "$&stride"
foreach loop 1 2 5 6
  dc iinj$loop -$top $top $stride
  let gain = -deriv(v(h$loop)) / deriv(v(n$loop))
  let gain_db = db(vecmin(abs(gain)))
  echo "gain_db = $&gain_db"
  let hold_low = vecmin(v(h$loop))
  let hold_high = vecmax(v(h$loop))
  echo "hold_low_v = $&hold_low"
  echo "hold_high_v = $&hold_high"
end
.endc
