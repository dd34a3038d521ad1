* summer differential loop gain in the transfer and storage configurations

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias ib 0 10u

* channel outputs held at mid-rail through the DDA output resistance
rap ap vcm 200
ran an vcm 200
rbp bp vcm 200
rbn bn vcm 200

* switch states, set per configuration below
vxfera xfera 0 {vdd}
vazba azba 0 0
vxferb xferb 0 0
vazbb azbb 0 {vdd}
vbypass bypass 0 0
vclr clr 0 0
vstore store 0 0
vtrack track 0 {vdd}
vtrackb trackb 0 0

xsa ap an sp sn vcm azba xfera vdd 0 bypass sampler
xsb bp bn sp sn vcm azbb xferb vdd 0 bypass sampler
xnet sp sn np nn outp outn vcm clr store vdd 0 summer_net
xota otap otan outp outn cm cm vcm ib vdd 0 summer_ota

* loop break between the network and the OTA inputs, voltage and current injection
vinjp otap np dc 0 ac 0
vinjn otan nn dc 0 ac 0
iinjp 0 otap dc 0 ac 0
iinjn 0 otan dc 0 ac 0

* Caz holds the OTA inputs at the storage level, which these inductors stand for at DC.
* They are open over the whole sweep.
lholdp outn np 1e12
lholdn outp nn 1e12

* operating point started near mid-rail
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(np)={vdd/2} v(nn)={vdd/2} v(otap)={vdd/2} v(otan)={vdd/2}

* ADC sampling model: 2 pF MIM per side through a transmission gate
xadcnp outp track adcp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadcpp outp trackb adcp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadccp adcp 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xadcnn outn track adcn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadcpn outn trackb adcn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=3 ad=2.2 as=2.2 pd=21 ps=21
xadccn adcn 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1

.control
set num_threads=1
save vdd np nn otap otan vinjp#branch vinjn#branch vdd#branch
op
let supply = v(vdd)
set high = "$&supply"
let idd_ua = -i(vdd)*1e6
print idd_ua

* mode 0: transfer, channel A on the summing nodes and the ADC tracking
* mode 1: storage, the OTA in unity gain into Caz
foreach mode 0 1
  if $mode = 0
    alter vstore dc = 0
    alter vxfera dc = $high
    alter vtrack dc = $high
    alter vtrackb dc = 0
  else
    alter vstore dc = $high
    alter vxfera dc = 0
    alter vtrack dc = 0
    alter vtrackb dc = $high
  end

  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  alter @vinjn[acphase] = 180
  ac dec 20 1e3 1e10
  let tv = -(v(np)-v(nn))/(v(otap)-v(otan))
  set vplot = $curplot

  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  alter @iinjn[acphase] = 180
  ac dec 20 1e3 1e10
  let ia = i(vinjp)-i(vinjn)
  let ti = ia/(1-ia)

  * Middlebrook: loop gain from the two injections
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)
  let ugf = -999
  let ph = -999
  meas ac ugf when t_db=0 fall=last
  meas ac ph find t_ph at=ugf
  if ugf = -999 | ph = -999
    echo "summer_loop: no unity-gain crossing in mode $mode"
    quit 1
  end

  * The unwrapped phase can start a turn away at 125 C, so the margin is folded into -180 to 180.
  let margin = 180 + ph
  let pm_deg = margin - 360*floor((margin + 180)/360)
  let ugf_mhz = ugf/1e6
  let dc_gain_db = vecmax(t_db)
  print pm_deg ugf_mhz dc_gain_db
end
shell sh $ROOT/benches/cpu.sh
.endc
.end
