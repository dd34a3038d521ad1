v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel sampler: Cs with bottom-plate switches} -400 -200 0 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=azb}
C {ipin.sym} -400 240 0 0 {name=p7 lab=xfer}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {ipin.sym} -400 360 0 0 {name=p10 lab=bypass}
T {switch drivers} 0 20 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPIA
L=0.15
W=2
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
C {lab_pin.sym} 20 110 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l2 sig_type=std_logic lab=azb_b}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=azb}
C {lab_pin.sym} 20 140 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {complement for the PMOS halves} 40 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 140 0 0 {name=MNIA
L=0.15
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
C {lab_pin.sym} 360 110 0 0 {name=l5 sig_type=std_logic lab=azb_b}
C {lab_pin.sym} 360 170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 140 0 0 {name=l7 sig_type=std_logic lab=azb}
C {lab_pin.sym} 360 140 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 140 0 0 {name=MPIX
L=0.15
W=2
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
C {lab_pin.sym} 700 110 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 170 0 0 {name=l10 sig_type=std_logic lab=xfer_b}
C {lab_pin.sym} 660 140 0 0 {name=l11 sig_type=std_logic lab=xfer}
C {lab_pin.sym} 700 140 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 140 0 0 {name=MNIX
L=0.15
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
C {lab_pin.sym} 1040 110 0 0 {name=l13 sig_type=std_logic lab=xfer_b}
C {lab_pin.sym} 1040 170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 140 0 0 {name=l15 sig_type=std_logic lab=xfer}
C {lab_pin.sym} 1040 140 0 0 {name=l16 sig_type=std_logic lab=vss}
T {sampling capacitors} 0 400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CSP1 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 550 0 0 {name=l18 sig_type=std_logic lab=bp}
T {Cs is two Cf units, c0 (M3) on the DDA side} 30 470 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 520 0 0 {name=CSP2 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 550 0 0 {name=l20 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 520 0 0 {name=CSN1 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 490 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 550 0 0 {name=l22 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 520 0 0 {name=CSN2 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 550 0 0 {name=l24 sig_type=std_logic lab=bn}
T {bottom plates to VCM} 0 780 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNAP
L=0.5
W=7.5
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
C {lab_pin.sym} 20 870 0 0 {name=l25 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 930 0 0 {name=l26 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 900 0 0 {name=l27 sig_type=std_logic lab=azb}
C {lab_pin.sym} 20 900 0 0 {name=l28 sig_type=std_logic lab=vss}
T {lvt W/L 15, about 3 kohm at slow_cold} 40 850 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 900 0 0 {name=MPAP
L=0.5
W=7.5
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
C {lab_pin.sym} 360 870 0 0 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 360 930 0 0 {name=l30 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 900 0 0 {name=l31 sig_type=std_logic lab=azb_b}
C {lab_pin.sym} 360 900 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 900 0 0 {name=MNAN
L=0.5
W=7.5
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
C {lab_pin.sym} 700 870 0 0 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 700 930 0 0 {name=l34 sig_type=std_logic lab=an}
C {lab_pin.sym} 660 900 0 0 {name=l35 sig_type=std_logic lab=azb}
C {lab_pin.sym} 700 900 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 900 0 0 {name=MPAN
L=0.5
W=7.5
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
C {lab_pin.sym} 1040 870 0 0 {name=l37 sig_type=std_logic lab=an}
C {lab_pin.sym} 1040 930 0 0 {name=l38 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1000 900 0 0 {name=l39 sig_type=std_logic lab=azb_b}
C {lab_pin.sym} 1040 900 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 1360 900 0 0 {name=RAP
L=132
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 870 0 0 {name=l41 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1360 930 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1340 900 0 0 {name=l43 sig_type=std_logic lab=vss}
T {63 kohm, a 3.7 MHz noise bandwidth on the auto-zero sample at fast_hot, bypassed while the DDA settles from the last phase} 1390 850 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 900 0 0 {name=RAN
L=132
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 870 0 0 {name=l44 sig_type=std_logic lab=an}
C {lab_pin.sym} 1700 930 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1680 900 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bottom plates to the summing nodes} 0 1160 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MNXP
L=0.5
W=7.5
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
C {lab_pin.sym} 20 1250 0 0 {name=l47 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 1310 0 0 {name=l48 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 1280 0 0 {name=l49 sig_type=std_logic lab=xfer}
C {lab_pin.sym} 20 1280 0 0 {name=l50 sig_type=std_logic lab=vss}
T {lvt W/L 15} 40 1230 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1280 0 0 {name=MPXP
L=0.5
W=7.5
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
C {lab_pin.sym} 360 1250 0 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 360 1310 0 0 {name=l52 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 1280 0 0 {name=l53 sig_type=std_logic lab=xfer_b}
C {lab_pin.sym} 360 1280 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1280 0 0 {name=MNXN
L=0.5
W=7.5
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
C {lab_pin.sym} 700 1250 0 0 {name=l55 sig_type=std_logic lab=bn}
C {lab_pin.sym} 700 1310 0 0 {name=l56 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 1280 0 0 {name=l57 sig_type=std_logic lab=xfer}
C {lab_pin.sym} 700 1280 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1280 0 0 {name=MPXN
L=0.5
W=7.5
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
C {lab_pin.sym} 1040 1250 0 0 {name=l59 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1040 1310 0 0 {name=l60 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1000 1280 0 0 {name=l61 sig_type=std_logic lab=xfer_b}
C {lab_pin.sym} 1040 1280 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {poly bypass} 0 1560 0 0 0 0.3 0.3 {}
T {lvt W/L 4, some 11 kohm at slow_cold, small so that it leaves little charge as it opens} 700 1630 0 0 0 0.16 0.16 {}
T {complement, as for azb} 40 1630 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPIB
L=0.15
W=2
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
C {lab_pin.sym} 20 1650 0 0 {name=lMPIBd sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 20 1710 0 0 {name=lMPIBs sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=lMPIBg sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 1680 0 0 {name=lMPIBb sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1680 0 0 {name=MNIB
L=0.15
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
C {lab_pin.sym} 360 1650 0 0 {name=lMNIBd sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 360 1710 0 0 {name=lMNIBs sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1680 0 0 {name=lMNIBg sig_type=std_logic lab=bypass}
C {lab_pin.sym} 360 1680 0 0 {name=lMNIBb sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1680 0 0 {name=MNBP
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
C {lab_pin.sym} 700 1650 0 0 {name=lMNBPd sig_type=std_logic lab=ap}
C {lab_pin.sym} 700 1710 0 0 {name=lMNBPs sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 1680 0 0 {name=lMNBPg sig_type=std_logic lab=bypass}
C {lab_pin.sym} 700 1680 0 0 {name=lMNBPb sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1680 0 0 {name=MPBP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1650 0 0 {name=lMPBPd sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 1710 0 0 {name=lMPBPs sig_type=std_logic lab=ap}
C {lab_pin.sym} 1000 1680 0 0 {name=lMPBPg sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1040 1680 0 0 {name=lMPBPb sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1680 0 0 {name=MNBN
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
C {lab_pin.sym} 1380 1650 0 0 {name=lMNBNd sig_type=std_logic lab=an}
C {lab_pin.sym} 1380 1710 0 0 {name=lMNBNs sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1340 1680 0 0 {name=lMNBNg sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1380 1680 0 0 {name=lMNBNb sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1680 0 0 {name=MPBN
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 1650 0 0 {name=lMPBNd sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 1710 0 0 {name=lMPBNs sig_type=std_logic lab=an}
C {lab_pin.sym} 1680 1680 0 0 {name=lMPBNg sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1720 1680 0 0 {name=lMPBNb sig_type=std_logic lab=vdd}
