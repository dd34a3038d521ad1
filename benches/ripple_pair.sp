corspin chain: zero field under 32 MHz supply ripple at delays d0 and d0 + h
.include $ROOT/benches/models/chain.spice
* delay is d0, the worst delay of ripple_sweep at typical
.param t0=0.58125u h=15.625n delay=19.53125n

* Pairs 0 to 2 are power-up, and pairs 3 and 4 are measured at d0. The ripple
* source then swaps to delay + h at the start of pair 5, which is skipped
* because its channel A auto-zeroed before the swap, and pairs 6 and 7 are
* measured at d0 + h. A square wave delayed by h is its own negative, so the
* swap is made in the middle of an edge of both, where each crosses zero.
.param tswap={t0 + 10*16*h + delay + 0.5n}
.param stop={t0+256*h}
.csparam stop={stop}

.func square(t, start, amplitude) {t < start ? -amplitude/2 :
+ amplitude/2*max(-1, min(1, 10*sin(pi*(t-start-0.5n)/15.625n)))}
bsup vbench 0 v = {vdd}*min(time/0.5u, 1)
+ + (time < {tswap} ? 1 : -1)*square(time, {t0-2*h+delay}, 50m)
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
* puts it back to 7. At slow_cold, sample 1, that moved the worse error by
* 0.24 uV against a reltol=1e-4 run.
.option klu xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) v(vbench)
tran 1n $&stop
write ripple_pair.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
