* Bench ADC sampling load: 2 pF MIM per side through a switch that follows track

.subckt adc_load outp outn capp capn track vdd vss
xswp outp capp track vdd vss tgate
xswn outn capn track vdd vss tgate
* 2 pF each, 31.6 um square at 2 fF/um2
xcp capp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcn capn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends adc_load
