* bias power-up, mirror currents and VCM under supply ripple

.param ramp=1u
.param ripple_start=8u
.param ripple=50m
.param half_period=15.625n
.param edge=1n

* supply ramps from zero, then carries a 32 MHz square from ripple_start
* The square is built as a pulse from zero and a step of half its height, so the supply keeps its mean.
vramp supply_dc 0 pwl(0 0 {ramp} {vdd})
vcenter supply_centred supply_dc pwl(0 0 {ripple_start} 0 {ripple_start+edge} {-ripple/2})
vripple vdd supply_centred pulse(0 {ripple} {ripple_start} {edge} {edge} {half_period-edge} {2*half_period})
vmeter vdd vdd_cell 0

* bench current, ramped with the supply, 10 Mohm source impedance
vref_meter vdd ref_supply 0
iref ref_supply ibench pwl(0 0 {ramp} 10u)
rsource ref_supply ibench 10meg

x1 ibench ib_a ib_b ib_s vcm vdd_cell 0 bias

* consumer diodes, 1.1 V of Vsg at 10 uA and typical
vsense_a diode_a ib_a 0
vsense_b diode_b ib_b 0
vsense_s diode_s ib_s 0
xload_a diode_a diode_a vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_b diode_b diode_b vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_s diode_s diode_s vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* second cell, outputs held at fixed pin voltages to check saturation
iref_check vdd ibench_check pwl(0 0 {ramp} 10u)
rsource_check vdd ibench_check 10meg
vpin_low pin_low 0 0.35
vpin_mid pin_mid 0 0.5
vpin_high pin_high 0 1.2
xcheck ibench_check pin_low pin_mid pin_high vcm_check vdd 0 bias

.option klu

.control
set num_threads=1
save vdd vcm ibench ib_a i(vmeter) i(vref_meter) i(vsense_a) i(vsense_b) i(vsense_s) i(vpin_low) i(vpin_mid) i(vpin_high)
tran 0.2n 9u

let vcm_offset = v(vcm) - v(vdd)/2
meas tran vcm_error find vcm_offset at=7.9u
let vcm_deviation = abs(vcm_offset - vcm_error)
meas tran vcm_settle when vcm_deviation=1m fall=last to=7.9u
meas tran current_a avg i(vsense_a) from=7u to=7.9u
meas tran current_b avg i(vsense_b) from=7u to=7.9u
meas tran current_s avg i(vsense_s) from=7u to=7.9u
meas tran cell_current avg i(vmeter) from=7u to=7.9u
meas tran bench_current avg i(vref_meter) from=7u to=7.9u
meas tran held_low find i(vpin_low) at=7.9u
meas tran held_mid find i(vpin_mid) at=7.9u
meas tran held_high find i(vpin_high) at=7.9u
meas tran ib_a_v find v(ib_a) at=7.9u
meas tran ibench_v find v(ibench) at=7.9u
meas tran vcm_max max v(vcm) from=8.5u to=9u
meas tran vcm_min min v(vcm) from=8.5u to=9u

let vcm_error_mv = vcm_error*1e3
let vcm_settle_us = vcm_settle*1e6
let ib_a_ua = current_a*1e6
let ib_b_ua = current_b*1e6
let ib_s_ua = current_s*1e6
let idd_ua = cell_current*1e6
let total_ua = (cell_current + bench_current + current_a + current_b + current_s)*1e6
let loss_350mv_pct = 100*(1 - held_low/held_high)
let loss_500mv_pct = 100*(1 - held_mid/held_high)
let vcm_ripple_mv = (vcm_max - vcm_min)*1e3
print vcm_error_mv vcm_settle_us ib_a_ua ib_b_ua ib_s_ua idd_ua total_ua ib_a_v ibench_v loss_350mv_pct loss_500mv_pct vcm_ripple_mv
shell sh $ROOT/benches/cpu.sh
.endc
.end
