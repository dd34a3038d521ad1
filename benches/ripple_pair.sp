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

vsup vsup_dc 0 pwl(0 0 0.5u {vdd})
vfirst first 0 pulse(-25m 25m {t0-2*h+delay} 1n 1n {h-1n} {2*h})
vsecond second 0 pulse(-25m 25m {t0-h+delay} 1n 1n {h-1n} {2*h})
bripple vbench vsup_dc v = time < {tswap} ? v(first) : v(second)
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={t0}
vvh vh 0 0

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

* No KLU here: with a source in series with the supply ramp KLU takes about
* 40 Newton iterations a time point. The ripple bench at slow_cold spent 157 s
* of CPU on its first 0.5 us with KLU, and 9 s on its first 1 us without.

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and xtrtol=7
* puts it back to 7. At slow_cold, sample 1, that moved the worse error by
* 0.24 uV against a reltol=1e-4 run.
.option xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) v(vbench)
tran 1n $&stop
write ripple_pair.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
