v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1440 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1440 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -1500 -40 0 0 {name=p3 lab=iin}
C {opin.sym} -1440 40 0 0 {name=p4 lab=iout}
C {opin.sym} -1440 80 0 0 {name=p5 lab=vx}
C {ipin.sym} -1500 0 0 0 {name=p6 lab=phi1}
C {ipin.sym} -1500 40 0 0 {name=p7 lab=phi2}
C {ipin.sym} -1500 80 0 0 {name=p8 lab=phi1e}
C {ipin.sym} -1500 120 0 0 {name=p9 lab=code0}
C {ipin.sym} -1500 160 0 0 {name=p10 lab=code1}
C {ipin.sym} -1500 200 0 0 {name=p11 lab=code2}
C {ipin.sym} -1500 240 0 0 {name=p12 lab=code3}
C {ipin.sym} -1500 280 0 0 {name=p13 lab=code4}
C {ipin.sym} -1500 320 0 0 {name=p14 lab=trim0}
C {ipin.sym} -1500 360 0 0 {name=p15 lab=trim1}
C {ipin.sym} -1500 400 0 0 {name=p16 lab=trim2}
C {ipin.sym} -1500 440 0 0 {name=p17 lab=trim3}
C {ipin.sym} -1500 480 0 0 {name=p18 lab=trim4}
C {ipin.sym} -1500 520 0 0 {name=p19 lab=cal_en}
C {ipin.sym} -1500 560 0 0 {name=p20 lab=comp_clk}
C {opin.sym} -1440 120 0 0 {name=p21 lab=comp_out}
C {ipin.sym} -1500 600 0 0 {name=p22 lab=tst}
C {ipin.sym} -1500 640 0 0 {name=p23 lab=zero}
T {ports} -1620 -120 0 0 0.4 0.4 {}
T {bias and vx buffer} -1180 -120 0 0 0.4 0.4 {}
C {bias.sym} -1100 0 0 0 {name=xbias}
C {lab_pin.sym} -1100 -40 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1100 220 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 0 0 1 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} -1020 20 0 1 {name=l4 sig_type=std_logic lab=vxr}
C {lab_pin.sym} -1020 40 0 1 {name=l5 sig_type=std_logic lab=ib0}
C {lab_pin.sym} -1020 60 0 1 {name=l6 sig_type=std_logic lab=ib1}
C {lab_pin.sym} -1020 80 0 1 {name=l7 sig_type=std_logic lab=ib2}
C {lab_pin.sym} -1020 100 0 1 {name=l8 sig_type=std_logic lab=ib3}
C {lab_pin.sym} -1020 120 0 1 {name=l9 sig_type=std_logic lab=ib4}
C {lab_pin.sym} -1020 140 0 1 {name=l10 sig_type=std_logic lab=ib5}
C {lab_pin.sym} -1020 160 0 1 {name=l11 sig_type=std_logic lab=ib6}
C {lab_pin.sym} -1020 180 0 1 {name=l12 sig_type=std_logic lab=ib7}
C {ota.sym} -1100 340 0 0 {name=xbuf}
C {lab_pin.sym} -1100 300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1100 420 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 340 0 0 {name=l15 sig_type=std_logic lab=vxr}
C {lab_pin.sym} -1180 360 0 0 {name=l16 sig_type=std_logic lab=vx}
C {lab_pin.sym} -1020 340 0 1 {name=l17 sig_type=std_logic lab=vx}
C {lab_pin.sym} -1180 380 0 0 {name=l18 sig_type=std_logic lab=ib4}
T {code drive} -760 -120 0 0 0.4 0.4 {}
T {forced to 31 during calibration} -760 -90 0 0 0.25 0.25 {}
C {code_drive.sym} -660 0 0 0 {name=xcode}
C {lab_pin.sym} -760 0 0 0 {name=l19 sig_type=std_logic lab=code0}
C {lab_pin.sym} -760 20 0 0 {name=l20 sig_type=std_logic lab=code1}
C {lab_pin.sym} -760 40 0 0 {name=l21 sig_type=std_logic lab=code2}
C {lab_pin.sym} -760 60 0 0 {name=l22 sig_type=std_logic lab=code3}
C {lab_pin.sym} -760 80 0 0 {name=l23 sig_type=std_logic lab=code4}
C {lab_pin.sym} -760 100 0 0 {name=l24 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} -560 0 0 1 {name=l25 sig_type=std_logic lab=on0}
C {lab_pin.sym} -560 20 0 1 {name=l26 sig_type=std_logic lab=on1}
C {lab_pin.sym} -560 40 0 1 {name=l27 sig_type=std_logic lab=on2}
C {lab_pin.sym} -560 60 0 1 {name=l28 sig_type=std_logic lab=on3}
C {lab_pin.sym} -560 80 0 1 {name=l29 sig_type=std_logic lab=on4}
C {lab_pin.sym} -560 100 0 1 {name=l30 sig_type=std_logic lab=off0}
C {lab_pin.sym} -560 120 0 1 {name=l31 sig_type=std_logic lab=off1}
C {lab_pin.sym} -560 140 0 1 {name=l32 sig_type=std_logic lab=off2}
C {lab_pin.sym} -560 160 0 1 {name=l33 sig_type=std_logic lab=off3}
C {lab_pin.sym} -560 180 0 1 {name=l34 sig_type=std_logic lab=off4}
C {lab_pin.sym} -760 120 0 0 {name=l35 sig_type=std_logic lab=vg}
C {lab_pin.sym} -660 -40 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 220 0 1 {name=l37 sig_type=std_logic lab=vss}
T {integrators} -240 -120 0 0 0.4 0.4 {}
C {int1.sym} -160 0 0 0 {name=xint1}
C {lab_pin.sym} -260 0 0 0 {name=l38 sig_type=std_logic lab=iin}
C {lab_pin.sym} -60 0 0 1 {name=l39 sig_type=std_logic lab=sum}
C {lab_pin.sym} -60 20 0 1 {name=l40 sig_type=std_logic lab=fwd}
C {lab_pin.sym} -60 40 0 1 {name=l41 sig_type=std_logic lab=io}
C {lab_pin.sym} -260 20 0 0 {name=l42 sig_type=std_logic lab=vx}
C {lab_pin.sym} -260 40 0 0 {name=l43 sig_type=std_logic lab=vg}
C {lab_pin.sym} -260 60 0 0 {name=l44 sig_type=std_logic lab=ib0}
C {lab_pin.sym} -260 80 0 0 {name=l46z sig_type=std_logic lab=zero}
C {lab_pin.sym} -260 100 0 0 {name=l46 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -260 120 0 0 {name=l47 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -260 140 0 0 {name=l48 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -260 160 0 0 {name=l49 sig_type=std_logic lab=tst}
C {lab_pin.sym} -260 180 0 0 {name=l50 sig_type=std_logic lab=on0}
C {lab_pin.sym} -260 200 0 0 {name=l51 sig_type=std_logic lab=on1}
C {lab_pin.sym} -260 220 0 0 {name=l52 sig_type=std_logic lab=on2}
C {lab_pin.sym} -260 240 0 0 {name=l53 sig_type=std_logic lab=on3}
C {lab_pin.sym} -260 260 0 0 {name=l54 sig_type=std_logic lab=on4}
C {lab_pin.sym} -260 280 0 0 {name=l55 sig_type=std_logic lab=off0}
C {lab_pin.sym} -260 300 0 0 {name=l56 sig_type=std_logic lab=off1}
C {lab_pin.sym} -260 320 0 0 {name=l57 sig_type=std_logic lab=off2}
C {lab_pin.sym} -260 340 0 0 {name=l58 sig_type=std_logic lab=off3}
C {lab_pin.sym} -260 360 0 0 {name=l59 sig_type=std_logic lab=off4}
C {lab_pin.sym} -160 -40 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 400 0 1 {name=l61 sig_type=std_logic lab=vss}
C {core.sym} 360 0 0 0 {name=xint2}
C {lab_pin.sym} 460 0 0 1 {name=l62 sig_type=std_logic lab=fwd}
C {lab_pin.sym} 260 0 0 0 {name=l63 sig_type=std_logic lab=sum}
C {lab_pin.sym} 260 20 0 0 {name=l64 sig_type=std_logic lab=vx}
C {lab_pin.sym} 260 40 0 0 {name=l65 sig_type=std_logic lab=vg}
C {lab_pin.sym} 260 60 0 0 {name=l66 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 260 80 0 0 {name=l68z sig_type=std_logic lab=zero}
C {lab_pin.sym} 260 100 0 0 {name=l68 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 260 120 0 0 {name=l69 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 260 140 0 0 {name=l70 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 260 160 0 0 {name=l71 sig_type=std_logic lab=tst}
C {lab_pin.sym} 260 180 0 0 {name=l72 sig_type=std_logic lab=on0}
C {lab_pin.sym} 260 200 0 0 {name=l73 sig_type=std_logic lab=on1}
C {lab_pin.sym} 260 220 0 0 {name=l74 sig_type=std_logic lab=on2}
C {lab_pin.sym} 260 240 0 0 {name=l75 sig_type=std_logic lab=on3}
C {lab_pin.sym} 260 260 0 0 {name=l76 sig_type=std_logic lab=on4}
C {lab_pin.sym} 260 280 0 0 {name=l77 sig_type=std_logic lab=off0}
C {lab_pin.sym} 260 300 0 0 {name=l78 sig_type=std_logic lab=off1}
C {lab_pin.sym} 260 320 0 0 {name=l79 sig_type=std_logic lab=off2}
C {lab_pin.sym} 260 340 0 0 {name=l80 sig_type=std_logic lab=off3}
C {lab_pin.sym} 260 360 0 0 {name=l81 sig_type=std_logic lab=off4}
C {lab_pin.sym} 360 -40 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 400 0 1 {name=l83 sig_type=std_logic lab=vss}
T {output trim and calibration routing} 760 -120 0 0 0.4 0.4 {}
C {trim_dac.sym} 880 0 0 0 {name=xdac}
C {lab_pin.sym} 880 -40 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 140 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l86 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 800 20 0 0 {name=l87 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 800 40 0 0 {name=l88 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 800 60 0 0 {name=l89 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 800 80 0 0 {name=l90 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 960 0 0 1 {name=l91 sig_type=std_logic lab=io}
C {lab_pin.sym} 800 100 0 0 {name=l92 sig_type=std_logic lab=ib6}
T {the output switch matches the steering switches} 760 170 0 0 0.25 0.25 {}
T {nrd and nrs are set to the model default, as in the cells,
because the symbol default adds series resistance} 760 196 0 0 0.2 0.2 {}
C {inverter.sym} 860 280 0 0 {name=xcalb}
C {lab_pin.sym} 800 280 0 0 {name=l93 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 920 280 0 1 {name=l94 sig_type=std_logic lab=calb}
C {lab_pin.sym} 860 260 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 280 0 0 {name=so
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 250 0 1 {name=l97 sig_type=std_logic lab=io}
C {lab_pin.sym} 1080 280 0 0 {name=l98 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1120 310 0 1 {name=l99 sig_type=std_logic lab=iout}
N 1120 280 1180 280 {lab=vss}
C {lab_pin.sym} 1180 280 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=sc
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 370 0 1 {name=l101 sig_type=std_logic lab=io}
C {lab_pin.sym} 1080 400 0 0 {name=l102 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1120 430 0 1 {name=l103 sig_type=std_logic lab=sc}
N 1120 400 1180 400 {lab=vss}
C {lab_pin.sym} 1180 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=si
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 490 0 1 {name=l105 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1080 520 0 0 {name=l106 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1120 550 0 1 {name=l107 sig_type=std_logic lab=vx}
N 1120 520 1180 520 {lab=vss}
C {lab_pin.sym} 1180 520 0 1 {name=l108 sig_type=std_logic lab=vss}
T {calibration transimpedance stage} 760 640 0 0 0.4 0.4 {}
T {auto-zeroed in phase 1, powered only in calibration} 760 670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 780 0 0 {name=sp
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 750 0 1 {name=l109 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 840 780 0 0 {name=l110 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 880 810 0 1 {name=l111 sig_type=std_logic lab=ibc}
N 880 780 940 780 {lab=vss}
C {lab_pin.sym} 940 780 0 1 {name=l112 sig_type=std_logic lab=vss}
C {ota.sym} 1100 760 0 0 {name=xcal}
C {lab_pin.sym} 1100 720 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 840 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 760 0 0 {name=l115 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1020 780 0 0 {name=l116 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1180 760 0 1 {name=l117 sig_type=std_logic lab=co}
C {lab_pin.sym} 1020 800 0 0 {name=l118 sig_type=std_logic lab=ibc}
C {sky130_fd_pr/res_high_po.sym} 1420 780 0 0 {name=rcal
W=0.35
L=401
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 810 0 0 {name=l119 sig_type=std_logic lab=co}
C {lab_pin.sym} 1420 750 0 0 {name=l120 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1400 780 0 0 {name=l121 sig_type=std_logic lab=vss}
T {400k} 1440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 780 0 0 {name=caz W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l122 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1620 810 0 0 {name=l123 sig_type=std_logic lab=sc}
T {4 pF, ten times the amplifier input} 1580 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 960 0 0 {name=saz1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 930 0 1 {name=l124 sig_type=std_logic lab=qc}
C {lab_pin.sym} 840 960 0 0 {name=l125 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 880 990 0 1 {name=l126 sig_type=std_logic lab=co}
N 880 960 940 960 {lab=vss}
C {lab_pin.sym} 940 960 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=saz2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 930 0 1 {name=l128 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1080 960 0 0 {name=l129 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1120 990 0 1 {name=l130 sig_type=std_logic lab=vx}
N 1120 960 1180 960 {lab=vss}
C {lab_pin.sym} 1180 960 0 1 {name=l131 sig_type=std_logic lab=vss}
C {comparator.sym} 1420 960 0 0 {name=xcmp}
C {lab_pin.sym} 1420 920 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1040 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 960 0 0 {name=l134 sig_type=std_logic lab=co}
C {lab_pin.sym} 1340 980 0 0 {name=l135 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1340 1000 0 0 {name=l136 sig_type=std_logic lab=comp_clk}
C {lab_pin.sym} 1500 960 0 1 {name=l137 sig_type=std_logic lab=comp_out}
T {wire loads} -1180 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 660 0 0 {name=wvx W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1120 630 0 0 {name=l138 sig_type=std_logic lab=vx}
C {lab_pin.sym} -1120 690 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -940 660 0 0 {name=wvg W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -940 630 0 0 {name=l140 sig_type=std_logic lab=vg}
C {lab_pin.sym} -940 690 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 660 0 0 {name=wp1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -760 630 0 0 {name=l142 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -760 690 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 660 0 0 {name=wp2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -580 630 0 0 {name=l144 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -580 690 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 660 0 0 {name=wpe W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 630 0 0 {name=l146 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} -400 690 0 0 {name=l147 sig_type=std_logic lab=vss}
