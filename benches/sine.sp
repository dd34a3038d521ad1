corspin chain: 100 kHz full-scale plate sine over one period
.include $ROOT/benches/models/chain.spice
* Phi1 starts at t0, and the period is read from phase pairs 2 to 21, one
* held sample every 0.5 us; the run stops after pair 21.
.param t0=0.58125u h=15.625n
.param stop={t0+704*h}
.csparam stop={stop}

vsup vbench 0 pwl(0 0 0.5u {vdd})
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={t0}

* the period starts with the first sampled cycle
vvh vh 0 sin(0 20m 100k {t0+1u})

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and xtrtol=7
* puts it back to 7. At typical that moved the error by 0.004 % of full
* scale against a reltol=1e-4 run.
.option klu xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track)
tran 1n $&stop
write sine.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
