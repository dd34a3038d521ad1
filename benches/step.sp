corspin chain: full-scale plate step through all four phases, then a paused cycle
.include $ROOT/benches/models/chain.spice

* Grid: phi1 starts at t0, three free cycles, then a cycle whose clock rests
* from 13 h to 14 h of every phase for pause seconds. Pairs 3 and 4 are
* measured, and pair 5 only waits for the paused cycle.
.param h=15.625n t0=0.58125u pause=400n
.param tp={t0+192*h}
.param stop={tp+64*h+4*pause}
.csparam stop={stop}

* supply ramped from zero through the package
vsup vbench 0 pwl(0 0 0.5u {vdd})
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2

* 32 MHz clock, 1 ns edges, 50 ohm source; pulses stop at 13 h of each paused phase
vclk0 clk0 0 pulse(0 {vdd} {t0-2*h} 1n 1n {h-1n} {2*h} 104)
vclk1 clk1 clk0 pulse(0 {vdd} {tp+14*h+pause} 1n 1n {h-1n} {2*h} 8)
vclk2 clk2 clk1 pulse(0 {vdd} {tp+30*h+2*pause} 1n 1n {h-1n} {2*h} 8)
vclk3 clk3 clk2 pulse(0 {vdd} {tp+46*h+3*pause} 1n 1n {h-1n} {2*h} 8)
vclk4 clk4 clk3 pulse(0 {vdd} {tp+62*h+4*pause} 1n 1n {h-1n} {2*h} 2)
rclk clk4 clk 50

vrst rst 0 pwl(0 0 {t0+h/2} 0 {t0+h/2+1n} {vdd})
rrst rst rst_n 1k

* plate: +20 mV in phi1 and phi2, -20 mV in phi3 and phi4, following the pauses
vvh vh 0 pwl(0 -20m
+ {t0} -20m {t0+1n} 20m {t0+32*h} 20m {t0+32*h+1n} -20m
+ {t0+64*h} -20m {t0+64*h+1n} 20m {t0+96*h} 20m {t0+96*h+1n} -20m
+ {t0+128*h} -20m {t0+128*h+1n} 20m {t0+160*h} 20m {t0+160*h+1n} -20m
+ {tp} -20m {tp+1n} 20m {tp+32*h+2*pause} 20m {tp+32*h+2*pause+1n} -20m
+ {tp+64*h+4*pause} -20m {tp+64*h+4*pause+1n} 20m)

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

* ngspice lowers trtol to 1 for the sequencer's XSPICE devices, and xtrtol=7
* puts it back to 7. At slow_cold that moved settle_mv by 0.006 mV (at
* 125 C) and the gain by 0.003 V/V against reltol=1e-4 runs.
.option klu xtrtol=7

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(adcp) v(adcn) v(track) i(vmeas)
save v(xchain.xfe.b1) v(xchain.xfe.b2) v(xchain.xfe.b3) v(xchain.xfe.b4)
tran 1n $&stop
write step.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
