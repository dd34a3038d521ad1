corspin chain: zero field under 32 MHz supply ripple, delay stepped by h/4 every three phase pairs
.include $ROOT/benches/models/chain.spice
.param t0=0.58125u h=15.625n

* Pairs 0 to 2 are power-up. Delay k (k h/4 after the clock's rising edge) is
* measured on pairs 3 + 3k and 4 + 3k, and the swap to it lands at the start of
* pair 2 + 3k, which is skipped because its channel A auto-zeroed before the
* swap. Each swap falls where the old and the new square are both high, so
* the supply does not step.
.param swap1={t0+16*10*h+1*h/4+5n} swap2={t0+16*16*h+2*h/4+5n}
+ swap3={t0+16*22*h+3*h/4+5n} swap4={t0+16*28*h+4*h/4+5n}
+ swap5={t0+16*34*h+5*h/4+5n} swap6={t0+16*40*h+6*h/4+5n}
+ swap7={t0+16*46*h+7*h/4+5n}
.param stop={t0+16*52*h}
.csparam stop={stop}

.func square(t, start, amplitude) {t < start ? -amplitude/2 :
+ amplitude/2*max(-1, min(1, 10*sin(pi*(t-start-0.5n)/15.625n)))}
bsup vbench 0 v = {vdd}*min(time/0.5u, 1) +
+ (time < {swap1} ? square(time, {t0-2*h+0*h/4}, 50m) :
+ time < {swap2} ? square(time, {t0-2*h+1*h/4}, 50m) :
+ time < {swap3} ? square(time, {t0-2*h+2*h/4}, 50m) :
+ time < {swap4} ? square(time, {t0-2*h+3*h/4}, 50m) :
+ time < {swap5} ? square(time, {t0-2*h+4*h/4}, 50m) :
+ time < {swap6} ? square(time, {t0-2*h+5*h/4}, 50m) :
+ time < {swap7} ? square(time, {t0-2*h+6*h/4}, 50m) :
+ square(time, {t0-2*h+7*h/4}, 50m))
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={t0}
vvh vh 0 0

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

* One source of time carries the ramp and the ripple, since KLU took about 40
* Newton iterations a time point with a pulse source in series with the ramp.
* Each edge is a sine clipped at ten times the amplitude, 1 ns from -25 to
* +25 mV.

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and xtrtol=7
* puts it back to 7. At slow_cold, sample 1, that moved the worst error by
* 0.52 uV against a reltol=1e-4 run.
.option klu xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) v(vbench)
tran 1n $&stop
write ripple_sweep.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
