corspin chain: residual offset at zero field
.include $ROOT/benches/models/chain.spice
* Phi1 starts at t0, and the run stops after phase pair 4. Pairs 0 to 2 are
* power-up, and pairs 3 and 4 make the spinning cycle that is measured.
.param t0=0.58125u h=15.625n
.param stop={t0+160*h}
.csparam stop={stop}

vsup vbench 0 pwl(0 0 0.5u {vdd})
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={t0}
vvh vh 0 0

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and xtrtol=7
* puts it back to 7. At slow_cold, sample 1, that moved the residual by
* 0.8 uV against a reltol=1e-4 run.
.option klu xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track)
tran 1n $&stop
write offset.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
