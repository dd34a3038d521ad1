v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=fbp}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=fbn}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=tapp}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=tapn}
C {opin.sym} -400 -960 0 0 {name=p7 lab=cm}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=cmfb}
C {opin.sym} -400 -880 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -840 0 0 {name=p10 lab=outn}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=vcm}
C {iopin.sym} -400 -760 0 0 {name=p12 lab=ib}
C {iopin.sym} -400 -720 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -680 0 0 {name=p14 lab=vss}
T {DDA: two lvt pairs, folded cascode, Miller output stage, CMFB, on-cell 10x divider} -400 -1300 0 0 0.2 0.2 {}
T {Bias from the 10 uA that leaves ib} 0 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPB0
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
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode, one 10 uA unit} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MPB1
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
C {lab_pin.sym} 270 -630 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -570 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 230 -600 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 270 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -450 0 0 {name=MNB1
L=1
W=2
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
C {lab_pin.sym} 270 -480 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 -420 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 -450 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 -450 0 0 {name=l12 sig_type=std_logic lab=vss}
T {NMOS unit diode, 10 uA} 310 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -450 0 0 {name=MNB2
L=1
W=2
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
C {lab_pin.sym} 520 -480 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 520 -420 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -450 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 -450 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MPB2
L=4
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
C {lab_pin.sym} 520 -630 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -570 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 480 -600 0 0 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 520 -600 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {weak diode sets PMOS cascode gate} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -600 0 0 {name=MPB3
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
C {lab_pin.sym} 770 -630 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -570 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 730 -600 0 0 {name=l23 sig_type=std_logic lab=ib}
C {lab_pin.sym} 770 -600 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 -450 0 0 {name=MNB3
L=4
W=1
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
C {lab_pin.sym} 770 -480 0 0 {name=l25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 770 -420 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 -450 0 0 {name=l27 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 770 -450 0 0 {name=l28 sig_type=std_logic lab=vss}
T {weak diode sets NMOS cascode gate} 810 -470 0 0 0.2 0.2 {}
T {Signal and feedback pairs, separate matched tails} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.5
W=20
nf=4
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
C {lab_pin.sym} 20 -30 0 0 {name=l29 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 30 0 0 {name=l30 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 0 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {lvt for headroom at 0.81 V; gm set by noise} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
L=0.5
W=20
nf=4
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
C {lab_pin.sym} 220 -30 0 0 {name=l33 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 220 30 0 0 {name=l34 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 180 0 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=M3
L=0.5
W=20
nf=4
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
C {lab_pin.sym} 470 -30 0 0 {name=l37 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 470 30 0 0 {name=l38 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 430 0 0 0 {name=l39 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 470 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 0 0 0 {name=M4
L=0.5
W=20
nf=4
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
C {lab_pin.sym} 670 -30 0 0 {name=l41 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 670 30 0 0 {name=l42 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 630 0 0 0 {name=l43 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 670 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MT1
L=1
W=22
nf=4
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
C {lab_pin.sym} 120 120 0 0 {name=l45 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 120 180 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 150 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 150 0 0 {name=l48 sig_type=std_logic lab=vss}
T {tail, 11 NMOS units} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 150 0 0 {name=MT2
L=1
W=22
nf=4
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
C {lab_pin.sym} 570 120 0 0 {name=l49 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 570 180 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 150 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 570 150 0 0 {name=l52 sig_type=std_logic lab=vss}
T {tail, 11 NMOS units} 610 130 0 0 0.2 0.2 {}
T {Folded cascode} 1000 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=MPTP
L=1
W=72
nf=8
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
C {lab_pin.sym} 1020 -280 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -220 0 0 {name=l54 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 980 -250 0 0 {name=l55 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -250 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {fixed part of the fold current} 1060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=MPTN
L=1
W=72
nf=8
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
C {lab_pin.sym} 1420 -280 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -220 0 0 {name=l58 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1380 -250 0 0 {name=l59 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 -250 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MPCP
L=1
W=32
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
C {lab_pin.sym} 1220 -280 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -220 0 0 {name=l62 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1180 -250 0 0 {name=l63 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1220 -250 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {CMFB part of the fold current} 1260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPCN
L=1
W=32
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
C {lab_pin.sym} 1620 -280 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -220 0 0 {name=l66 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1580 -250 0 0 {name=l67 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1620 -250 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MPKP
L=0.5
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
C {lab_pin.sym} 1020 -110 0 0 {name=l69 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1020 -50 0 0 {name=l70 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 980 -80 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 -80 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=MPKN
L=0.5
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
C {lab_pin.sym} 1420 -110 0 0 {name=l73 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1420 -50 0 0 {name=l74 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1380 -80 0 0 {name=l75 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 -80 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MNKP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 50 0 0 {name=l77 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1020 110 0 0 {name=l78 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 980 80 0 0 {name=l79 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 80 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MNKN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 50 0 0 {name=l81 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1420 110 0 0 {name=l82 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1380 80 0 0 {name=l83 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1420 80 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 230 0 0 {name=MNSP
L=1
W=4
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
C {lab_pin.sym} 1020 200 0 0 {name=l85 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1020 260 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 230 0 0 {name=l87 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 230 0 0 {name=l88 sig_type=std_logic lab=vss}
T {cascode branch current} 1060 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 230 0 0 {name=MNSN
L=1
W=4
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
C {lab_pin.sym} 1420 200 0 0 {name=l89 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1420 260 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 230 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 230 0 0 {name=l92 sig_type=std_logic lab=vss}
T {Miller output stage, the divider is its load} 2000 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=MPOP
L=1
W=44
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
C {lab_pin.sym} 2020 -180 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -120 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 -150 0 0 {name=l95 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 -150 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {output current source} 2060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=MPON
L=1
W=44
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
C {lab_pin.sym} 2420 -180 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -120 0 0 {name=l98 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2380 -150 0 0 {name=l99 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 -150 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNOP
L=0.5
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
C {lab_pin.sym} 2020 70 0 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2020 130 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=l103 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 2020 100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {gm sets the second pole} 2060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNON
L=0.5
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
C {lab_pin.sym} 2420 70 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 130 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l107 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2420 100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 -200 0 0 {name=RZP
W=5
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l109 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 2200 -170 0 0 {name=l110 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2180 -200 0 0 {name=l111 sig_type=std_logic lab=vss}
T {nulling resistor, above 1/gm of the driver} 2240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -200 0 0 {name=RZN
W=5
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -230 0 0 {name=l112 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2600 -170 0 0 {name=l113 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2580 -200 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -50 0 0 {name=CCP model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -80 0 0 {name=l115 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2200 -20 0 0 {name=l116 sig_type=std_logic lab=outp}
T {Miller cap, sets 100 MHz GBW with the pair gm} 2240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -50 0 0 {name=CCN model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -80 0 0 {name=l117 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2600 -20 0 0 {name=l118 sig_type=std_logic lab=outn}
T {Common-mode error amplifier, degenerated to keep the CM loop near the differential one} 3000 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -150 0 0 {name=MPD1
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
C {lab_pin.sym} 3020 -180 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -120 0 0 {name=l120 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2980 -150 0 0 {name=l121 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 3020 -150 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -150 0 0 {name=MPD2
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
C {lab_pin.sym} 3320 -180 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -120 0 0 {name=l124 sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 3280 -150 0 0 {name=l125 sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 3320 -150 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MC1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 0 {name=l127 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 3020 30 0 0 {name=l128 sig_type=std_logic lab=cms1}
C {lab_pin.sym} 2980 0 0 0 {name=l129 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3020 0 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=MC2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 -30 0 0 {name=l131 sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 3320 30 0 0 {name=l132 sig_type=std_logic lab=cms2}
C {lab_pin.sym} 3280 0 0 0 {name=l133 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3320 0 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=MCT1
L=1
W=2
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
C {lab_pin.sym} 3020 120 0 0 {name=l135 sig_type=std_logic lab=cms1}
C {lab_pin.sym} 3020 180 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 150 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 150 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=MCT2
L=1
W=2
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
C {lab_pin.sym} 3320 120 0 0 {name=l139 sig_type=std_logic lab=cms2}
C {lab_pin.sym} 3320 180 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 150 0 0 {name=l141 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3320 150 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3150 60 0 0 {name=RDEG
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3150 30 0 0 {name=l143 sig_type=std_logic lab=cms1}
C {lab_pin.sym} 3150 90 0 0 {name=l144 sig_type=std_logic lab=cms2}
C {lab_pin.sym} 3130 60 0 0 {name=l145 sig_type=std_logic lab=vss}
T {source degeneration} 3190 40 0 0 0.2 0.2 {}
T {Feedback divider, one res_high_po per 1 kohm unit: R1 = 9 units, R2 = 1 unit per side} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RA1
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l146 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 630 0 0 {name=l147 sig_type=std_logic lab=a_1}
C {lab_pin.sym} -20 600 0 0 {name=l148 sig_type=std_logic lab=vss}
T {unit 5 um wide for matching} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 600 0 0 {name=RA2
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 570 0 0 {name=l149 sig_type=std_logic lab=a_1}
C {lab_pin.sym} 80 630 0 0 {name=l150 sig_type=std_logic lab=a_2}
C {lab_pin.sym} 60 600 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 600 0 0 {name=RA3
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 570 0 0 {name=l152 sig_type=std_logic lab=a_2}
C {lab_pin.sym} 160 630 0 0 {name=l153 sig_type=std_logic lab=a_3}
C {lab_pin.sym} 140 600 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 600 0 0 {name=RA4
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 570 0 0 {name=l155 sig_type=std_logic lab=a_3}
C {lab_pin.sym} 240 630 0 0 {name=l156 sig_type=std_logic lab=a_4}
C {lab_pin.sym} 220 600 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 600 0 0 {name=RA5
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 570 0 0 {name=l158 sig_type=std_logic lab=a_4}
C {lab_pin.sym} 320 630 0 0 {name=l159 sig_type=std_logic lab=a_5}
C {lab_pin.sym} 300 600 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RA6
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l161 sig_type=std_logic lab=a_5}
C {lab_pin.sym} 400 630 0 0 {name=l162 sig_type=std_logic lab=a_6}
C {lab_pin.sym} 380 600 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 600 0 0 {name=RA7
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 570 0 0 {name=l164 sig_type=std_logic lab=a_6}
C {lab_pin.sym} 480 630 0 0 {name=l165 sig_type=std_logic lab=a_7}
C {lab_pin.sym} 460 600 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 600 0 0 {name=RA8
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 570 0 0 {name=l167 sig_type=std_logic lab=a_7}
C {lab_pin.sym} 560 630 0 0 {name=l168 sig_type=std_logic lab=a_8}
C {lab_pin.sym} 540 600 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 600 0 0 {name=RA9
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 570 0 0 {name=l170 sig_type=std_logic lab=a_8}
C {lab_pin.sym} 640 630 0 0 {name=l171 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 620 600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RB1
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l173 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 800 630 0 0 {name=l174 sig_type=std_logic lab=cm}
C {lab_pin.sym} 780 600 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RC1
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l176 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1000 630 0 0 {name=l177 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 980 600 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RD1
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l179 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 1200 630 0 0 {name=l180 sig_type=std_logic lab=d_1}
C {lab_pin.sym} 1180 600 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 600 0 0 {name=RD2
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 570 0 0 {name=l182 sig_type=std_logic lab=d_1}
C {lab_pin.sym} 1280 630 0 0 {name=l183 sig_type=std_logic lab=d_2}
C {lab_pin.sym} 1260 600 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 600 0 0 {name=RD3
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 570 0 0 {name=l185 sig_type=std_logic lab=d_2}
C {lab_pin.sym} 1360 630 0 0 {name=l186 sig_type=std_logic lab=d_3}
C {lab_pin.sym} 1340 600 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 600 0 0 {name=RD4
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 570 0 0 {name=l188 sig_type=std_logic lab=d_3}
C {lab_pin.sym} 1440 630 0 0 {name=l189 sig_type=std_logic lab=d_4}
C {lab_pin.sym} 1420 600 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 600 0 0 {name=RD5
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 570 0 0 {name=l191 sig_type=std_logic lab=d_4}
C {lab_pin.sym} 1520 630 0 0 {name=l192 sig_type=std_logic lab=d_5}
C {lab_pin.sym} 1500 600 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RD6
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l194 sig_type=std_logic lab=d_5}
C {lab_pin.sym} 1600 630 0 0 {name=l195 sig_type=std_logic lab=d_6}
C {lab_pin.sym} 1580 600 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 600 0 0 {name=RD7
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 570 0 0 {name=l197 sig_type=std_logic lab=d_6}
C {lab_pin.sym} 1680 630 0 0 {name=l198 sig_type=std_logic lab=d_7}
C {lab_pin.sym} 1660 600 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 600 0 0 {name=RD8
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 570 0 0 {name=l200 sig_type=std_logic lab=d_7}
C {lab_pin.sym} 1760 630 0 0 {name=l201 sig_type=std_logic lab=d_8}
C {lab_pin.sym} 1740 600 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1840 600 0 0 {name=RD9
W=5
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1840 570 0 0 {name=l203 sig_type=std_logic lab=d_8}
C {lab_pin.sym} 1840 630 0 0 {name=l204 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 600 0 0 {name=l205 sig_type=std_logic lab=vss}
T {Estimated wire loads} 0 820 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 0 {name=l206 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 0 930 0 0 {name=l207 sig_type=std_logic lab=vss}
C {capa.sym} 80 900 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 80 870 0 0 {name=l208 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 80 930 0 0 {name=l209 sig_type=std_logic lab=vss}
C {capa.sym} 160 900 0 0 {name=CW3
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 160 870 0 0 {name=l210 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 160 930 0 0 {name=l211 sig_type=std_logic lab=vss}
C {capa.sym} 240 900 0 0 {name=CW4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 240 870 0 0 {name=l212 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 240 930 0 0 {name=l213 sig_type=std_logic lab=vss}
C {capa.sym} 320 900 0 0 {name=CW5
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 320 870 0 0 {name=l214 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 930 0 0 {name=l215 sig_type=std_logic lab=vss}
C {capa.sym} 400 900 0 0 {name=CW6
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 870 0 0 {name=l216 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 930 0 0 {name=l217 sig_type=std_logic lab=vss}
C {capa.sym} 480 900 0 0 {name=CW7
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 480 870 0 0 {name=l218 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 480 930 0 0 {name=l219 sig_type=std_logic lab=vss}
C {capa.sym} 560 900 0 0 {name=CW8
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 560 870 0 0 {name=l220 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 560 930 0 0 {name=l221 sig_type=std_logic lab=vss}
C {capa.sym} 640 900 0 0 {name=CW9
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 640 870 0 0 {name=l222 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 640 930 0 0 {name=l223 sig_type=std_logic lab=vss}
C {capa.sym} 720 900 0 0 {name=CW10
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 870 0 0 {name=l224 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 720 930 0 0 {name=l225 sig_type=std_logic lab=vss}
C {capa.sym} 800 900 0 0 {name=CW11
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 870 0 0 {name=l226 sig_type=std_logic lab=cm}
C {lab_pin.sym} 800 930 0 0 {name=l227 sig_type=std_logic lab=vss}
C {capa.sym} 880 900 0 0 {name=CW12
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 880 870 0 0 {name=l228 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 880 930 0 0 {name=l229 sig_type=std_logic lab=vss}
