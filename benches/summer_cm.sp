* summer common-mode loop gain, broken between cm and cmfb, transfer configuration with the ADC load

.subckt summer_cm_loop vdd vss vcm
ibias ib vss 10u

* channel outputs at mid-rail through the DDA output resistance; channel A transfers
rap ap vcm 200
ran an vcm 200
rbp bp vcm 200
rbn bn vcm 200
xsa ap an sp sn vcm vss vdd vdd vss sampler
xsb bp bn sp sn vcm vdd vss vdd vss sampler
xnet sp sn np nn outp outn vcm vss vss vdd vss summer_net
xota np nn outp outn cm cmfb vcm ib vdd vss summer_ota

* storage level on Caz at DC, open over the sweep
lholdp outn np 1e12
lholdn outp nn 1e12

* loop break, voltage and current injection
vinj cmfb cm dc 0 ac 0
iinj vss cmfb dc 0 ac 0

* ADC sampling model, tracking
xadcnp outp vdd adcp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadcpp outp vss adcp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadccp adcp vss sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xadcnn outn vdd adcn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadcpn outn vss adcn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadccn adcn vss sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
.ends summer_cm_loop

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
xsummer_cm vdd 0 vcm summer_cm_loop

.control
set num_threads=1
save xsummer_cm.cm xsummer_cm.cmfb v.xsummer_cm.vinj#branch
alter @v.xsummer_cm.vinj[acmag] = 1
ac dec 20 1e3 1e9
let summer_tv = -v(xsummer_cm.cm)/v(xsummer_cm.cmfb)
set summer_vplot = $curplot
alter @v.xsummer_cm.vinj[acmag] = 0
alter @i.xsummer_cm.iinj[acmag] = 1
ac dec 20 1e3 1e9
let summer_ia = i(v.xsummer_cm.vinj)
let summer_ti = summer_ia/(1-summer_ia)

* Middlebrook: loop gain from the two injections
let summer_t = ({$summer_vplot}.summer_tv*summer_ti - 1)/({$summer_vplot}.summer_tv + summer_ti + 2)
let summer_db = db(summer_t)
let summer_ph = 180/pi*cph(summer_t)
let summer_ugf = -999
let summer_ph_ugf = -999
meas ac summer_ugf when summer_db=0 fall=last
meas ac summer_ph_ugf find summer_ph at=summer_ugf
if summer_ugf = -999 | summer_ph_ugf = -999
  echo "summer_cm: no unity-gain crossing"
  quit 1
end

* The input pair's own common-mode path reverses the loop below a few hundred kHz,
* so the unwrapped phase starts a turn away and the margin is folded into -180 to 180.
let summer_margin = 180 + summer_ph_ugf
let summer_pm_deg = summer_margin - 360*floor((summer_margin + 180)/360)
let summer_ugf_mhz = summer_ugf/1e6
print summer_pm_deg summer_ugf_mhz
.endc
.end
