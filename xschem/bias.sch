v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=ibench sim_pinnumber=1}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=ib_a sim_pinnumber=2}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=ib_b sim_pinnumber=3}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ib_s sim_pinnumber=4}
C {opin.sym} -400 -300 0 0 {name=p5 lab=vcm sim_pinnumber=5}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {Bias currents and VCM} -400 -560 0 0 0.3 0.3 {}
T {Cascode mirror input} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -60 0 0 {name=RB
L=70
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=l1 sig_type=std_logic lab=ibench}
C {lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=vss}
T {puts the bottom drains near 0.16 V at 10 uA} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MC0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 0 {name=l4 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=node_0}
C {lab_pin.sym} 280 -60 0 0 {name=l6 sig_type=std_logic lab=ibench}
C {lab_pin.sym} 320 -60 0 0 {name=l7 sig_type=std_logic lab=vss}
T {cascode, low Vdsat so that outputs hold down to 0.35 V} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB0
L=2
W=8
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
C {lab_pin.sym} 320 70 0 0 {name=l8 sig_type=std_logic lab=node_0}
C {lab_pin.sym} 320 130 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l10 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} 320 100 0 0 {name=l11 sig_type=std_logic lab=vss}
T {long for output resistance and matching} 360 80 0 0 0.2 0.2 {}
C {capa.sym} 2300 -60 0 0 {name=CW1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2300 -90 0 0 {name=l12 sig_type=std_logic lab=ibench}
C {lab_pin.sym} 2300 -30 0 0 {name=l13 sig_type=std_logic lab=vss}
T {wire} 2320 -70 0 0 0.2 0.2 {}
C {capa.sym} 2300 100 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2300 70 0 0 {name=l14 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} 2300 130 0 0 {name=l15 sig_type=std_logic lab=vss}
T {wire} 2320 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l16 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} 700 130 0 0 {name=l17 sig_type=std_logic lab=vss}
T {keeps output kicks off the mirror gates} 740 80 0 0 0.2 0.2 {}
T {Output a, 10 uA} 1100 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MC1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -90 0 0 {name=l18 sig_type=std_logic lab=ib_a}
C {lab_pin.sym} 1120 -30 0 0 {name=l19 sig_type=std_logic lab=node_1}
C {lab_pin.sym} 1080 -60 0 0 {name=l20 sig_type=std_logic lab=ibench}
C {lab_pin.sym} 1120 -60 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MB1
L=2
W=8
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
C {lab_pin.sym} 1120 70 0 0 {name=l22 sig_type=std_logic lab=node_1}
C {lab_pin.sym} 1120 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l24 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} 1120 100 0 0 {name=l25 sig_type=std_logic lab=vss}
T {Output b, 10 uA} 1500 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MC2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -90 0 0 {name=l26 sig_type=std_logic lab=ib_b}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 sig_type=std_logic lab=node_2}
C {lab_pin.sym} 1480 -60 0 0 {name=l28 sig_type=std_logic lab=ibench}
C {lab_pin.sym} 1520 -60 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MB2
L=2
W=8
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
C {lab_pin.sym} 1520 70 0 0 {name=l30 sig_type=std_logic lab=node_2}
C {lab_pin.sym} 1520 130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l32 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} 1520 100 0 0 {name=l33 sig_type=std_logic lab=vss}
T {Output s, 10 uA} 1900 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -60 0 0 {name=MC3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -90 0 0 {name=l34 sig_type=std_logic lab=ib_s}
C {lab_pin.sym} 1920 -30 0 0 {name=l35 sig_type=std_logic lab=node_3}
C {lab_pin.sym} 1880 -60 0 0 {name=l36 sig_type=std_logic lab=ibench}
C {lab_pin.sym} 1920 -60 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MB3
L=2
W=8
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
C {lab_pin.sym} 1920 70 0 0 {name=l38 sig_type=std_logic lab=node_3}
C {lab_pin.sym} 1920 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l40 sig_type=std_logic lab=gate_bottom}
C {lab_pin.sym} 1920 100 0 0 {name=l41 sig_type=std_logic lab=vss}
T {VCM divider, four units a side} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 420 0 0 {name=RD1
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 390 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 450 0 0 {name=l43 sig_type=std_logic lab=tap_1}
C {lab_pin.sym} -20 420 0 0 {name=l44 sig_type=std_logic lab=vss}
T {3.8 kohm units, 59 uA at 1.8 V, 0.16 us with the reservoir: low enough that VCM recovers from the switched capacitors within a phase, and high enough to leave the sequencer's flops their share of the supply current} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 250 420 0 0 {name=RD2
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 250 390 0 0 {name=l45 sig_type=std_logic lab=tap_1}
C {lab_pin.sym} 250 450 0 0 {name=l46 sig_type=std_logic lab=tap_2}
C {lab_pin.sym} 230 420 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 420 0 0 {name=RD3
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 390 0 0 {name=l48 sig_type=std_logic lab=tap_2}
C {lab_pin.sym} 500 450 0 0 {name=l49 sig_type=std_logic lab=tap_3}
C {lab_pin.sym} 480 420 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 750 420 0 0 {name=RD4
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 750 390 0 0 {name=l51 sig_type=std_logic lab=tap_3}
C {lab_pin.sym} 750 450 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 730 420 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 420 0 0 {name=RD5
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 390 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 450 0 0 {name=l55 sig_type=std_logic lab=tap_5}
C {lab_pin.sym} 980 420 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1250 420 0 0 {name=RD6
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1250 390 0 0 {name=l57 sig_type=std_logic lab=tap_5}
C {lab_pin.sym} 1250 450 0 0 {name=l58 sig_type=std_logic lab=tap_6}
C {lab_pin.sym} 1230 420 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 420 0 0 {name=RD7
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 390 0 0 {name=l60 sig_type=std_logic lab=tap_6}
C {lab_pin.sym} 1500 450 0 0 {name=l61 sig_type=std_logic lab=tap_7}
C {lab_pin.sym} 1480 420 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 420 0 0 {name=RD8
L=16
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1750 390 0 0 {name=l63 sig_type=std_logic lab=tap_7}
C {lab_pin.sym} 1750 450 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 420 0 0 {name=l65 sig_type=std_logic lab=vss}
T {VCM reservoir, all on vss, because any share on vdd would pass supply ripple by capacitive division} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=CM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 750 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=CM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l68 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 750 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 720 0 0 {name=CM3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 750 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 720 0 0 {name=CM4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 690 0 0 {name=l72 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 750 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 720 0 0 {name=CM5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 750 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 720 0 0 {name=CM6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l76 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 750 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 720 0 0 {name=CM7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1200 750 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 720 0 0 {name=CM8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=l80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1400 750 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 720 0 0 {name=CM9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l82 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1600 750 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 720 0 0 {name=CM10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l84 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 750 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 720 0 0 {name=CM11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=l86 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2000 750 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 720 0 0 {name=CM12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 690 0 0 {name=l88 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2200 750 0 0 {name=l89 sig_type=std_logic lab=vss}
