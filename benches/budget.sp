corspin budget: zero field with one group of blocks matched, optional supply ripple
.include $ROOT/benches/models/chain.spice
* Phi1 starts at t0, and the run stops after phase pair 4. Pairs 0 to 2 are
* power-up, and pairs 3 and 4 make the spinning cycle that is measured.
.param t0=0.58125u h=15.625n delay=19.53125n ripple=0
.param stop={t0+160*h}
.csparam stop={stop}
.param plate_excess=100 switch_scale=1 dda_scale=1 sampler_scale=1 summer_scale=1

* ripple as in the ripple bench, at the worst delay of the ripple sweep
.func square(t, start, amplitude) {t < start ? -amplitude/2 :
+ amplitude/2*max(-1, min(1, 10*sin(pi*(t-start-0.5n)/15.625n)))}
bsup vbench 0 v = {vdd}*min(time/0.5u, 1) + square(time, {t0-2*h+delay}, {ripple})
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={t0}
vvh vh 0 0

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench
+ plate_excess={plate_excess} switch_scale={switch_scale} dda_scale={dda_scale}
+ sampler_scale={sampler_scale} summer_scale={summer_scale}

* One source of time carries the ramp and the ripple, since KLU took about 40
* Newton iterations a time point with a pulse source in series with the ramp.
* Each edge is a sine clipped at ten times the amplitude, 1 ns from -25 to
* +25 mV.

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and xtrtol=7
* puts it back to 7. At slow_cold, sample 1, that moved the offset bench's
* residual by 0.8 uV against a reltol=1e-4 run.
.option klu xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track)
tran 1n $&stop
write budget.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
