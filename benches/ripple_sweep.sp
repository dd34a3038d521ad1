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

vsup vsup_dc 0 pwl(0 0 0.5u {vdd})
vdelay0 delay0 0 pulse(-25m 25m {t0-2*h+0*h/4} 1n 1n {h-1n} {2*h})
vdelay1 delay1 0 pulse(-25m 25m {t0-2*h+1*h/4} 1n 1n {h-1n} {2*h})
vdelay2 delay2 0 pulse(-25m 25m {t0-2*h+2*h/4} 1n 1n {h-1n} {2*h})
vdelay3 delay3 0 pulse(-25m 25m {t0-2*h+3*h/4} 1n 1n {h-1n} {2*h})
vdelay4 delay4 0 pulse(-25m 25m {t0-2*h+4*h/4} 1n 1n {h-1n} {2*h})
vdelay5 delay5 0 pulse(-25m 25m {t0-2*h+5*h/4} 1n 1n {h-1n} {2*h})
vdelay6 delay6 0 pulse(-25m 25m {t0-2*h+6*h/4} 1n 1n {h-1n} {2*h})
vdelay7 delay7 0 pulse(-25m 25m {t0-2*h+7*h/4} 1n 1n {h-1n} {2*h})
bripple vbench vsup_dc v =
+ time < {swap1} ? v(delay0) :
+ time < {swap2} ? v(delay1) :
+ time < {swap3} ? v(delay2) :
+ time < {swap4} ? v(delay3) :
+ time < {swap5} ? v(delay4) :
+ time < {swap6} ? v(delay5) :
+ time < {swap7} ? v(delay6) :
+ v(delay7)
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={t0}
vvh vh 0 0

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

* No KLU here: with a source in series with the supply ramp KLU takes about
* 40 Newton iterations a time point. The ripple bench at slow_cold spent 157 s
* of CPU on its first 0.5 us with KLU, and 9 s on its first 1 us without.

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and xtrtol=7
* puts it back to 7. At slow_cold, sample 1, that moved the worst error by
* 0.52 uV against a reltol=1e-4 run.
.option xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) v(vbench)
tran 1n $&stop
write ripple_sweep.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
