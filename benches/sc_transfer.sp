* sampler and summer charge transfer: two channels at full scale, VDD ramped from zero

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param h = 15.625n
.param t0 = 250n
.param step = 0.2

* cells on vdd, bench parts on vbench
vdd vdd 0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})
ibias ib 0 pwl(0 0 200n 10u)
ibref ibref 0 pwl(0 0 200n 10u)
rvcm1 vbench vcm 2k
rvcm2 vcm 0 2k
cvcm vcm 0 20p
vmid mid 0 pwl(0 0 200n {vdd/2})

* Channel outputs sit at their auto-zero level (10 times the DDA offset) and move by +step in
* the first two sensing phases of a cycle and by -step in the last two. Channel A senses in
* phi1 and phi3, channel B in phi2 and phi4, and each returns 1 h into its auto-zero phase.
vdap1 dap1 mid 0.015
vdap2 dap2 dap1 pulse(0 {step/2} {t0} 2n 2n {17*h-2n} 1u)
vdap3 dap dap2 pulse(0 {-step/2} {t0+500n} 2n 2n {17*h-2n} 1u)
edan dan mid dap mid -1
vdbp1 dbp1 mid -0.01
vdbp2 dbp2 dbp1 pulse(0 {step/2} {t0+250n} 2n 2n {17*h-2n} 1u)
vdbp3 dbp dbp2 pulse(0 {-step/2} {t0+750n} 2n 2n {17*h-2n} 1u)
edbn dbn mid dbp mid -1

* DDA output resistance
rdap dap ap 200
rdan dan an 200
rdbp dbp bp 200
rdbn dbn bn 200

* switch timing through kit buffers; phi1 starts at t0, phases are 16 h
vclr clr_in 0 pulse(0 {vdd} {t0} 0.5n 0.5n {2*h-0.5n} 500n)
vstore store_in 0 pulse(0 {vdd} {t0} 0.5n 0.5n {4*h-0.5n} 500n)
vxfera xfera_in 0 pulse(0 {vdd} {t0+5*h} 0.5n 0.5n {10*h-0.5n} 500n)
vazba azba_in 0 pulse(0 {vdd} {t0+17*h} 0.5n 0.5n {13*h-0.5n} 500n)
vxferb xferb_in 0 pulse(0 {vdd} {t0+17*h} 0.5n 0.5n {14*h-0.5n} 500n)
vazbb azbb_in 0 pulse(0 {vdd} {t0+h} 0.5n 0.5n {13*h-0.5n} 500n)
vbypassa bypassa_in 0 pulse(0 {vdd} {t0+17*h} 0.5n 0.5n {5*h-0.5n} 500n)
vbypassb bypassb_in 0 pulse(0 {vdd} {t0+h} 0.5n 0.5n {5*h-0.5n} 500n)
xbclr clr_in 0 0 vbench vbench clr sky130_fd_sc_hd__buf_2
xbstore store_in 0 0 vbench vbench store sky130_fd_sc_hd__buf_2
xbxfera xfera_in 0 0 vbench vbench xfera sky130_fd_sc_hd__buf_2
xbazba azba_in 0 0 vbench vbench azba sky130_fd_sc_hd__buf_2
xbxferb xferb_in 0 0 vbench vbench xferb sky130_fd_sc_hd__buf_2
xbazbb azbb_in 0 0 vbench vbench azbb sky130_fd_sc_hd__buf_2
xbbypassa bypassa_in 0 0 vbench vbench bypassa sky130_fd_sc_hd__buf_2
xbbypassb bypassb_in 0 0 vbench vbench bypassb sky130_fd_sc_hd__buf_2

* the ADC tracks with azb_a, 1 h to 14 h of phi2 and phi4
xbtrack azba_in 0 0 vbench vbench track sky130_fd_sc_hd__buf_2
xbtrackb track 0 0 vbench vbench trackb sky130_fd_sc_hd__inv_2

* sampler and summer, with 5 mV of offset in front of the OTA
xsa ap an sp sn vcm azba xfera vdd 0 bypassa sampler
xsb bp bn sp sn vcm azbb xferb vdd 0 bypassb sampler
xnet sp sn np nn outp outn vcm clr store vdd 0 summer_net
vos otap np 5m
xota otap nn outp outn cm cm vcm ib vdd 0 summer_ota

* ADC sampling model
xadcnp outp track adcp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadcpp outp trackb adcp vbench sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadccp adcp 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xadcnn outn track adcn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadcpn outn trackb adcn vbench sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadccn adcn 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1

* A second summer held in storage gives the settled level of the Caz plates.
xnetref spr snr npr nnr outpr outnr vcm 0 vbench vbench 0 summer_net
vosref otapr npr 5m
xotaref otapr nnr outpr outnr cmr cmr vcm ibref vbench 0 summer_ota

.control
set num_threads=1
save vdd#branch outp outn np nn npr nnr
tran 0.1n 3.25u

* last cycle: phi1 at 2.25 us, the ADC holds at 14 h of phi2 and of phi4
let held = v(outp) - v(outn)
let plates = v(np) - v(nn)
let plates_ref = v(npr) - v(nnr)
let hold_plus = -999
let hold_minus = -999
let plates_1 = -999
let plates_3 = -999
let plates_ref_1 = -999
let plates_ref_3 = -999
let idd = -999
meas tran hold_plus find held at=2.71875u
meas tran hold_minus find held at=3.21875u
meas tran plates_1 find plates at=2.3125u
meas tran plates_ref_1 find plates_ref at=2.3125u
meas tran plates_3 find plates at=2.8125u
meas tran plates_ref_3 find plates_ref at=2.8125u
meas tran idd avg i(vdd) from=2.25u to=3.25u
if hold_plus = -999 | hold_minus = -999 | plates_1 = -999 | plates_3 = -999 | plates_ref_1 = -999 | plates_ref_3 = -999 | idd = -999
  echo "sc_transfer: a measurement failed"
  quit 1
end

* each of the four transfers moves the output by 2*step in each direction
let gain = (hold_plus - hold_minus)/(4*0.2)
let storage_residue_mv = 1000*max(abs(plates_1 - plates_ref_1), abs(plates_3 - plates_ref_3))
let idd_ua = -idd*1e6
print gain storage_residue_mv idd_ua
.endc
.end
