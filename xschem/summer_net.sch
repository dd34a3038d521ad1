v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Summer network: Cf, Caz, clear and storage switches} -400 -200 0 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=sp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=sn}
C {opin.sym} -400 80 0 0 {name=p3 lab=np}
C {opin.sym} -400 120 0 0 {name=p4 lab=nn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=outp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=clr}
C {ipin.sym} -400 320 0 0 {name=p9 lab=store}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {switch drivers} 0 20 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPIS
L=0.15
W=6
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
C {lab_pin.sym} 20 170 0 0 {name=l2 sig_type=std_logic lab=store_b}
C {lab_pin.sym} -20 140 0 0 {name=l3 sig_type=std_logic lab=store}
C {lab_pin.sym} 20 140 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives the PMOS halves and the series switches} 40 90 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 140 0 0 {name=MNIS
L=0.15
W=3.0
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
C {lab_pin.sym} 360 110 0 0 {name=l5 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 360 170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 140 0 0 {name=l7 sig_type=std_logic lab=store}
C {lab_pin.sym} 360 140 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 140 0 0 {name=MPIC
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
C {lab_pin.sym} 700 170 0 0 {name=l10 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 660 140 0 0 {name=l11 sig_type=std_logic lab=clr}
C {lab_pin.sym} 700 140 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 140 0 0 {name=MNIC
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
C {lab_pin.sym} 1040 110 0 0 {name=l13 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 1040 170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 140 0 0 {name=l15 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1040 140 0 0 {name=l16 sig_type=std_logic lab=vss}
T {offset storage and feedback capacitors} 0 400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CAZP model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 550 0 0 {name=l18 sig_type=std_logic lab=np}
T {Caz, 2 pF} 30 470 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 520 0 0 {name=CAZN model=cap_mim_m3_1 W=31.4 L=31.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 340 550 0 0 {name=l20 sig_type=std_logic lab=nn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 520 0 0 {name=CFP model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 490 0 0 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 680 550 0 0 {name=l22 sig_type=std_logic lab=fp}
T {Cf, 0.5 pF, the unit of Cs} 710 470 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 520 0 0 {name=CFN model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 550 0 0 {name=l24 sig_type=std_logic lab=fn}
T {Cf joins sp to outn and sn to outp. When the DDA-side plate of the sp-side Cs rises against
that of the sn side, outp - outn rises by Cs/Cf times the difference.
While store is high the OTA runs in unity gain with sp and sn at VCM, and Cf is held empty at VCM
apart from the outputs. Caz keeps the OTA offset, and the outputs come back to VCM when store falls.} 0 800 0 0 0 0.2 0.2 {}
T {storage: unity gain, summing nodes at VCM} 0 980 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MNSIP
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
C {lab_pin.sym} 20 1070 0 0 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1130 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 1100 0 0 {name=l27 sig_type=std_logic lab=store}
C {lab_pin.sym} 20 1100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {lvt W/L 60, summing node to VCM} 40 1050 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1100 0 0 {name=MPSIP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1070 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 1130 0 0 {name=l30 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 1100 0 0 {name=l31 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 360 1100 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1100 0 0 {name=MNSIN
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
C {lab_pin.sym} 700 1070 0 0 {name=l33 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 1130 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 1100 0 0 {name=l35 sig_type=std_logic lab=store}
C {lab_pin.sym} 700 1100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1100 0 0 {name=MPSIN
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1070 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 1130 0 0 {name=l38 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1000 1100 0 0 {name=l39 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1040 1100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1100 0 0 {name=MNSFP
L=0.5
W=15
nf=3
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
C {lab_pin.sym} 1380 1070 0 0 {name=l41 sig_type=std_logic lab=np}
C {lab_pin.sym} 1380 1130 0 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 1100 0 0 {name=l43 sig_type=std_logic lab=store}
C {lab_pin.sym} 1380 1100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {lvt W/L 30: less charge onto Caz as storage ends} 1400 1050 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1100 0 0 {name=MPSFP
L=0.5
W=15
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
C {lab_pin.sym} 1720 1070 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 1130 0 0 {name=l46 sig_type=std_logic lab=np}
C {lab_pin.sym} 1680 1100 0 0 {name=l47 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1720 1100 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MNSFN
L=0.5
W=15
nf=3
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
C {lab_pin.sym} 20 1370 0 0 {name=l49 sig_type=std_logic lab=nn}
C {lab_pin.sym} 20 1430 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1400 0 0 {name=l51 sig_type=std_logic lab=store}
C {lab_pin.sym} 20 1400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1400 0 0 {name=MPSFN
L=0.5
W=15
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
C {lab_pin.sym} 360 1370 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 360 1430 0 0 {name=l54 sig_type=std_logic lab=nn}
C {lab_pin.sym} 320 1400 0 0 {name=l55 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 360 1400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1400 0 0 {name=MNSCP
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
C {lab_pin.sym} 700 1370 0 0 {name=l57 sig_type=std_logic lab=fp}
C {lab_pin.sym} 700 1430 0 0 {name=l58 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 1400 0 0 {name=l59 sig_type=std_logic lab=store}
C {lab_pin.sym} 700 1400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {W/L 15, holds Cf empty} 720 1350 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1400 0 0 {name=MPSCP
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
C {lab_pin.sym} 1040 1370 0 0 {name=l61 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 1430 0 0 {name=l62 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1000 1400 0 0 {name=l63 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1040 1400 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1400 0 0 {name=MNSCN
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
C {lab_pin.sym} 1380 1370 0 0 {name=l65 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1380 1430 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1340 1400 0 0 {name=l67 sig_type=std_logic lab=store}
C {lab_pin.sym} 1380 1400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1400 0 0 {name=MPSCN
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
C {lab_pin.sym} 1720 1370 0 0 {name=l69 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1720 1430 0 0 {name=l70 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1680 1400 0 0 {name=l71 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1720 1400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {Cf to the outputs outside storage} 0 1660 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1780 0 0 {name=MNSSP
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
C {lab_pin.sym} 20 1750 0 0 {name=l73 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 1810 0 0 {name=l74 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1780 0 0 {name=l75 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 20 1780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {W/L 60, inside the loop} 40 1730 0 0 0 0.16 0.16 {}
T {lvt PMOS, because at slow_cold a plain PMOS and the lvt NMOS both nearly turn off with the
output at 1.0 to 1.15 V (60 kohm), and Cf then lags the output by tens of ns} 1200 1700 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1780 0 0 {name=MPSSP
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 1750 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 1810 0 0 {name=l78 sig_type=std_logic lab=fp}
C {lab_pin.sym} 320 1780 0 0 {name=l79 sig_type=std_logic lab=store}
C {lab_pin.sym} 360 1780 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1780 0 0 {name=MNSSN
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
C {lab_pin.sym} 700 1750 0 0 {name=l81 sig_type=std_logic lab=fn}
C {lab_pin.sym} 700 1810 0 0 {name=l82 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 1780 0 0 {name=l83 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 700 1780 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1780 0 0 {name=MPSSN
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 1750 0 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 1810 0 0 {name=l86 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1000 1780 0 0 {name=l87 sig_type=std_logic lab=store}
C {lab_pin.sym} 1040 1780 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {clear} 0 2040 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2160 0 0 {name=MNSLP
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
C {lab_pin.sym} 20 2130 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2190 0 0 {name=l90 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -20 2160 0 0 {name=l91 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 2160 0 0 {name=l92 sig_type=std_logic lab=vss}
T {lvt W/L 15: a stronger clear kicks the OTA through Cc} 40 2110 0 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2160 0 0 {name=MPSLP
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
C {lab_pin.sym} 360 2130 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 2190 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 2160 0 0 {name=l95 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 360 2160 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2160 0 0 {name=MNSLN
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
C {lab_pin.sym} 700 2130 0 0 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 2190 0 0 {name=l98 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 660 2160 0 0 {name=l99 sig_type=std_logic lab=clr}
C {lab_pin.sym} 700 2160 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2160 0 0 {name=MPSLN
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
C {lab_pin.sym} 1040 2130 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 2190 0 0 {name=l102 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 2160 0 0 {name=l103 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 1040 2160 0 0 {name=l104 sig_type=std_logic lab=vdd}
