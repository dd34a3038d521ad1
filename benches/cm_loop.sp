* common-mode loops, each broken between its sense node and its feedback input

.param vmid={vdd/2}

* shared supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vmid}

* DDA, sensing: plate and sense switch at each input, Cs to the virtual
* ground through a transfer switch at each output
idda_bias dda_ib 0 10u
rdda_platep vcm dda_platep 2k
rdda_platen vcm dda_platen 2k
xdda_sensep dda_platep vdd dda_inp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019
xdda_sensen dda_platen vdd dda_inn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019

xdda dda_inp dda_inn dda_tapp dda_tapn dda_tapp dda_tapn dda_cm dda_cmfb dda_outp dda_outn
+ vcm dda_ib vdd 0 dda

vdda_break dda_cmfb dda_cm dc 0 ac 1

xdda_csp dda_outp dda_platesp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xdda_csn dda_outn dda_platesn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xdda_xferp dda_platesp vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039
xdda_xfern dda_platesn vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039

* DDA, auto-zero: inputs tied to VCM, Cs to VCM through azb and 22 kohm
idda_azbias dda_azib 0 10u
xdda_azp vcm vdd dda_azinp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019
xdda_azn vcm vdd dda_azinn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019

xdda_az dda_azinp dda_azinn dda_aztapp dda_aztapn dda_aztapp dda_aztapn dda_azcm dda_azcmfb
+ dda_azoutp dda_azoutn vcm dda_azib vdd 0 dda

vdda_azbreak dda_azcmfb dda_azcm dc 0 ac 1

xdda_azcsp dda_azoutp dda_azplatep sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xdda_azcsn dda_azoutn dda_azplaten sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xdda_azbp dda_azplatep vdd dda_azlimp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039
xdda_azbn dda_azplaten vdd dda_azlimn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039
xdda_azlimp dda_azlimp vcm 0 sky130_fd_pr__res_high_po_0p35 L=19.4
xdda_azlimn dda_azlimn vcm 0 sky130_fd_pr__res_high_po_0p35 L=19.4

* Summer, transfer configuration with the ADC load: Middlebrook injection
.subckt summer_cm_loop vdd vss vcm
ibias ib vss 10u

* channel outputs at mid-rail through the DDA output resistance; channel A transfers
rap ap vcm 200
ran an vcm 200
rbp bp vcm 200
rbn bn vcm 200
* channel B's bypass is open, as when its auto-zero sample freezes
xsa ap an sp sn vcm vss vdd vdd vss vss sampler
xsb bp bn sp sn vcm vdd vss vdd vss vss sampler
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

xsummer_cm vdd 0 vcm summer_cm_loop

.control
set num_threads=1
save vcm dda_cm dda_cmfb dda_azcm dda_azcmfb xsummer_cm.cm xsummer_cm.cmfb v.xsummer_cm.vinj#branch
op
* Series injection reads the gate current of the broken input as loop gain
* from a few hundred MHz on, so the sweep stops at 100 MHz.
ac dec 40 1 1e8

* DDA loops
* Failed measures keep their old values, so each starts from an
* impossible one and is checked before anything is printed.
let dda_loop = -v(dda_cm)/v(dda_cmfb)
let dda_db = db(dda_loop)
let dda_phase = 180/pi*cph(dda_loop)
let dda_azloop = -v(dda_azcm)/v(dda_azcmfb)
let dda_azdb = db(dda_azloop)
let dda_azphase = 180/pi*cph(dda_azloop)
let dda_ugf = -1
let dda_crossing = -999
let dda_azugf = -1
let dda_azcrossing = -999
meas ac dda_ugf when dda_db=0
meas ac dda_crossing find dda_phase when dda_db=0
meas ac dda_azugf when dda_azdb=0
meas ac dda_azcrossing find dda_azphase when dda_azdb=0

let dda_valid = 1
if dda_ugf < 0 or dda_azugf < 0
  echo "error: a DDA common-mode loop gain never crosses 0 dB"
  let dda_valid = 0
end
* The feedback pair's tail conductance closes an inner positive loop through
* the output common mode, so the broken loop may start at -180 degrees. The
* closed loop is stable either way, and the margin is read at the crossing.
let dda_start = abs(dda_phase[0])
let dda_azstart = abs(dda_azphase[0])
if (dda_start > 10 and abs(dda_start - 180) > 10) or (dda_azstart > 10 and abs(dda_azstart - 180) > 10)
  echo "error: a DDA common-mode loop gain starts at neither 0 nor -180 degrees"
  let dda_valid = 0
end
if dda_valid
  let dda_pm_deg = 180 + dda_crossing
  print dda_pm_deg
  let dda_pm_deg = 180 + dda_azcrossing
  print dda_pm_deg
  let dda_cm_ugf_mhz = dda_ugf/1e6
  let dda_cm_gain_db = dda_db[0]
  print dda_cm_ugf_mhz dda_cm_gain_db
end

* summer loop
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
shell sh $ROOT/benches/cpu.sh
.endc
.end
