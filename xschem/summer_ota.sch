v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Summing amplifier: two-stage Miller OTA with CMFB} -400 -200 0 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {opin.sym} -400 160 0 0 {name=p5 lab=cm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=cmfb}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {bias} 0 20 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPB0
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 110 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 140 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the 10 uA out of ib, W/L 8 keeps Vsg low at slow_cold} 40 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 140 0 0 {name=MPB1
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 110 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 170 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 140 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 360 140 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {one unit into vbn} 380 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 140 0 0 {name=MNB1
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 110 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 170 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 140 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 140 0 0 {name=l12 sig_type=std_logic lab=vss}
T {vbn diode, 10 uA unit} 720 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 140 0 0 {name=MNB2
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 110 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1040 170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 140 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 140 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one unit into the cascode diode} 1060 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 140 0 0 {name=MPB2
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 110 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 170 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1340 140 0 0 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 140 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {W/L 1 leaves 0.2-0.3 V across the PMOS sources} 1400 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 140 0 0 {name=CDB0 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 110 0 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 170 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1 pF to vdd: sources follow the supply} 1730 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CDB1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 0 470 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {0.5 pF to vdd} 30 390 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 440 0 0 {name=CDB2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 470 0 0 {name=l26 sig_type=std_logic lab=vss}
T {0.2 pF to vss} 370 390 0 0 0 0.16 0.16 {}
T {input stage} 0 700 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 820 0 0 {name=M1
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 790 0 0 {name=l27 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 850 0 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 820 0 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 820 0 0 {name=l30 sig_type=std_logic lab=vss}
T {lvt pair, 45 uA each, gm about 0.8 mS} 40 770 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 820 0 0 {name=M2
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 790 0 0 {name=l31 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 360 850 0 0 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 820 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 360 820 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 820 0 0 {name=MT
L=1
W=45
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 790 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 850 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 820 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 820 0 0 {name=l38 sig_type=std_logic lab=vss}
T {9 units, 90 uA} 720 770 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 820 0 0 {name=MLBP
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 790 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 850 0 0 {name=l40 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1000 820 0 0 {name=l41 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1040 820 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {6 units of MD1, the whole load} 1060 770 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 820 0 0 {name=MLBN
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 790 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 850 0 0 {name=l44 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1340 820 0 0 {name=l45 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1380 820 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 820 0 0 {name=MK1P
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 790 0 0 {name=l47 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1720 850 0 0 {name=l48 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1680 820 0 0 {name=l49 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1720 820 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {cascode at the density of M9} 1740 770 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MK1N
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1090 0 0 {name=l51 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 20 1150 0 0 {name=l52 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 1120 0 0 {name=l53 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 1120 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1120 0 0 {name=MSKP
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1090 0 0 {name=l55 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 360 1150 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1120 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 1120 0 0 {name=l58 sig_type=std_logic lab=vss}
T {one unit pull-down} 380 1070 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1120 0 0 {name=MSKN
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 1090 0 0 {name=l59 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 700 1150 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1120 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 1120 0 0 {name=l62 sig_type=std_logic lab=vss}
T {The loads carry no fixed current. With both inputs near ground the pull-downs turn the output
stage off, so the storage loop cannot latch with inputs and outputs low at power-up.} 0 1400 0 0 0 0.2 0.2 {}
T {output stage} 0 1500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=M5P
L=0.5
W=14
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1590 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1650 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1620 0 0 {name=l65 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 1620 0 0 {name=l66 sig_type=std_logic lab=vss}
T {55 uA, gm 0.8 mS for the storage loop} 40 1570 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1620 0 0 {name=M5N
L=0.5
W=14
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1590 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 1650 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1620 0 0 {name=l69 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 360 1620 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 1620 0 0 {name=M7P
L=1
W=48
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 1590 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1650 0 0 {name=l72 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 660 1620 0 0 {name=l73 sig_type=std_logic lab=ib}
C {lab_pin.sym} 700 1620 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {source, 6 units} 720 1570 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1620 0 0 {name=M7N
L=1
W=48
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1590 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1650 0 0 {name=l76 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1000 1620 0 0 {name=l77 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1040 1620 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1620 0 0 {name=M9P
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 1590 0 0 {name=l79 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 1380 1650 0 0 {name=l80 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 1620 0 0 {name=l81 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1620 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {cascode, 0.2 V left at full swing} 1400 1570 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1620 0 0 {name=M9N
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 1590 0 0 {name=l83 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1720 1650 0 0 {name=l84 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 1620 0 0 {name=l85 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1720 1620 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1920 0 0 {name=RZP
L=12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1890 0 0 {name=l87 sig_type=std_logic lab=zp}
C {lab_pin.sym} 0 1950 0 0 {name=l88 sig_type=std_logic lab=o1p}
C {lab_pin.sym} -20 1920 0 0 {name=l89 sig_type=std_logic lab=vss}
T {about 3 kohm, zero near the output pole} 30 1870 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 1920 0 0 {name=RZN
L=12
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 340 1890 0 0 {name=l90 sig_type=std_logic lab=zn}
C {lab_pin.sym} 340 1950 0 0 {name=l91 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 320 1920 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1920 0 0 {name=CCP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 1890 0 0 {name=l93 sig_type=std_logic lab=zp}
C {lab_pin.sym} 680 1950 0 0 {name=l94 sig_type=std_logic lab=outp}
T {Cc, 2.07 pF} 710 1870 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1920 0 0 {name=CCN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l95 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1020 1950 0 0 {name=l96 sig_type=std_logic lab=outn}
T {common-mode sense and feedback} 0 2180 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2300 0 0 {name=RCMP
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2270 0 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2330 0 0 {name=l98 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 2300 0 0 {name=l99 sig_type=std_logic lab=vss}
T {300 kohm, light load for the output gain} 30 2250 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 2300 0 0 {name=RCMN
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 340 2270 0 0 {name=l100 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 2330 0 0 {name=l101 sig_type=std_logic lab=cm}
C {lab_pin.sym} 320 2300 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 2300 0 0 {name=CCMP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 2270 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 2330 0 0 {name=l104 sig_type=std_logic lab=cm}
T {0.1 pF across the sense for the CM loop} 710 2250 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2300 0 0 {name=CCMN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 2330 0 0 {name=l106 sig_type=std_logic lab=cm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 2300 0 0 {name=MC1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 2270 0 0 {name=l107 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1380 2330 0 0 {name=l108 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1340 2300 0 0 {name=l109 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1380 2300 0 0 {name=l110 sig_type=std_logic lab=vss}
T {CMFB pair, 10 uA each} 1400 2250 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2300 0 0 {name=MC2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 2270 0 0 {name=l111 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 1720 2330 0 0 {name=l112 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1680 2300 0 0 {name=l113 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 2300 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MCT
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 0 {name=l115 sig_type=std_logic lab=ct}
C {lab_pin.sym} 20 2630 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2600 0 0 {name=l118 sig_type=std_logic lab=vss}
T {2 units, 20 uA} 40 2550 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2600 0 0 {name=MD1
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 2570 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 2630 0 0 {name=l120 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 2600 0 0 {name=l121 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 360 2600 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {diode mirrored into MLBP and MLBN} 380 2550 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 2600 0 0 {name=MKD1
L=0.5
W=3.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 2570 0 0 {name=l123 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 2630 0 0 {name=l124 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 660 2600 0 0 {name=l125 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 700 2600 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {cascode, same Vsd as MLBP for a true ratio} 720 2550 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2600 0 0 {name=MD2
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 2570 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 2630 0 0 {name=l128 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1000 2600 0 0 {name=l129 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 1040 2600 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {matching diode} 1060 2550 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2600 0 0 {name=MKD2
L=0.5
W=3.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 2570 0 0 {name=l131 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1380 2630 0 0 {name=l132 sig_type=std_logic lab=vcmx}
C {lab_pin.sym} 1340 2600 0 0 {name=l133 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 2600 0 0 {name=l134 sig_type=std_logic lab=vdd}
