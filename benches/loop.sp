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
xbias vdd 0 vg vxr b1 b2 b3 b4 b5 vdd vdd vdd bias
xbuf vdd 0 vxr vx vx b5 ota

* memory while sampling: sampling amplifier through its switches, input device, hold capacitor
* behind the track switch, a copy and a ladder into its node
x1 vdd 0 vx n1a o1 b1 bn1 cn1 cp1 mota
xsn1 n1 vdd s1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso1 o1 vdd v1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtr1 v1 vdd h1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch1 h1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xsw1 n1 vdd ni1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi1 ni1 vg v1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcp1 vs vg c1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcs1 c1 vdd n1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld1 vs vg n1 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xwv1 v1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
l1 s1 n1a 1meg
c1 inj n1a 1

* memory while holding: hold amplifier following the hold capacitor and sensing v behind its
* output switch, which drives two copies and a ladder
x2 vdd 0 hin2 f2a o2 b1 bn1 cn1 cp1 fota
xsi2 h2 vdd hin2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2 v2 vdd f2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso2 o2 vdd v2 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
rh2 h2 vx 1e9
xch2 h2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcp2 v2 vg c2 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcs2 c2 vdd vx 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcq2 v2 vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xld2 v2 vg vx 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xwv2 v2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
l2 f2 f2a 1meg
c2 inj f2a 1

* vx buffer: ladder dumps and switch junctions on its output
x3 vdd 0 vxr v3a v3 b3 ota
xld3a v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xld3b v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xld3c v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xld3d v3 vg vs 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10.45 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcl3 v3 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
l3 v3 v3a 1meg
c3 inj v3a 1

* calibration stage in its reading phase, the auto-zero switch replaced by 1 Tohm for the dc point
x4 vdd 0 vx q4a co4 b4 ota
xr4 co4 s4 0 sky130_fd_pr__res_high_po w=0.35 l=401
xc4 q4 s4 sky130_fd_pr__cap_mim_m3_1 w=45 l=45
rdc4 co4 q4 1e12 noisy=0
xcp4 vs vg c4 0 sky130_fd_pr__nfet_01v8 w=1.25 l=10 m=5 ad=0.36 as=0.36 pd=3.08 ps=3.08
xcs4 c4 vdd s4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
l4 q4 q4a 1meg
c4 inj q4a 1

.control
ac dec 40 1 1g
let t1 = -v(n1)/v(n1a)
let t2 = -v(f2)/v(f2a)
let t3 = -v(v3)/v(v3a)
let t4 = -v(q4)/v(q4a)
foreach loop t1 t2 t3 t4
  let mag = db($loop)
  let ph = 180/pi*cph($loop)
  meas ac fc_$loop when mag=0
  meas ac phc_$loop find ph when mag=0
  let pm = 180 + phc_$loop
  * the phase margin is read at the first unity-gain crossing
  * the gain margin is the largest loop gain where the phase has passed -180, or, where it
  * never does below 1 GHz, the loop gain at 1 GHz
  let past = ph le -180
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
.endc
