corspin chain: zero field under 32 MHz supply ripple, delay stepped by h/4 every two cycles
.include $ROOT/benches/models/chain.spice
.param t0=0.58125u h=15.625n

* Delay k (k h/4 after the clock's rising edge) runs from the start of
* spinning cycle 2k + 1, and cycle 2k + 2 is measured. Each swap falls where
* the old and the new square are both high, so the supply does not step.
.param swap1={t0+64*3*h+1*h/4+5n} swap2={t0+64*5*h+2*h/4+5n}
+ swap3={t0+64*7*h+3*h/4+5n} swap4={t0+64*9*h+4*h/4+5n}
+ swap5={t0+64*11*h+5*h/4+5n} swap6={t0+64*13*h+6*h/4+5n}
+ swap7={t0+64*15*h+7*h/4+5n}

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

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) v(vbench)
tran 1n 17.6u
write ripple_sweep.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
