corspin chain: 100 kHz supply sine at zero field
.include $ROOT/benches/models/chain.spice
* Phi1 starts at t0, and 0.4 of a period of the 100 kHz tone is read from
* phase pairs 2 to 10, one held sample every 0.5 us; the run stops after
* pair 10.
.param t0=0.58125u h=15.625n ftone=100k
.param stop={t0+352*h}
.csparam stop={stop}

* One source of time carries the ramp and the tone. KLU took about 40 Newton
* iterations a time point with a tone source in series with the ramp source.
bsup vbench 0 v = {vdd}*min(time/0.5u, 1) + (time > {t0} ? 50m*sin(2*pi*{ftone}*(time-{t0})) : 0)
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2
xclock clk rst_n bench_clock t0={t0}
vvh vh 0 0

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and it stays
* there: with xtrtol=3 or 7 the worst sample's figure moved by 5.2 and 6.4 dB
* against a reltol=1e-4 run, more than a tenth of the row's margin.
.option klu

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) v(vdd)
tran 1n $&stop
write psrr.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
