* Chain testbench: plate, plate bias, bench current, front end and ADC model
*
* vbench is the bench supply, vdd the front end's own supply pin; the plate
* bias and the ADC model hang on vbench, so the current into vdd is the IP's.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/frontend.spice
.include hall_plate.spice
.include adc_load.spice
.model spin_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spin_sequencer.vvp"]

* The scales multiply the kit's mismatch in one group of blocks each, and
* plate_excess sets the plate offset; the error budget varies them.
.subckt chain_bench vbench vdd vh clk rst_n outp outn adcp adcn track
+ plate_excess=100 switch_scale=1 dda_scale=1 sampler_scale=1 summer_scale=1
xplate c1 c2 c3 c4 vh hall_plate excess={plate_excess}
xplatebias vbench bias_in bias_out plate_bias

* 10 uA bias reference, folding back as the ramp starts
bref vdd ibench i = 10u*max(0, min(1, (v(vdd)-v(ibench))/0.1))

xfe c1 c2 c3 c4 bias_in bias_out outp outn track clk rst_n ibench vdd 0 frontend
+ mismatch_factor={mismatch_factor*switch_scale} dda_factor={mismatch_factor*dda_scale}
+ sampler_factor={mismatch_factor*sampler_scale} summer_factor={mismatch_factor*summer_scale}
xadc outp outn adcp adcn track vbench 0 adc_load
.ends chain_bench

* Free-running 32 MHz clock with 1 ns edges from a 50 ohm source, and reset
* released at t0 + h/2, in the high half before the falling edge that starts
* half period 1, so that phi1 starts at t0.
.subckt bench_clock clk rst_n t0=0.58125u h=15.625n
vclk clksrc 0 pulse(0 {vdd} {t0-2*h} 1n 1n {h-1n} {2*h})
rclk clksrc clk 50
vrst rst 0 pwl(0 0 {t0+h/2} 0 {t0+h/2+1n} {vdd})
rrst rst rst_n 1k
.ends bench_clock
