* Sampler and summer network capacitors, as signoff writes them into a bench netlist
.subckt sampler inp inn sp sn vcm azb xfer vdd vss
XCSP1 inp bp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1 m=1
XCSP2 inp bp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1 m=1
XCSN1 inn bn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1 m=1
XCSN2 inn bn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1 m=1
XMNXP bp xfer sp vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58
.ends
.subckt summer_net sp sn np nn outp outn vcm clr store vdd vss
XCAZP sp np sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 mf=1 m=1
XCFP sp fp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1 m=1
XCFN sn fn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 mf=1 m=1
.ends
