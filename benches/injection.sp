corspin injection: charge left by a sense switch, and by the bypass and azb switches as they open 8 h apart, as at 6 h and 14 h

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* sense switch between two stiff nodes at VCM, opened by a 1 ns edge
ven en_source 0 pwl(0 {vdd} 10n {vdd} 11n 0)
rdrive en_source en 200
vplate plate vcm 0
vdda dda vcm 0
xsense plate dda en vdd 0 tgate

* sampler with its DDA side at VCM and xfer open, so Cs keeps what the bypass and azb leave
vazb azb_source 0 pwl(0 {vdd} 135n {vdd} 136n 0)
razb azb_source azb 200
xsampler vcm vcm sp sn vcm azb 0 vdd 0 bypass sampler
vbyp byp_source 0 pwl(0 {vdd} 10n {vdd} 11n 0)
rbyp byp_source bypass 200
rsp sp vcm 1e12
rsn sn vcm 1e12

.control
set num_threads=1
save i(vplate) i(vdda) xsampler.bp xsampler.bn
tran 10p 300n
meas tran q_plate integ i(vplate) from=5n to=60n
meas tran q_dda integ i(vdda) from=5n to=60n
meas tran bp_before find v(xsampler.bp) at=9n
meas tran bp_mid find v(xsampler.bp) at=134n
meas tran bp_after find v(xsampler.bp) at=300n
meas tran bn_after find v(xsampler.bn) at=300n
let plate_charge_fc = q_plate*1e15
let dda_charge_fc = q_dda*1e15
let bypass_left_mv = (bp_mid-bp_before)*1e3
let cs_step_mv = (bp_after-bp_before)*1e3
let cs_step_diff_uv = (bp_after-bn_after)*1e6
print bypass_left_mv plate_charge_fc dda_charge_fc cs_step_mv cs_step_diff_uv
shell sh $ROOT/benches/cpu.sh
.endc
.end
