corspin chain: 100 kHz supply sine at zero field
.include $ROOT/benches/models/chain.spice
* Phi1 starts at t0, and one period of the 100 kHz tone is read from phase
* pairs 2 to 21, one held sample every 0.5 us; the run stops after pair 21.
.param t0=0.58125u h=15.625n ftone=100k
.param stop={t0+704*h}
.csparam stop={stop}

vsup vsup_dc 0 pwl(0 0 0.5u {vdd})
vtone vbench vsup_dc sin(0 50m {ftone} {t0})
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
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) v(vdd)
tran 1n $&stop
write psrr.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
