corspin noise: .noise in each held configuration of the spinning cycle
.include $ROOT/spice/channel.spice
.include $ROOT/benches/models/hall_plate.spice
.include $ROOT/benches/models/adc_load.spice

* Switch levels are held at DC. Nodes that a switch leaves floating get a
* noiseless 1 Tohm path to VCM, so the operating point exists, and the
* summer's DC point is held by 1 TH inductors, which are open in the band.

vdd vdd 0 {vdd}
bref vdd ibench i = 10u
xbias ibench ib_a ib_b ib_s vcm vdd 0 bias
bref2 vdd ibench2 i = 10u
xbias2 ibench2 ib_a2 ib_b2 ib_s2 vcm2 vdd 0 bias

* Sensing: channel B on the plate in phi2, xfer_b closed, ADC tracking
xplate c1 c2 c3 c4 0 hall_plate
xplatebias vdd bias_in bias_out plate_bias
xbin bias_in c2 vdd vdd 0 tgate_bias
xbout c4 bias_out vdd vdd 0 tgate_bias
xsp c3 b_pin vdd vdd 0 tgate
xsn c1 b_n vdd vdd 0 tgate
vin b_pin b_p dc 0 ac 1
xchb b_p b_n sp sn vcm ib_b 0 0 vdd 0 vdd 0 channel
xnet sp sn np nn outp outn vcm 0 0 vdd 0 summer_net
xota np nn outp outn cm cm vcm ib_s vdd 0 summer_ota
xadc outp outn adcp adcn vdd vdd 0 adc_load
* the offset stored on Caz holds the OTA's DC point as in storage
lholdp outn np 1e12
lholdn outp nn 1e12
rdsp sp vcm 1e12 noisy=0
rdsn sn vcm 1e12 noisy=0

* Auto-zero: channel A's inputs on VCM, azb_a closed, bypass and xfer_a open
xaz a_p vcm_in vdd vdd 0 tgate
xazn a_n vcm vdd vdd 0 tgate
vinaz vcm_in vcm dc 0 ac 1
xdda a_p a_n tapp tapn tapp tapn cma cma dap dan vcm ib_a vdd 0 dda
xsampler dap dan sap san vcm vdd 0 vdd 0 0 sampler
rdap sap vcm 1e12 noisy=0
rdan san vcm 1e12 noisy=0
ecsp csp 0 dap xsampler.bp 1
ecs cs csp xsampler.bn dan 1

* Auto-zero with the bypass closed, as from 1 h to 6 h. What this fast state
* freezes beyond the slow state's noise decays until azb opens at 14 h.
xazf af_p vcmf_in vdd vdd 0 tgate
xaznf af_n vcm vdd vdd 0 tgate
vinazf vcmf_in vcm dc 0 ac 1
xddaf af_p af_n tappf tapnf tappf tapnf cmaf cmaf dafp dafn vcm ib_a2 vdd 0 dda
xsamplerf dafp dafn safp safn vcm vdd 0 vdd 0 vdd sampler
rdafp safp vcm 1e12 noisy=0
rdafn safn vcm 1e12 noisy=0
ecsfp csfp 0 dafp xsamplerf.bp 1
ecsf csf csfp xsamplerf.bn dafn 1

* Storage: summer in unity gain into Caz, summing nodes at VCM. As store opens,
* the error frozen on Caz moves the summing node under both channels' transfers,
* so it reaches the held output 1 + 2*Cs/Cf times, while the charge frozen on Cf
* reaches it once with the other sign.
xnetr spr snr npr nnr outpr outnr vcm2 0 vdd vdd 0 summer_net
xotar npr nnr outpr outnr cmr cmr vcm2 ib_s2 vdd 0 summer_ota
.param storage_gain = 5
.csparam storage_gain = {storage_gain}
ecazp cazp 0 spr npr 1
ecaz caz cazp nnr snr 1
ecfp cfp 0 spr xnetr.fp 1
ecf cf cfp xnetr.fn snr 1
ecazg cazg 0 caz 0 {storage_gain}
estored stored cazg 0 cf 1
vinr spr_probe 0 dc 0 ac 1

* Poly units alone, as the divider and the azb path use them: a silent
* unit's noise is added by hand
xunit unit 0 0 sky130_fd_pr__res_high_po_5p73 l=16
vunit unit_src 0 dc 0 ac 1
runit unit_src unit 1e12 noisy=0
xazbunit azbunit 0 0 sky130_fd_pr__res_high_po_0p69 l=132
runit2 unit_src azbunit 1e12 noisy=0

* Cap corner: a 1 pF-sized MIM, driven at 1 MHz
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
vcref cref 0 dc 0 ac 1

.control
set num_threads=1
print storage_gain > storage_gain.txt
op
ac lin 1 1meg 1meg
let cap_factor = abs(i(vcref))/(2*pi*1meg*1p)
print cap_factor
print cap_factor > cap_factor.txt

noise v(outp,outn) vin dec 20 10k 1g 1
setplot noise1
write noise_sense.raw
wrdata noise_sense.txt onoise_spectrum inoise_spectrum
setplot noise2
print onoise_total

noise v(cs) vinaz dec 20 10k 1g 1
setplot noise3
write noise_az.raw
wrdata noise_az.txt onoise_spectrum inoise_spectrum

noise v(csf) vinazf dec 20 10k 1g 1
setplot noise5
write noise_az_fast.raw
wrdata noise_az_fast.txt onoise_spectrum inoise_spectrum

noise v(stored) vinr dec 20 10k 1g 1
setplot noise7
write noise_store.raw
wrdata noise_store.txt onoise_spectrum onoise_spectrum

noise v(unit) vunit dec 1 100k 1meg
setplot noise9
wrdata noise_unit.txt onoise_spectrum onoise_spectrum

noise v(azbunit) vunit dec 1 100k 1meg
setplot noise11
wrdata noise_azbunit.txt onoise_spectrum onoise_spectrum
shell sh $ROOT/benches/cpu.sh
.endc
.end
