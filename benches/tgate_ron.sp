* tgate and tgate_bias on-resistance at mid-rail

.param vmid={vdd/2}
.param probe=5m
.param rdrive=200

vdd vdd 0 {vdd}

* enable, 1 ns edge through a buffer-like output resistance
ven en_source 0 pwl(0 0 5n 0 6n {vdd})
rdrive en_source en {rdrive}
ven_other en_other_source 0 pwl(0 0 5n 0 6n {vdd})
rdrive_other en_other_source en_other {rdrive}

* sense switch, 10 mV across it at VDD/2
vmida a_mid 0 {vmid+probe}
vmidb b_mid 0 {vmid-probe}
xmid a_mid b_mid en vdd 0 tgate

* same switch 0.2 V above and below mid-rail
vhia a_high 0 {vmid+0.2+probe}
vhib b_high 0 {vmid+0.2-probe}
xhigh a_high b_high en_other vdd 0 tgate
vloa a_low 0 {vmid-0.2+probe}
vlob b_low 0 {vmid-0.2-probe}
xlow a_low b_low en_other vdd 0 tgate

* off switch, 0.2 V across it, leakage
voffa a_off 0 {vmid+0.2}
voffb b_off 0 {vmid}
xoff a_off b_off 0 vdd 0 tgate

* closed switch, small-signal gate load at en
vgate en_held 0 dc {vdd} ac 1
vheld_a a_held 0 {vmid}
vheld_b b_held 0 {vmid}
xheld a_held b_held en_held vdd 0 tgate

* bias-in contact: 200 uA from VDD into the plate at VDD/2 + 0.2 V
ibin vdd feed_in 200u
xbin feed_in contact_in en_other vdd 0 tgate_bias
vcontact_in contact_in 0 {vmid+0.2}

* bias-out contact: 200 uA from the plate at VDD/2 - 0.2 V into the return source
vcontact_out contact_out 0 {vmid-0.2}
xbout contact_out return_out en_other vdd 0 tgate_bias
ireturn return_out 0 200u

.option klu

.control
set num_threads=1
save i(vgate)
ac lin 1 1meg 1meg
let en_cap_on_ff = -imag(i(vgate))/(2*pi*1e6)*1e15
print en_cap_on_ff

save i(vmidb) i(vhib) i(vlob) i(voffb) i(ven) v(en) feed_in contact_in contact_out return_out
tran 10p 40n

meas tran i_mid find i(vmidb) at=35n
meas tran i_high find i(vhib) at=35n
meas tran i_low find i(vlob) at=35n
meas tran i_off find i(voffb) at=35n
meas tran v_en find v(en) at=35n
meas tran q_en integ i(ven) from=4n to=35n
meas tran v_feed find v(feed_in) at=35n
meas tran v_in find v(contact_in) at=35n
meas tran v_out find v(contact_out) at=35n
meas tran v_return find v(return_out) at=35n

* 2*probe across every closed switch
let ron_kohm = 10m/abs(i_mid)/1e3
let ron_high_kohm = 10m/abs(i_high)/1e3
let ron_low_kohm = 10m/abs(i_low)/1e3
let off_leak_na = abs(i_off)*1e9
let en_charge_ff = -q_en/v_en*1e15
let bias_drop_mv = (v_feed - v_in)*1e3
let bias_out_drop_mv = (v_out - v_return)*1e3
print ron_kohm ron_high_kohm ron_low_kohm off_leak_na en_charge_ff bias_drop_mv bias_out_drop_mv
shell sh $ROOT/benches/cpu.sh
.endc
.end
