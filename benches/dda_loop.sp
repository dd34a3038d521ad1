* dda differential loop gain, broken between the taps and the feedback pair

.param vmid={vdd/2}

* supplies, one per configuration so that each current is its own
vsense vdd_sense 0 {vdd}
vaz vdd_az 0 {vdd}
vcm vcm 0 {vmid}
ibias_sense ib_sense 0 10u
ibias_az ib_az 0 10u

* Sensing: each input sees about 2 kohm of plate and a sense switch, and each
* output's Cs joins the summer's virtual ground through a transfer switch.
rplatep vcm platep 2k
rplaten vcm platen 2k
xsensep platep vdd_sense inp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019
xsensen platen vdd_sense inn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019

xsense inp inn fbp fbn tapp tapn cm cm outp outn vcm ib_sense vdd_sense 0 dda

vbreakp fbp tapp dc 0 ac 0.5
vbreakn fbn tapn dc 0 ac -0.5

xcsp outp platesp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcsn outn platesn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xxferp platesp vdd_sense vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039
xxfern platesn vdd_sense vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039

* Auto-zero: both inputs tied to VCM through az switches, and each Cs returns
* to VCM through the azb switch and its 22 kohm band-limiting poly.
xazp vcm vdd_az azinp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019
xazn vcm vdd_az azinn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=2
+ ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.019 nrs=0.019

xaz azinp azinn azfbp azfbn aztapp aztapn azcm azcm azoutp azoutn vcm ib_az vdd_az 0 dda

vazbreakp azfbp aztapp dc 0 ac 0.5
vazbreakn azfbn aztapn dc 0 ac -0.5

xazcsp azoutp azplatep sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xazcsn azoutn azplaten sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xazbp azplatep vdd_az azlimp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039
xazbn azplaten vdd_az azlimn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.039 nrs=0.039
xazlimp azlimp vcm 0 sky130_fd_pr__res_high_po_0p35 L=19.4
xazlimn azlimn vcm 0 sky130_fd_pr__res_high_po_0p35 L=19.4

.control
set num_threads=1
save vdd_sense vdd_az vcm outp outn tapp tapn fbp fbn aztapp aztapn azfbp azfbn
+ vsense#branch vaz#branch
op
let idd_ua = -i(vsense)*1e6
let outcm_error_mv = abs((v(outp)+v(outn))/2 - v(vcm))*1e3
let az_idd_ua = -i(vaz)*1e6
print idd_ua az_idd_ua outcm_error_mv

* Series injection reads the gate current of the broken input as loop gain
* from a few hundred MHz on, so the sweep stops at 100 MHz.
ac dec 40 1 1e8

* Failed measures keep their old values, so each starts from an
* impossible one and is checked before anything is printed.
let sense_loop = -(v(tapp)-v(tapn))/(v(fbp)-v(fbn))
let sense_db = db(sense_loop)
let sense_phase = 180/pi*cph(sense_loop)
let az_loop = -(v(aztapp)-v(aztapn))/(v(azfbp)-v(azfbn))
let az_db = db(az_loop)
let az_phase = 180/pi*cph(az_loop)
let sense_ugf = -1
let sense_crossing = -999
let az_ugf = -1
let az_crossing = -999
meas ac sense_ugf when sense_db=0
meas ac sense_crossing find sense_phase when sense_db=0
meas ac az_ugf when az_db=0
meas ac az_crossing find az_phase when az_db=0

let valid = 1
* a far-off common mode means the operating point found a latched state
if op1.outcm_error_mv > 100
  echo "error: output common mode far from vcm"
  let valid = 0
end
if sense_ugf < 0
  echo "error: sensing loop gain never crosses 0 dB"
  let valid = 0
end
if az_ugf < 0
  echo "error: auto-zero loop gain never crosses 0 dB"
  let valid = 0
end
* negative feedback starts at 0 degrees
if abs(sense_phase[0]) > 10 or abs(az_phase[0]) > 10
  echo "error: loop gain is not positive at low frequency"
  let valid = 0
end

if valid
  let pm_deg = 180 + sense_crossing
  print pm_deg
  let pm_deg = 180 + az_crossing
  print pm_deg
  let ugf_mhz = sense_ugf/1e6
  let az_ugf_mhz = az_ugf/1e6
  let dc_gain_db = sense_db[0]
  print ugf_mhz az_ugf_mhz dc_gain_db
end
shell sh $ROOT/benches/cpu.sh
.endc
.end
