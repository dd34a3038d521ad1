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
T {DDA bias} 0 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MPB0
L=1
W=12
nf=3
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
C {lab_pin.sym} 20 -1170 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -1230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1200 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the 10 uA pulled out of ib} 60 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1200 0 0 {name=MPB1
L=1
W=12
nf=3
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
C {lab_pin.sym} 420 -1170 0 0 {name=l5 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 -1230 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -1200 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -1200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {unit copy into the NMOS bias} 460 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -1050 0 0 {name=RBN
L=34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -1080 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 400 -1020 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 -1050 0 0 {name=l11 sig_type=std_logic lab=vss}
T {drop sets the NMOS cascode gate one Vdsat above vbn} 440 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -900 0 0 {name=MNB1
L=4
W=24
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
C {lab_pin.sym} 420 -930 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -870 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -900 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -900 0 0 {name=l15 sig_type=std_logic lab=vss}
T {NMOS unit diode} 460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=MPB2
L=1
W=12
nf=3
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
C {lab_pin.sym} 820 -1170 0 0 {name=l16 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 820 -1230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -1200 0 0 {name=l18 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 820 -1200 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {PMOS diode fed from the NMOS unit, so the fold current tracks the tails} 860 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -900 0 0 {name=MNB2
L=4
W=24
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
C {lab_pin.sym} 820 -930 0 0 {name=l20 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 820 -870 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -900 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -900 0 0 {name=l23 sig_type=std_logic lab=vss}
T {unit sink} 860 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1200 0 0 {name=MPB3
L=1
W=12
nf=3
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
C {lab_pin.sym} 1020 -1170 0 0 {name=l24 sig_type=std_logic lab=vbpx}
C {lab_pin.sym} 1020 -1230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -1200 0 0 {name=l26 sig_type=std_logic lab=vbpx}
C {lab_pin.sym} 1020 -1200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {diode for the cascode gate} 1060 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -1050 0 0 {name=RBP
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -1080 0 0 {name=l28 sig_type=std_logic lab=vbpx}
C {lab_pin.sym} 1000 -1020 0 0 {name=l29 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 -1050 0 0 {name=l30 sig_type=std_logic lab=vss}
T {drop sets the PMOS cascode gate one Vdsat below the diode} 1040 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -900 0 0 {name=MNB3
L=4
W=24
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
C {lab_pin.sym} 1020 -930 0 0 {name=l31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 -870 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -900 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -900 0 0 {name=l34 sig_type=std_logic lab=vss}
T {unit sink} 1060 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -1200 0 0 {name=CDP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -1230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -1170 0 0 {name=l36 sig_type=std_logic lab=ib}
T {PMOS bias decoupled to vdd against ripple} 1240 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1200 0 0 {name=CDPC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -1230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -1170 0 0 {name=l38 sig_type=std_logic lab=vbpc}
T {cascode gate decoupled to vdd} 1440 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -1200 0 0 {name=CDPR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -1230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -1170 0 0 {name=l40 sig_type=std_logic lab=vbpr}
T {fold bias decoupled to vdd} 1640 -1220 0 0 0.2 0.2 {}
T {Input pairs} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1
L=0.5
W=40
nf=8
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
C {lab_pin.sym} 20 -630 0 0 {name=l41 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 -570 0 0 {name=l42 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 -600 0 0 {name=l43 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {lvt for headroom at 0.81 V, width for gm and noise} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -600 0 0 {name=M2
L=0.5
W=40
nf=8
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
C {lab_pin.sym} 420 -630 0 0 {name=l45 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 420 -570 0 0 {name=l46 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 380 -600 0 0 {name=l47 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=M3
L=0.5
W=40
nf=8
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
C {lab_pin.sym} 820 -630 0 0 {name=l49 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 820 -570 0 0 {name=l50 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 780 -600 0 0 {name=l51 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 820 -600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {feedback pair equal to the input pair} 860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=M4
L=0.5
W=40
nf=8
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
C {lab_pin.sym} 1220 -630 0 0 {name=l53 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1220 -570 0 0 {name=l54 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1180 -600 0 0 {name=l55 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1220 -600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=MT1
L=4
W=288
nf=24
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
C {lab_pin.sym} 220 -480 0 0 {name=l57 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 220 -420 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -450 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 -450 0 0 {name=l60 sig_type=std_logic lab=vss}
T {tail, 12 units} 260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MT2
L=4
W=288
nf=24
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
C {lab_pin.sym} 1020 -480 0 0 {name=l61 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1020 -420 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -450 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -450 0 0 {name=l64 sig_type=std_logic lab=vss}
T {tail, 12 units} 1060 -470 0 0 0.2 0.2 {}
T {Folded cascode} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPFP
L=1
W=96
nf=24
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
C {lab_pin.sym} 20 -170 0 0 {name=l65 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 -230 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l67 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 20 -200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {8 units, both pair currents plus the branch} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPFN
L=1
W=96
nf=24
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
C {lab_pin.sym} 420 -170 0 0 {name=l69 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 420 -230 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l71 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 420 -200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPCP
L=0.5
W=42
nf=7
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
C {lab_pin.sym} 820 -170 0 0 {name=l73 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 820 -230 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l75 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 820 -200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {share set by the CM loop, short for a fast mirror} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPCN
L=0.5
W=42
nf=7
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
C {lab_pin.sym} 1220 -170 0 0 {name=l77 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1220 -230 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l79 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1220 -200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MKPP
L=1
W=96
nf=12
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
C {lab_pin.sym} 20 -20 0 0 {name=l81 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 -80 0 0 {name=l82 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 -50 0 0 {name=l83 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -50 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {PMOS cascode} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=MKPN
L=1
W=96
nf=12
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
C {lab_pin.sym} 420 -20 0 0 {name=l85 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 420 -80 0 0 {name=l86 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 380 -50 0 0 {name=l87 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 -50 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MKNP
L=0.5
W=12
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
C {lab_pin.sym} 20 70 0 0 {name=l89 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 130 0 0 {name=l90 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} -20 100 0 0 {name=l91 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {NMOS cascode} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MKNN
L=0.5
W=12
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
C {lab_pin.sym} 420 70 0 0 {name=l93 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 420 130 0 0 {name=l94 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 380 100 0 0 {name=l95 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 100 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MSP
L=4
W=72
nf=6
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
C {lab_pin.sym} 20 220 0 0 {name=l97 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 20 280 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l99 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l100 sig_type=std_logic lab=vss}
T {branch sink, 3 units} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MSN
L=4
W=72
nf=6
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
C {lab_pin.sym} 420 220 0 0 {name=l101 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 420 280 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 250 0 0 {name=l104 sig_type=std_logic lab=vss}
T {Output stage} 1600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPOP
L=1
W=36
nf=9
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
C {lab_pin.sym} 1620 -570 0 0 {name=l105 sig_type=std_logic lab=op_c}
C {lab_pin.sym} 1620 -630 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -600 0 0 {name=l107 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 -600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {load, 3 units} 1660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MPON
L=1
W=36
nf=9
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
C {lab_pin.sym} 2020 -570 0 0 {name=l109 sig_type=std_logic lab=on_c}
C {lab_pin.sym} 2020 -630 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l111 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 -600 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=MPOCP
L=0.5
W=48
nf=12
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
C {lab_pin.sym} 1620 -420 0 0 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 -480 0 0 {name=l114 sig_type=std_logic lab=op_c}
C {lab_pin.sym} 1580 -450 0 0 {name=l115 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1620 -450 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {cascode against supply ripple} 1660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -450 0 0 {name=MPOCN
L=0.5
W=48
nf=12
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
C {lab_pin.sym} 2020 -420 0 0 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 -480 0 0 {name=l118 sig_type=std_logic lab=on_c}
C {lab_pin.sym} 1980 -450 0 0 {name=l119 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2020 -450 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MNOP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -330 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 -270 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -300 0 0 {name=l123 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1620 -300 0 0 {name=l124 sig_type=std_logic lab=vss}
T {driver, gm sets the second pole} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MNON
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -330 0 0 {name=l125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 -270 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -300 0 0 {name=l127 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2020 -300 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 -150 0 0 {name=RZP
L=52
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -180 0 0 {name=l129 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1600 -120 0 0 {name=l130 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1580 -150 0 0 {name=l131 sig_type=std_logic lab=vss}
T {nulling resistor near 1/gm of the driver} 1640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 -150 0 0 {name=RZN
L=52
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -180 0 0 {name=l132 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2000 -120 0 0 {name=l133 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1980 -150 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CCP model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l135 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l136 sig_type=std_logic lab=zp}
T {Miller capacitor} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CCN model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l137 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 30 0 0 {name=l138 sig_type=std_logic lab=zn}
T {Common-mode error amplifier} 2400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -750 0 0 {name=MPD1
L=0.5
W=12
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
C {lab_pin.sym} 2420 -720 0 0 {name=l139 sig_type=std_logic lab=vbcmd}
C {lab_pin.sym} 2420 -780 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -750 0 0 {name=l141 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2420 -750 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {diode that drives the CM share} 2460 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MPD1C
L=1
W=27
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
C {lab_pin.sym} 2420 -570 0 0 {name=l143 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2420 -630 0 0 {name=l144 sig_type=std_logic lab=vbcmd}
C {lab_pin.sym} 2380 -600 0 0 {name=l145 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2420 -600 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {cascode holds the diode at the fold node voltage, so the share mirrors exactly} 2460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MPD2
L=0.5
W=12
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
C {lab_pin.sym} 2820 -570 0 0 {name=l147 sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 2820 -630 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l149 sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 2820 -600 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -450 0 0 {name=MC1
L=1
W=16
nf=2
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
C {lab_pin.sym} 2420 -480 0 0 {name=l151 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2420 -420 0 0 {name=l152 sig_type=std_logic lab=cms1}
C {lab_pin.sym} 2380 -450 0 0 {name=l153 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2420 -450 0 0 {name=l154 sig_type=std_logic lab=vss}
T {lvt for input range at 0.81 V} 2460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -450 0 0 {name=MC2
L=1
W=16
nf=2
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
C {lab_pin.sym} 2820 -480 0 0 {name=l155 sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 2820 -420 0 0 {name=l156 sig_type=std_logic lab=cms2}
C {lab_pin.sym} 2780 -450 0 0 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2820 -450 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -350 0 0 {name=RDEG
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -380 0 0 {name=l159 sig_type=std_logic lab=cms1}
C {lab_pin.sym} 2600 -320 0 0 {name=l160 sig_type=std_logic lab=cms2}
C {lab_pin.sym} 2580 -350 0 0 {name=l161 sig_type=std_logic lab=vss}
T {degeneration sets the CM loop gain} 2640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -350 0 0 {name=CDEG model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -380 0 0 {name=l162 sig_type=std_logic lab=cms1}
C {lab_pin.sym} 2700 -320 0 0 {name=l163 sig_type=std_logic lab=cms2}
T {bypass adds phase lead near the CM crossing} 2740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=MCT1
L=4
W=48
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
C {lab_pin.sym} 2420 -280 0 0 {name=l164 sig_type=std_logic lab=cms1}
C {lab_pin.sym} 2420 -220 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -250 0 0 {name=l166 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 -250 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MCT2
L=4
W=48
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
C {lab_pin.sym} 2820 -280 0 0 {name=l168 sig_type=std_logic lab=cms2}
C {lab_pin.sym} 2820 -220 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -250 0 0 {name=l170 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 -250 0 0 {name=l171 sig_type=std_logic lab=vss}
T {Feedback divider, identical res_high_po_5p73 units, L = 16 um (about 1.04 kohm)} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=R1P1
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l172 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 630 0 0 {name=l173 sig_type=std_logic lab=rp1}
C {lab_pin.sym} -20 600 0 0 {name=l174 sig_type=std_logic lab=vss}
T {R1, 9 units} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 80 600 0 0 {name=R1P2
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 570 0 0 {name=l175 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 80 630 0 0 {name=l176 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 60 600 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 160 600 0 0 {name=R1P3
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 570 0 0 {name=l178 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 160 630 0 0 {name=l179 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 140 600 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 600 0 0 {name=R1P4
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 570 0 0 {name=l181 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 240 630 0 0 {name=l182 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 220 600 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 600 0 0 {name=R1P5
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 570 0 0 {name=l184 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 320 630 0 0 {name=l185 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 300 600 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 600 0 0 {name=R1P6
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l187 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 400 630 0 0 {name=l188 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 380 600 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 600 0 0 {name=R1P7
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 570 0 0 {name=l190 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 480 630 0 0 {name=l191 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 460 600 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 600 0 0 {name=R1P8
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 570 0 0 {name=l193 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 560 630 0 0 {name=l194 sig_type=std_logic lab=rp8}
C {lab_pin.sym} 540 600 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 600 0 0 {name=R1P9
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 570 0 0 {name=l196 sig_type=std_logic lab=rp8}
C {lab_pin.sym} 640 630 0 0 {name=l197 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 620 600 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 600 0 0 {name=R2P
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l199 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 800 630 0 0 {name=l200 sig_type=std_logic lab=cm}
C {lab_pin.sym} 780 600 0 0 {name=l201 sig_type=std_logic lab=vss}
T {R2} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 600 0 0 {name=R2N
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l202 sig_type=std_logic lab=cm}
C {lab_pin.sym} 900 630 0 0 {name=l203 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 880 600 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 600 0 0 {name=R1N1
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 570 0 0 {name=l205 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 630 0 0 {name=l206 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1080 600 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 600 0 0 {name=R1N2
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1180 570 0 0 {name=l208 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1180 630 0 0 {name=l209 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1160 600 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1260 600 0 0 {name=R1N3
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 570 0 0 {name=l211 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1260 630 0 0 {name=l212 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1240 600 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 600 0 0 {name=R1N4
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1340 570 0 0 {name=l214 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1340 630 0 0 {name=l215 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 1320 600 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1420 600 0 0 {name=R1N5
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 570 0 0 {name=l217 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 1420 630 0 0 {name=l218 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 1400 600 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 600 0 0 {name=R1N6
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l220 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 1500 630 0 0 {name=l221 sig_type=std_logic lab=rn6}
C {lab_pin.sym} 1480 600 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1580 600 0 0 {name=R1N7
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1580 570 0 0 {name=l223 sig_type=std_logic lab=rn6}
C {lab_pin.sym} 1580 630 0 0 {name=l224 sig_type=std_logic lab=rn7}
C {lab_pin.sym} 1560 600 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1660 600 0 0 {name=R1N8
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1660 570 0 0 {name=l226 sig_type=std_logic lab=rn7}
C {lab_pin.sym} 1660 630 0 0 {name=l227 sig_type=std_logic lab=rn8}
C {lab_pin.sym} 1640 600 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1740 600 0 0 {name=R1N9
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1740 570 0 0 {name=l229 sig_type=std_logic lab=rn8}
C {lab_pin.sym} 1740 630 0 0 {name=l230 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 1720 600 0 0 {name=l231 sig_type=std_logic lab=vss}
T {Estimated wire loads} 0 800 0 0 0.3 0.3 {}
C {capa.sym} 0 900 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 0 {name=l232 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 0 930 0 0 {name=l233 sig_type=std_logic lab=vss}
T {wire} 15 935 0 0 0.15 0.15 {}
C {capa.sym} 80 900 0 0 {name=CW2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 80 870 0 0 {name=l234 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 80 930 0 0 {name=l235 sig_type=std_logic lab=vss}
T {wire} 95 935 0 0 0.15 0.15 {}
C {capa.sym} 160 900 0 0 {name=CW3
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 160 870 0 0 {name=l236 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 160 930 0 0 {name=l237 sig_type=std_logic lab=vss}
T {wire} 175 935 0 0 0.15 0.15 {}
C {capa.sym} 240 900 0 0 {name=CW4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 240 870 0 0 {name=l238 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 240 930 0 0 {name=l239 sig_type=std_logic lab=vss}
T {wire} 255 935 0 0 0.15 0.15 {}
C {capa.sym} 320 900 0 0 {name=CW5
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 320 870 0 0 {name=l240 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 930 0 0 {name=l241 sig_type=std_logic lab=vss}
T {wire} 335 935 0 0 0.15 0.15 {}
C {capa.sym} 400 900 0 0 {name=CW6
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 870 0 0 {name=l242 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 930 0 0 {name=l243 sig_type=std_logic lab=vss}
T {wire} 415 935 0 0 0.15 0.15 {}
C {capa.sym} 480 900 0 0 {name=CW7
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 480 870 0 0 {name=l244 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 480 930 0 0 {name=l245 sig_type=std_logic lab=vss}
T {wire} 495 935 0 0 0.15 0.15 {}
C {capa.sym} 560 900 0 0 {name=CW8
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 560 870 0 0 {name=l246 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 560 930 0 0 {name=l247 sig_type=std_logic lab=vss}
T {wire} 575 935 0 0 0.15 0.15 {}
C {capa.sym} 640 900 0 0 {name=CW9
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 640 870 0 0 {name=l248 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 640 930 0 0 {name=l249 sig_type=std_logic lab=vss}
T {wire} 655 935 0 0 0.15 0.15 {}
C {capa.sym} 720 900 0 0 {name=CW10
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 720 870 0 0 {name=l250 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 720 930 0 0 {name=l251 sig_type=std_logic lab=vss}
T {wire} 735 935 0 0 0.15 0.15 {}
C {capa.sym} 800 900 0 0 {name=CW11
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 870 0 0 {name=l252 sig_type=std_logic lab=cm}
C {lab_pin.sym} 800 930 0 0 {name=l253 sig_type=std_logic lab=vss}
T {wire} 815 935 0 0 0.15 0.15 {}
C {capa.sym} 880 900 0 0 {name=CW12
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 880 870 0 0 {name=l254 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 880 930 0 0 {name=l255 sig_type=std_logic lab=vss}
T {wire} 895 935 0 0 0.15 0.15 {}
