corspin start-up: slow supply ramp with reset held and the clock stopped, then the step bench's ramp
.include $ROOT/benches/models/chain.spice
* xtrtol=7 as in the chain benches: ngspice lowers trtol to 1 for the
* sequencer's XSPICE devices, and the start-up rows' margins are wide.
.option klu xtrtol=7

* Two start-ups of one chain. The first ramps VDD from zero over ramp with
* the clock at rest, and reset is released just after it on the step bench's
* grid. After three cycles reset is asserted, the supply falls to zero and
* stays there for off, and the second start-up repeats the step bench's 0.5 us
* ramp as the reference for the supply current. Each run of the sequencer
* needs its own process under d_cosim, so both start-ups share one chain.
.param h=15.625n ramp=20u off=1u lead=0
.param t0={ramp+81.25n}
.param tdown={t0+196*h}
.param tup={tdown+0.5u+off}
.param t1={tup+0.58125u}
.param tstop={t1+196*h}
.csparam tstop={tstop}

vsup vbench 0 pwl(0 0 {ramp} {vdd} {tdown} {vdd} {tdown+0.5u} 0 {tup} 0 {tup+0.5u} {vdd})
vmeas vbench vdd_pkg 0
rpkg vdd_pkg vdd 0.2

* Reset needs no clock, so the clock rests at zero during both ramps. Each
* run of 99 clock periods first rises 2 h before its phi1 and stops after
* 195 h; reset is released at h/2 into phi1, as in the step bench. lead
* starts the first run that many periods earlier, inside the slow ramp.
vclk0 clk0 0 pulse(0 {vdd} {t0-2*h-lead*2*h} 1n 1n {h-1n} {2*h} {99+lead})
vclk1 clk1 clk0 pulse(0 {vdd} {t1-2*h} 1n 1n {h-1n} {2*h} 99)
rclk clk1 clk 50
vrst rst 0 pwl(0 0 {t0+h/2} 0 {t0+h/2+1n} {vdd} {tdown} {vdd} {tdown+1n} 0
+ {t1+h/2} 0 {t1+h/2+1n} {vdd})
rrst rst rst_n 1k

* constant field, so that the first flagged sample has a known answer
vvh vh 0 20m

xchain vbench vdd vh clk rst_n outp outn adcp adcn track chain_bench

.control
set num_threads=1
save v(clk) v(rst_n) v(vh) v(outp) v(outn) v(track) i(vmeas) v(xchain.xfe.vcm)
* The ramps hold no event, so the step may grow to 20 ns there; the clock
* edges and the switches set it once the clock runs.
tran 1n $&tstop 0 20n
write startup.raw
shell sh $ROOT/benches/cpu.sh
.endc
.end
