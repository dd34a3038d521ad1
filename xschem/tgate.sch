v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=a sim_pinnumber=1}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=b sim_pinnumber=2}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=en sim_pinnumber=3}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vss sim_pinnumber=5}
T {Mid-rail transmission gate} -400 -560 0 0 0.3 0.3 {}
T {Switch} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=MN1
L=0.5
W=12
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
C {lab_pin.sym} 20 -90 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt, W/L = 48 over both halves for 0.57 kohm at 0.81 V and slow_cold, twice the width the on-resistance row needs, because that resistance is sampled as noise} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MN2
L=0.5
W=12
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
C {lab_pin.sym} 420 -90 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 -60 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {second half with a and b swapped, so both terminals see equal junctions} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 140 0 0 {name=MP1
L=0.35
W=8.4
nf=2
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
C {lab_pin.sym} 20 110 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 170 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 140 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 140 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt PMOS carries the upper half of the range, where the NMOS turns off at slow_cold} 60 120 0 0 0.2 0.2 {}
T {Complement of en} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MPI
L=0.15
W=1.68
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
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 390 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 360 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 360 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {drives about 30 fF of PMOS gate} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNI
L=0.15
W=0.84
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
C {lab_pin.sym} 20 490 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 550 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 520 0 0 {name=l20 sig_type=std_logic lab=vss}
T {twice minimum, so the PMOS turns on as fast as the NMOS} 60 500 0 0 0.2 0.2 {}
C {capa.sym} 400 440 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 410 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 470 0 0 {name=l22 sig_type=std_logic lab=vss}
T {wire} 420 430 0 0 0.2 0.2 {}
