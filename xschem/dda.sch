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
C {lab_pin.sym} 20 -1170 0 0 {name=l_MPB0_d sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -1230 0 0 {name=l_MPB0_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -1200 0 0 {name=l_MPB0_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -1200 0 0 {name=l_MPB0_b sig_type=std_logic lab=vdd}
T {diode for the 10 uA pulled out of ib, unit 12/1 at Vdsat near 0.15 V} 60 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1200 0 0 {name=MPB1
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
C {lab_pin.sym} 1020 -1170 0 0 {name=l_MPB1_d sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 -1230 0 0 {name=l_MPB1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -1200 0 0 {name=l_MPB1_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -1200 0 0 {name=l_MPB1_b sig_type=std_logic lab=vdd}
T {three units into the NMOS diode: 30 uA charges the 35 pF of tail and sink gates on vbn within 0.15 us of power-up} 1060 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -1050 0 0 {name=RBN
L=11.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -1080 0 0 {name=l_RBN_p sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1000 -1020 0 0 {name=l_RBN_m sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 -1050 0 0 {name=l_RBN_b sig_type=std_logic lab=vss}
T {drop of about 0.3 V sets the NMOS cascode gate} 1040 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -900 0 0 {name=MNB1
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
C {lab_pin.sym} 1020 -930 0 0 {name=l_MNB1_d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -870 0 0 {name=l_MNB1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -900 0 0 {name=l_MNB1_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -900 0 0 {name=l_MNB1_b sig_type=std_logic lab=vss}
T {three NMOS units 24/4 for 30 uA, Vdsat near 0.09 V leaves the tails headroom under a 0.81 V input} 1060 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1200 0 0 {name=MPB2
L=1
W=4.5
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
C {lab_pin.sym} 2020 -1170 0 0 {name=l_MPB2_d sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 2020 -1230 0 0 {name=l_MPB2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -1200 0 0 {name=l_MPB2_g sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 2020 -1200 0 0 {name=l_MPB2_b sig_type=std_logic lab=vdd}
T {PMOS diode fed from the NMOS unit, so the fold current tracks the tails. Unit 4.5/1 at Vdsat near 0.2 V keeps the fold sources quiet} 2060 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -900 0 0 {name=MNB2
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
C {lab_pin.sym} 2020 -930 0 0 {name=l_MNB2_d sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 2020 -870 0 0 {name=l_MNB2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -900 0 0 {name=l_MNB2_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 -900 0 0 {name=l_MNB2_b sig_type=std_logic lab=vss}
T {unit sink} 2060 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1200 0 0 {name=MPB3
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
C {lab_pin.sym} 2520 -1170 0 0 {name=l_MPB3_d sig_type=std_logic lab=vbpx}
C {lab_pin.sym} 2520 -1230 0 0 {name=l_MPB3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -1200 0 0 {name=l_MPB3_g sig_type=std_logic lab=vbpx}
C {lab_pin.sym} 2520 -1200 0 0 {name=l_MPB3_b sig_type=std_logic lab=vdd}
T {diode for the cascode gate} 2560 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 -1050 0 0 {name=RBP
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2500 -1080 0 0 {name=l_RBP_p sig_type=std_logic lab=vbpx}
C {lab_pin.sym} 2500 -1020 0 0 {name=l_RBP_m sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2480 -1050 0 0 {name=l_RBP_b sig_type=std_logic lab=vss}
T {drop of about 0.39 V below the diode sets the PMOS cascode gate; at slow_cold MNB3 runs out of headroom and the gate sits at 65 mV, to give the fold sources their headroom} 2540 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -900 0 0 {name=MNB3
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
C {lab_pin.sym} 2520 -930 0 0 {name=l_MNB3_d sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2520 -870 0 0 {name=l_MNB3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -900 0 0 {name=l_MNB3_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 -900 0 0 {name=l_MNB3_b sig_type=std_logic lab=vss}
T {unit sink} 2560 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -1200 0 0 {name=CDP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -1230 0 0 {name=l_CDP_top sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 -1170 0 0 {name=l_CDP_bottom sig_type=std_logic lab=ib}
T {about 1 pF to vdd, so the bias follows supply ripple} 3040 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -1200 0 0 {name=CDPC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -1230 0 0 {name=l_CDPC_top sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 -1170 0 0 {name=l_CDPC_bottom sig_type=std_logic lab=vbpc}
T {about 1 pF to vdd} 3540 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -1200 0 0 {name=CDPR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -1230 0 0 {name=l_CDPR_top sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 -1170 0 0 {name=l_CDPR_bottom sig_type=std_logic lab=vbpr}
T {about 1 pF to vdd} 4040 -1220 0 0 0.2 0.2 {}
T {Input pairs} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1
L=0.5
W=240
nf=48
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
C {lab_pin.sym} 20 -630 0 0 {name=l_M1_d sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 -570 0 0 {name=l_M1_s sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 -600 0 0 {name=l_M1_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -600 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
T {lvt for headroom at 0.81 V, 240/0.5 at 80 uA for gm/Id near 22, as the pairs set most of the noise} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -600 0 0 {name=M2
L=0.5
W=240
nf=48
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
C {lab_pin.sym} 1020 -630 0 0 {name=l_M2_d sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1020 -570 0 0 {name=l_M2_s sig_type=std_logic lab=tail1}
C {lab_pin.sym} 980 -600 0 0 {name=l_M2_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 -600 0 0 {name=l_M2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -600 0 0 {name=M3
L=0.5
W=240
nf=48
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
C {lab_pin.sym} 2020 -630 0 0 {name=l_M3_d sig_type=std_logic lab=foldn}
C {lab_pin.sym} 2020 -570 0 0 {name=l_M3_s sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1980 -600 0 0 {name=l_M3_g sig_type=std_logic lab=fbp}
C {lab_pin.sym} 2020 -600 0 0 {name=l_M3_b sig_type=std_logic lab=vss}
T {feedback pair equal to the input pair} 2060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -600 0 0 {name=M4
L=0.5
W=240
nf=48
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
C {lab_pin.sym} 3020 -630 0 0 {name=l_M4_d sig_type=std_logic lab=foldp}
C {lab_pin.sym} 3020 -570 0 0 {name=l_M4_s sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2980 -600 0 0 {name=l_M4_g sig_type=std_logic lab=fbn}
C {lab_pin.sym} 3020 -600 0 0 {name=l_M4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -450 0 0 {name=MT1
L=4
W=384
nf=32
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
C {lab_pin.sym} 520 -480 0 0 {name=l_MT1_d sig_type=std_logic lab=tail1}
C {lab_pin.sym} 520 -420 0 0 {name=l_MT1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -450 0 0 {name=l_MT1_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 -450 0 0 {name=l_MT1_b sig_type=std_logic lab=vss}
T {tail, 16 units, 160 uA} 560 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -450 0 0 {name=MT2
L=4
W=384
nf=32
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
C {lab_pin.sym} 2520 -480 0 0 {name=l_MT2_d sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2520 -420 0 0 {name=l_MT2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -450 0 0 {name=l_MT2_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 -450 0 0 {name=l_MT2_b sig_type=std_logic lab=vss}
T {tail, 16 units} 2560 -470 0 0 0.2 0.2 {}
T {Folded cascode} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPFP
L=1
W=40.5
nf=27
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
C {lab_pin.sym} 20 -170 0 0 {name=l_MPFP_d sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 -230 0 0 {name=l_MPFP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l_MPFP_g sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 20 -200 0 0 {name=l_MPFP_b sig_type=std_logic lab=vdd}
T {fixed share, 9 units, about half the fold. The CM loop supplies the other half, so a feedback pair that shuts off cannot hold the outputs low} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPFN
L=1
W=40.5
nf=27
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
C {lab_pin.sym} 1020 -170 0 0 {name=l_MPFN_d sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1020 -230 0 0 {name=l_MPFN_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l_MPFN_g sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MPFN_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MPCP
L=0.5
W=20.25
nf=9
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
C {lab_pin.sym} 2020 -170 0 0 {name=l_MPCP_d sig_type=std_logic lab=foldp}
C {lab_pin.sym} 2020 -230 0 0 {name=l_MPCP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l_MPCP_g sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2020 -200 0 0 {name=l_MPCP_b sig_type=std_logic lab=vdd}
T {CM share, 9 units of 2.25/0.5, lvt so that vbcm sits 0.56 V above the CM amplifier sources at slow_cold (0.12 V with pfet_01v8) and the CMFB keeps range} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -200 0 0 {name=MPCN
L=0.5
W=20.25
nf=9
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
C {lab_pin.sym} 3020 -170 0 0 {name=l_MPCN_d sig_type=std_logic lab=foldn}
C {lab_pin.sym} 3020 -230 0 0 {name=l_MPCN_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l_MPCN_g sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 3020 -200 0 0 {name=l_MPCN_b sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 20 -20 0 0 {name=l_MKPP_d sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 -80 0 0 {name=l_MKPP_s sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 -50 0 0 {name=l_MKPP_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -50 0 0 {name=l_MKPP_b sig_type=std_logic lab=vdd}
T {96/1 at 20 uA, long for output resistance} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=MKPN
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
C {lab_pin.sym} 1020 -20 0 0 {name=l_MKPN_d sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1020 -80 0 0 {name=l_MKPN_s sig_type=std_logic lab=foldn}
C {lab_pin.sym} 980 -50 0 0 {name=l_MKPN_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 -50 0 0 {name=l_MKPN_b sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 20 70 0 0 {name=l_MKNP_d sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 130 0 0 {name=l_MKNP_s sig_type=std_logic lab=sinkp}
C {lab_pin.sym} -20 100 0 0 {name=l_MKNP_g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 100 0 0 {name=l_MKNP_b sig_type=std_logic lab=vss}
T {NMOS cascode at 20 uA} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MKNN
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
C {lab_pin.sym} 1020 70 0 0 {name=l_MKNN_d sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1020 130 0 0 {name=l_MKNN_s sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 980 100 0 0 {name=l_MKNN_g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 100 0 0 {name=l_MKNN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MSP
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
C {lab_pin.sym} 20 220 0 0 {name=l_MSP_d sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 20 280 0 0 {name=l_MSP_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l_MSP_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l_MSP_b sig_type=std_logic lab=vss}
T {branch sink, 2 units, 20 uA. Its noise adds straight to the fold node, so it carries no more than the Miller node needs} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MSN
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
C {lab_pin.sym} 1020 220 0 0 {name=l_MSN_d sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1020 280 0 0 {name=l_MSN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 250 0 0 {name=l_MSN_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 250 0 0 {name=l_MSN_b sig_type=std_logic lab=vss}
T {Output stage} 4000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -600 0 0 {name=MPOP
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
C {lab_pin.sym} 4020 -570 0 0 {name=l_MPOP_d sig_type=std_logic lab=op_c}
C {lab_pin.sym} 4020 -630 0 0 {name=l_MPOP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 -600 0 0 {name=l_MPOP_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 4020 -600 0 0 {name=l_MPOP_b sig_type=std_logic lab=vdd}
T {load, 3 units, 30 uA} 4060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -600 0 0 {name=MPON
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
C {lab_pin.sym} 5020 -570 0 0 {name=l_MPON_d sig_type=std_logic lab=on_c}
C {lab_pin.sym} 5020 -630 0 0 {name=l_MPON_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4980 -600 0 0 {name=l_MPON_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 5020 -600 0 0 {name=l_MPON_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -450 0 0 {name=MPOCP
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
C {lab_pin.sym} 4020 -420 0 0 {name=l_MPOCP_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 4020 -480 0 0 {name=l_MPOCP_s sig_type=std_logic lab=op_c}
C {lab_pin.sym} 3980 -450 0 0 {name=l_MPOCP_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 4020 -450 0 0 {name=l_MPOCP_b sig_type=std_logic lab=vdd}
T {cascode against supply ripple} 4060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -450 0 0 {name=MPOCN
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
C {lab_pin.sym} 5020 -420 0 0 {name=l_MPOCN_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 5020 -480 0 0 {name=l_MPOCN_s sig_type=std_logic lab=on_c}
C {lab_pin.sym} 4980 -450 0 0 {name=l_MPOCN_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 5020 -450 0 0 {name=l_MPOCN_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -300 0 0 {name=MNOP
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
C {lab_pin.sym} 4020 -330 0 0 {name=l_MNOP_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 4020 -270 0 0 {name=l_MNOP_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 -300 0 0 {name=l_MNOP_g sig_type=std_logic lab=o1p}
C {lab_pin.sym} 4020 -300 0 0 {name=l_MNOP_b sig_type=std_logic lab=vss}
T {driver 16/0.5, its gm sets the second pole} 4060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=MNON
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
C {lab_pin.sym} 5020 -330 0 0 {name=l_MNON_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 5020 -270 0 0 {name=l_MNON_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 -300 0 0 {name=l_MNON_g sig_type=std_logic lab=o1n}
C {lab_pin.sym} 5020 -300 0 0 {name=l_MNON_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4000 -150 0 0 {name=RZP
L=52
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 4000 -180 0 0 {name=l_RZP_p sig_type=std_logic lab=o1p}
C {lab_pin.sym} 4000 -120 0 0 {name=l_RZP_m sig_type=std_logic lab=zp}
C {lab_pin.sym} 3980 -150 0 0 {name=l_RZP_b sig_type=std_logic lab=vss}
T {about 3 kohm, near (1 + CL/Cc)/gm of the driver} 4040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 5000 -150 0 0 {name=RZN
L=52
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 5000 -180 0 0 {name=l_RZN_p sig_type=std_logic lab=o1n}
C {lab_pin.sym} 5000 -120 0 0 {name=l_RZN_m sig_type=std_logic lab=zn}
C {lab_pin.sym} 4980 -150 0 0 {name=l_RZN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=CCP model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l_CCP_top sig_type=std_logic lab=outp}
C {lab_pin.sym} 4000 30 0 0 {name=l_CCP_bottom sig_type=std_logic lab=zp}
T {about 1.5 pF Miller, loop crossing 8.1 MHz at ss, 1.62 V, 125 C, where settling needs 8, and 11.4 MHz at typical} 4040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 0 0 0 {name=CCN model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=l_CCN_top sig_type=std_logic lab=outn}
C {lab_pin.sym} 5000 30 0 0 {name=l_CCN_bottom sig_type=std_logic lab=zn}
T {Common-mode error amplifier} 6000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 -750 0 0 {name=MPD1
L=0.5
W=4.5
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
C {lab_pin.sym} 6020 -720 0 0 {name=l_MPD1_d sig_type=std_logic lab=vbcmd}
C {lab_pin.sym} 6020 -780 0 0 {name=l_MPD1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5980 -750 0 0 {name=l_MPD1_g sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 6020 -750 0 0 {name=l_MPD1_b sig_type=std_logic lab=vdd}
T {lvt diode at 20 uA, the CM share mirrors it 4.5 times} 6060 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -600 0 0 {name=MPD1C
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
C {lab_pin.sym} 6020 -570 0 0 {name=l_MPD1C_d sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 6020 -630 0 0 {name=l_MPD1C_s sig_type=std_logic lab=vbcmd}
C {lab_pin.sym} 5980 -600 0 0 {name=l_MPD1C_g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 6020 -600 0 0 {name=l_MPD1C_b sig_type=std_logic lab=vdd}
T {cascode drawn as MKPP and at its current, so the diode sits at the fold node voltage and the share mirrors exactly} 6060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 -600 0 0 {name=MPD2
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
C {lab_pin.sym} 7020 -570 0 0 {name=l_MPD2_d sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 7020 -630 0 0 {name=l_MPD2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6980 -600 0 0 {name=l_MPD2_g sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 7020 -600 0 0 {name=l_MPD2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 -450 0 0 {name=MC1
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
C {lab_pin.sym} 6020 -480 0 0 {name=l_MC1_d sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 6020 -420 0 0 {name=l_MC1_s sig_type=std_logic lab=cms1}
C {lab_pin.sym} 5980 -450 0 0 {name=l_MC1_g sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 6020 -450 0 0 {name=l_MC1_b sig_type=std_logic lab=vss}
T {lvt 16/1 for input range at 0.81 V} 6060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 -450 0 0 {name=MC2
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
C {lab_pin.sym} 7020 -480 0 0 {name=l_MC2_d sig_type=std_logic lab=vbcmx}
C {lab_pin.sym} 7020 -420 0 0 {name=l_MC2_s sig_type=std_logic lab=cms2}
C {lab_pin.sym} 6980 -450 0 0 {name=l_MC2_g sig_type=std_logic lab=vcm}
C {lab_pin.sym} 7020 -450 0 0 {name=l_MC2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -350 0 0 {name=RDEG
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 6500 -380 0 0 {name=l_RDEG_p sig_type=std_logic lab=cms1}
C {lab_pin.sym} 6500 -320 0 0 {name=l_RDEG_m sig_type=std_logic lab=cms2}
C {lab_pin.sym} 6480 -350 0 0 {name=l_RDEG_b sig_type=std_logic lab=vss}
T {about 34 kohm of degeneration sets the CM loop gain and its steering range} 6540 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6750 -350 0 0 {name=CDEG model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 6750 -380 0 0 {name=l_CDEG_top sig_type=std_logic lab=cms1}
C {lab_pin.sym} 6750 -320 0 0 {name=l_CDEG_bottom sig_type=std_logic lab=cms2}
T {about 0.5 pF: bypass adds phase lead near the CM crossing; with RBP at L 40 the CM loop holds 60 degrees at fast_hot on the extraction} 6790 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -250 0 0 {name=MCT1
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
C {lab_pin.sym} 6020 -280 0 0 {name=l_MCT1_d sig_type=std_logic lab=cms1}
C {lab_pin.sym} 6020 -220 0 0 {name=l_MCT1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 5980 -250 0 0 {name=l_MCT1_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 6020 -250 0 0 {name=l_MCT1_b sig_type=std_logic lab=vss}
T {tail, 2 units} 6060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -250 0 0 {name=MCT2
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
C {lab_pin.sym} 7020 -280 0 0 {name=l_MCT2_d sig_type=std_logic lab=cms2}
C {lab_pin.sym} 7020 -220 0 0 {name=l_MCT2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 6980 -250 0 0 {name=l_MCT2_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 7020 -250 0 0 {name=l_MCT2_b sig_type=std_logic lab=vss}
T {Feedback divider, identical res_high_po_5p73 units, L = 16 um (about 1.04 kohm)} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=R1P1
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l_R1P1_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 630 0 0 {name=l_R1P1_m sig_type=std_logic lab=rp1}
C {lab_pin.sym} -20 600 0 0 {name=l_R1P1_b sig_type=std_logic lab=vss}
T {R1, 9 units} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 600 0 0 {name=R1P2
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l_R1P2_p sig_type=std_logic lab=rp1}
C {lab_pin.sym} 200 630 0 0 {name=l_R1P2_m sig_type=std_logic lab=rp2}
C {lab_pin.sym} 180 600 0 0 {name=l_R1P2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 600 0 0 {name=R1P3
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l_R1P3_p sig_type=std_logic lab=rp2}
C {lab_pin.sym} 400 630 0 0 {name=l_R1P3_m sig_type=std_logic lab=rp3}
C {lab_pin.sym} 380 600 0 0 {name=l_R1P3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 600 0 0 {name=R1P4
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l_R1P4_p sig_type=std_logic lab=rp3}
C {lab_pin.sym} 600 630 0 0 {name=l_R1P4_m sig_type=std_logic lab=rp4}
C {lab_pin.sym} 580 600 0 0 {name=l_R1P4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 600 0 0 {name=R1P5
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l_R1P5_p sig_type=std_logic lab=rp4}
C {lab_pin.sym} 800 630 0 0 {name=l_R1P5_m sig_type=std_logic lab=rp5}
C {lab_pin.sym} 780 600 0 0 {name=l_R1P5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 600 0 0 {name=R1P6
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l_R1P6_p sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1000 630 0 0 {name=l_R1P6_m sig_type=std_logic lab=rp6}
C {lab_pin.sym} 980 600 0 0 {name=l_R1P6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 600 0 0 {name=R1P7
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l_R1P7_p sig_type=std_logic lab=rp6}
C {lab_pin.sym} 1200 630 0 0 {name=l_R1P7_m sig_type=std_logic lab=rp7}
C {lab_pin.sym} 1180 600 0 0 {name=l_R1P7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 600 0 0 {name=R1P8
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l_R1P8_p sig_type=std_logic lab=rp7}
C {lab_pin.sym} 1400 630 0 0 {name=l_R1P8_m sig_type=std_logic lab=rp8}
C {lab_pin.sym} 1380 600 0 0 {name=l_R1P8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 600 0 0 {name=R1P9
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l_R1P9_p sig_type=std_logic lab=rp8}
C {lab_pin.sym} 1600 630 0 0 {name=l_R1P9_m sig_type=std_logic lab=tapp}
C {lab_pin.sym} 1580 600 0 0 {name=l_R1P9_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 600 0 0 {name=R2P
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l_R2P_p sig_type=std_logic lab=tapp}
C {lab_pin.sym} 2000 630 0 0 {name=l_R2P_m sig_type=std_logic lab=cm}
C {lab_pin.sym} 1980 600 0 0 {name=l_R2P_b sig_type=std_logic lab=vss}
T {R2, its centre tap is the CM sense} 2040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2250 600 0 0 {name=R2N
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2250 570 0 0 {name=l_R2N_p sig_type=std_logic lab=cm}
C {lab_pin.sym} 2250 630 0 0 {name=l_R2N_m sig_type=std_logic lab=tapn}
C {lab_pin.sym} 2230 600 0 0 {name=l_R2N_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2750 600 0 0 {name=R1N1
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2750 570 0 0 {name=l_R1N1_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 2750 630 0 0 {name=l_R1N1_m sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2730 600 0 0 {name=l_R1N1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2950 600 0 0 {name=R1N2
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 2950 570 0 0 {name=l_R1N2_p sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2950 630 0 0 {name=l_R1N2_m sig_type=std_logic lab=rn2}
C {lab_pin.sym} 2930 600 0 0 {name=l_R1N2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3150 600 0 0 {name=R1N3
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3150 570 0 0 {name=l_R1N3_p sig_type=std_logic lab=rn2}
C {lab_pin.sym} 3150 630 0 0 {name=l_R1N3_m sig_type=std_logic lab=rn3}
C {lab_pin.sym} 3130 600 0 0 {name=l_R1N3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3350 600 0 0 {name=R1N4
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3350 570 0 0 {name=l_R1N4_p sig_type=std_logic lab=rn3}
C {lab_pin.sym} 3350 630 0 0 {name=l_R1N4_m sig_type=std_logic lab=rn4}
C {lab_pin.sym} 3330 600 0 0 {name=l_R1N4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3550 600 0 0 {name=R1N5
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3550 570 0 0 {name=l_R1N5_p sig_type=std_logic lab=rn4}
C {lab_pin.sym} 3550 630 0 0 {name=l_R1N5_m sig_type=std_logic lab=rn5}
C {lab_pin.sym} 3530 600 0 0 {name=l_R1N5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3750 600 0 0 {name=R1N6
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3750 570 0 0 {name=l_R1N6_p sig_type=std_logic lab=rn5}
C {lab_pin.sym} 3750 630 0 0 {name=l_R1N6_m sig_type=std_logic lab=rn6}
C {lab_pin.sym} 3730 600 0 0 {name=l_R1N6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3950 600 0 0 {name=R1N7
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 3950 570 0 0 {name=l_R1N7_p sig_type=std_logic lab=rn6}
C {lab_pin.sym} 3950 630 0 0 {name=l_R1N7_m sig_type=std_logic lab=rn7}
C {lab_pin.sym} 3930 600 0 0 {name=l_R1N7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4150 600 0 0 {name=R1N8
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 4150 570 0 0 {name=l_R1N8_p sig_type=std_logic lab=rn7}
C {lab_pin.sym} 4150 630 0 0 {name=l_R1N8_m sig_type=std_logic lab=rn8}
C {lab_pin.sym} 4130 600 0 0 {name=l_R1N8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4350 600 0 0 {name=R1N9
L=16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 4350 570 0 0 {name=l_R1N9_p sig_type=std_logic lab=rn8}
C {lab_pin.sym} 4350 630 0 0 {name=l_R1N9_m sig_type=std_logic lab=tapn}
C {lab_pin.sym} 4330 600 0 0 {name=l_R1N9_b sig_type=std_logic lab=vss}
