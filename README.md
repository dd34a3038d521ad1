# corspin

corspin is a spinning-current Hall-sensor front end on SKY130 for an industrial
motor-drive current sensor. It reads a four-contact Hall plate by four-phase
current spinning and hands 40*VH to a 9-bit, 2 MS/s SAR converter, while a
32 MHz encoder on the same die disturbs the supply. Its main figure is residual
offset with no trim.

Two channels take turns on the plate. While channel A amplifies a phase,
channel B auto-zeroes, and the other way round. Each channel is a differential
difference amplifier (DDA) with a gain of 10, followed by a switched-capacitor
sampler that stores the DDA's offset during auto-zero (bottom-plate sampling
on 1 pF MIM capacitors). The auto-zero sample reaches VCM through a 63 kohm
poly that a small switch bypasses for the first 5 h of the phase, so the DDA
settles from the last phase quickly and the frozen sample still sees a
narrow noise bandwidth. A summing stage adds the charge of both channels with
a gain of 2 each, which cancels the plate offset, because the offset changes
sign from one phase to the next while the Hall voltage does not. The summer's
own offset is stored on Caz at the start of phi1 and phi3. The sequencer that
runs the switches is SystemVerilog, simulated inside ngspice through d_cosim,
and each of its outputs drives its switches through a standard-cell buffer on
the analog supply, so the drivers feel the supply ripple.

```
 bench plate         spin switches        channel A: dda -> sampler --+
 C1..C4  <====>  bias and sense TGs  ==>                              +==> summer ==> VOUT (2 pF ADC model)
 (2 kOhm arms)                        ==>  channel B: dda -> sampler --+
                       ^ b1..b4 s1..s4      ^ az_x azb_x xfer_x bypass_x    ^ clr store        track -> ADC
 bench clock 32 MHz -> spin_sequencer (SystemVerilog, d_cosim) -> sky130_fd_sc_hd buffers on VDD
 bench 10 uA -> bias (cascode mirrors, VCM = VDD/2)  -> every block
```

A phase lasts 16 half periods h of the 32 MHz clock (250 ns). The ADC tracks
from 1 h to 14 h of phi2 and phi4, and the front end tells it so on its track
output, which stays low until the first phi4 after reset. A held sample
carries channel A's charge from the phase before and channel B's from the
phase now ending, so it stands for the mean of VH at 15 h of the earlier phase
and at the hold.

![VOUT over one spinning cycle](doc/vout_cycle.png)

The plot shows the third spinning cycle of the step bench at typical: the
plate toggles between +20 mV and -20 mV every two phases, the summer output
collects channel A's charge in phi1 and phi3 and channel B's in phi2 and phi4,
and the ADC capacitors hold 40*VH. It comes from a step run at typical at
commit 0589278 in CI, and `make chain` draws the same plot into build/
(corspin/plot.py).

The sequencer has a self-checking bench of its own (tb/sequencer_tb.sv), which
drives the real-number model through whole spinning cycles and checks every
edge of the timing table, break-before-make with its two exceptions, the
track window and the held output, and a reset test that counts any unknown
output after reset. While rst_n is low the sequencer holds its reset levels
from power-up on, with or without a clock: b1 and s1 on, so that channel A
senses the biased plate, channel B auto-zeroing on VCM, and the summer
storing with clr open, so that it cannot pull VCM away from VDD/2. The
release moves no switch, and track flags no sample before both channels and
the summer have auto-zeroed after it. The start-up bench ramps VDD over
20 us with reset held and the clock stopped and checks the first flagged
sample and the supply current after release; `make startup` repeats it with
a 100 us ramp and the clock running (doc/startup.md). It goes through OpenROAD on sky130_fd_sc_hd by the stock
flow (flow/), clocked on both edges at 32 MHz. The real-number model
(model/frontend_model.sv) is fitted at each corner from block runs of the same
netlists, compared with a transistor chain run on its gain, and records the
SNDR of a full-scale 100 kHz tone, which is too long a record for the
transistors.

## Results

Every figure below comes from `signoff run signoff/corspin.toml` in the CI
run (`.ci/run`, empty HOME, CI=true) of a clean clone of commit 0589278,
whose verdict was SIGNOFF OPEN: every failed item is on the pending list.
The DDA is drawn, and every bench that holds one (the chain benches,
start-up, noise, dda_loop, cm_loop and the model's block and chain runs)
simulates its extraction in both channels. The other cells are schematics
with estimated wire loads, which is why signoff prints "on the schematic" for
most rows. Limits are the specification's, and the rows marked "project" are
the project's own. The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives
the error budget, the minimum, typical and maximum of every row, the area
and the supply current with the sequencer's share.

| row | limit | worst figure | where |
|---|---|---|---|
| gain | 38.8 to 41.2 V/V | 39.95 to 40.05 | step, every corner |
| function_typical (100 kHz sine) | 4 % | 1.39 % | sine, typical |
| function_corners (plate step) | 4 % | 0.16 % | step, slow_cold |
| settling | 1.5 mV | 1.27 mV | step, slow_cold at 125 C; 0.96 mV at -40 C |
| offset | 200 uV | 66.6 uV | offset, slow_cold, sample 7 of 20 |
| offset_stretch | 50 uV | **66.6 uV** (stretch, missed) | offset, slow_cold, sample 7 |
| noise | 40 uVrms | **45.4 uVrms** (unmet) | noise, fast_hot; 37.4 at typical, 32.1 at slow_cold |
| ripple | 200 uV | 15.9 uV | ripple, slow_cold, no mismatch, 0 ns delay |
| psrr | 50 dB | 90.2 dB | psrr, typical, sample 18, worst of 20 |
| supply_current | 1.4 mA | 1.341 mA | step, typical; 1.399 mA with the sequencer's 58 uA from the flow |
| dda_pm | 55 deg | 74.7 deg | dda_loop, fast_hot |
| summer_pm | 55 deg | 69.5 deg | summer_loop (transfer), fast_hot |
| dda_cm_pm | 55 deg | 60.2 deg | cm_loop, fast_hot |
| summer_cm_pm | 55 deg | 60.3 deg | cm_loop, fast_hot |
| model_gain | 2 % | 0.33 % | model, fast_hot |
| sndr (stretch) | 50 dB | **49.6 dB** (stretch, missed) | model, fast_hot; 51.3 at typical, 52.6 at slow_cold |
| sequencer_bench | 0 | 0 | sequencer (Icarus) |
| sequencer_reset | 0 | 0 | sequencer (Icarus) |
| flow_violations | 0 | 0 | flow |
| flow_slow_slack | 0 ns | 0.815 ns | flow, ss 100 C 1.60 V, 5 % derate |
| flow_fast_slack | 0 ns | 0.223 ns | flow, ff -40 C 1.95 V, 5 % derate |
| model_own_gain (project) | 38.8 to 41.2 V/V | 40.09 to 40.11 | model, fast_hot and slow_cold |
| dda_cm_range (project) | at least 30 uA | 36.6 uA | cm_range, slow_cold, sample 2 of 3, twelve DDAs a sample |
| dda_cm_return (project) | 10 mV | 0.19 mV | cm_range, typical, sample 2 of 3 |
| ripple_phase (project) | 200 uV | 65.0 uV | ripple_sweep, fast_hot, sample 1 |
| ripple_mismatch (project) | 200 uV | 81.5 uV | ripple_pair, fast_hot, sample 7, at d0 = 19.5 ns or d0 + h |
| startup_first_error (project) | 3 % | 0.17 % | startup, fast_hot |
| startup_current (project) | 5 % | 0.001 % | startup, slow_cold |
| sequencer_reset_levels (project) | 0 | 0 | sequencer (Icarus), reset test |
| sense_switch_ron (project) | 1.5 kohm | 0.57 kohm | tgate_ron, slow_cold |
| bias_switch_drop (project) | 50 mV | 27.7 mV | tgate_ron, slow_cold |
| vcm_accuracy (project) | -5 to 5 mV | 0.0 mV | bias, every corner; VCM comes from a divider of equal poly units, so at DC it holds VDD/2 by construction, and the row guards that ratio |

The DDA's common-mode feedback keeps range at every corner: its CM diode and
CM share are lvt devices, so the CMFB's gate sits 0.56 V above the CM
amplifier's sources at slow_cold (DC operating point of the DDA's schematic,
run by hand at 9d72811). The cm_range bench holds twelve channel
amplifiers in auto-zero from their DC operating point and pulls an equal
current from both fold nodes of every DDA, ramped to 60 uA and back; the
dda_cm_range row is the current at which a DDA's output CM leaves VCM by
400 mV, and dda_cm_return the change of its output CM once the current is
gone, which a DDA with a second stable state at a rail would show.

The noise row reads 45.4 uVrms at fast_hot. The sense and auto-zero switches
are twice as wide, and the auto-zero sample reaches VCM through a poly three
times longer, bypassed from 1 h to 6 h so that the DDA settles quickly and the
frozen sample sees a narrow bandwidth. Two larger changes were built and
measured and not kept: a held transfer, which put four capacitor sets on the
summing node and raised the noise to 58.2 uVrms, and a compensation capacitor
switched into each DDA before each freeze, which gave 46.75 uVrms but added a
systematic offset and CPU (doc/failures.md). The row stands in
[signoff/pending](signoff/pending) with its analysis by source: the sense
samples' noise bandwidth, which the settling row sets while the summer
follows the sensing DDA, and the DDAs' input pairs at their current are what
hold it. The offset stretch row misses and is listed with the SNDR stretch
row, which follows the noise; mismatch draws follow the order of the
netlist, so every device that a change adds moves the later devices' draws.

All five planted faults were caught in that run. One R1 unit shorted on each
side of the DDA, in schematic and layout alike, takes the gain below its
row, and in its second entry the model's own gain, because the model is
fitted from the faulty DDA. The summer OTA without its Miller capacitors
fails summer_pm, and phi2 and phi3 swapped in the sequencer's phase decode
fail its bench. The fifth, an input-pair finger cut in the DDA layout,
belongs to signoff/dda.toml.

The same CI run passed `signoff run signoff/dda.toml` (SIGNOFF PASS): the
drawn DDA is clean in DRC (KLayout and Magic) and LVS, its loop holds
74.7 degrees of phase margin at fast_hot on its extraction, and its planted
fault fails LVS as intended. The block benches were run once at four
crossings of the ranges at 9ce4500, which has the circuits of 0589278,
outside CI ([doc/crossings.md](doc/crossings.md)); noise misses at the two
fast crossings (45.5 and 41.8 uVrms) as it does at fast_hot, and every other
row is met there, cm_range's included.

## The DDA layout

![DDA layout](doc/dda_layout.png)

The DDA and its feedback divider are drawn by layout/dda.tcl in 36,850 um^2
(dda.area_um2 in the CI run above). All four input devices sit in one row in
the order ABCD DCBA ABCD DCBA with dummies at both ends and a guard ring. The
two tails form a 2 by 4 common-centroid block, and the R1 and R2 units of
both sides are interdigitated in one row of res_high_po_5p73 units with
dummies at both ends. The Miller capacitors sit side by side in the middle of
the capacitor row. The extraction adds 131 and 141 fF on the outputs and
about 220 fF on each tail, against the 5 to 15 fF that the schematic had
estimated, and the DDA loop's phase margin falls by about 3 degrees.

Magic extracts every finger as a transistor of its own (519 in one DDA),
which made a 4 us chain run six times slower. `make extracted` therefore
joins parallel fingers into multi-finger devices (corspin/merge_fingers.py)
and keeps every net and capacitor; signoff checks that netlist against the
schematic before the chain benches use it.

## Running it

```
make chain      # builds every view, runs the step bench at typical, plots build/vout_cycle.png
make layout     # draws the DDA with Magic into build/layout/dda.gds
make flow       # the sequencer through OpenROAD into build/flow, with its figures and a picture
make crossings  # block benches at the crossings of the ranges, writes doc/crossings.md (outside CI)
make budget     # error budget runs, writes doc/budget.md (outside CI)
make startup    # start-up with a 100 us supply ramp and the clock running, writes doc/startup.md (outside CI)
make noise-check  # seeded transient check of the noise estimate's auto-zero weighting at fast_hot (outside CI)
make test       # pytest, then signoff run on each configuration in signoff/
```

`make test` is the test command, and CI (`.ci/run`) runs it after installing
what it needs. The project needs these tools:

| tool | use |
|---|---|
| signoff | the project's sign-off; only a SIGNOFF PASS verdict is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | every bench; d_cosim runs the sequencer |
| Icarus Verilog | compiles rtl/spin_sequencer.sv for d_cosim; runs the real-number model, the sequencer's bench and reset test, and the routed sequencer for its switching activity |
| OpenROAD-flow-scripts under $FLOW_HOME, with OpenROAD, OpenSTA and Yosys (its built-in slang reader) | the sequencer's flow on sky130_fd_sc_hd, its timing at the slow and fast corners and its power |
| xschem | netlists the leaf cells with the PDK's symbols |
| Magic, netgen, KLayout | Magic draws the DDA from layout/dda.tcl; signoff runs DRC (KLayout and Magic), extraction and LVS (netgen) |
| sky130A under $PDK_ROOT | device models, xschem symbols, sky130_fd_sc_hd cells |
| Python: numpy, spicelib, pytest, matplotlib | measurements (ngspice raw files are read with spicelib), tests, plots |

## Views

| view | file |
|---|---|
| leaf cells (xschem) | xschem/tgate.sch, tgate_bias.sch, bias.sch, dda.sch, sampler.sch, summer_ota.sch, summer_net.sch |
| DDA layout (Magic Tcl) | layout/dda.tcl, built by `make layout` into build/layout/dda.gds; picture doc/dda_layout.png (corspin/layout_png.py) |
| DDA extraction | `make extracted`: signoff extracts the GDS, and corspin/merge_fingers.py joins its parallel fingers into build/extracted/dda_merged.spice, which both channels simulate |
| sign-off configurations | signoff/corspin.toml (the front end, kind models, with the locked limits), signoff/dda.toml (the drawn DDA, kind analog) |
| crossings | benches/crossings.toml and `make crossings`, outside CI; record in doc/crossings.md |
| noise check | benches/noise_check.sp, benches/noise_check.toml and `make noise-check` at fast_hot, outside CI; record in doc/failures.md (corspin/noise_check.py) |
| design benches | benches/design.toml, run by hand: the injection deck (benches/injection.sp), charge left by the sense, bypass and azb switches |
| levels above them (SPICE, instances only) | spice/channel.spice, spice/summer.spice, spice/frontend.spice |
| sequencer (SystemVerilog) | rtl/spin_sequencer.sv; its self-checking bench and reset test in tb/, run by corspin/sequencer.py |
| sequencer layout | flow/ (ORFS configuration, SDC, run script, notes in flow/README.md), run by corspin/flow.py; picture doc/sequencer_layout.png |
| real-number model (SystemVerilog) | model/frontend_model.sv and its testbench, fitted and compared by corspin/model.py |
| start-up | benches/startup.sp (bench startup, in CI), benches/startup.toml and `make startup` (100 us ramp, outside CI), record in doc/startup.md (corspin/startup.py) |
| datasheet and error budget | doc/datasheet.md; doc/budget.md from `make budget` (benches/budget.toml, corspin/budget.py) |
| bench models (not IP) | benches/models/hall_plate.spice, adc_load.spice, chain.spice |
| benches | benches/*.sp, with their measurements in corspin/; each is a [[bench]] of signoff/corspin.toml except benches/sc_transfer.sp |
| sizing bench, not in signoff | benches/sc_transfer.sp: sampler and summer charge transfer with ideal channel outputs, used while sizing them; no row reads it and CI does not run it |
| planted faults | tests/faults/*.patch |
| design review and failures | doc/design_review.rst, doc/failures.md |

## Front end ports

| port | direction | description |
|---|---|---|
| c1 c2 c3 c4 | inout | Hall plate contacts |
| bias_in, bias_out | inout | plate bias current in and out (200 uA from outside) |
| outp, outn | out | differential output, 40*VH, common mode VDD/2 |
| track | out | high while the ADC may track, 1 h to 14 h of phi2 and phi4 |
| clk | in | 32 MHz clock |
| rst_n | in | reset, low active; from power-up on and with or without a clock, holds b1, s1, channel B's auto-zero and the summer's store with clr open; half period 1 of phi1 starts on the first falling clock edge after release. Release it only once VDD, the bias and VCM have settled: every bench releases it at least 0.589 us after VDD starts to rise from zero and 89 ns after VDD is up (ramps of 0.5, 20 and 100 us). Released 89 ns after a 10 ns or a 100 ns ramp, VCM was still 0.51 or 0.41 V below VDD/2 and the first sample that track flags was 37.6 % or 14.4 % low (start-up deck with those ramps at typical, on the schematics with the DDA's extraction, by hand at 9d72811) |
| ibench | in | 10 uA bias reference into the pin |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Benches and run times

The chain benches run the whole front end with its sequencer, the bench plate
(four 2 kohm arms, one 100 ohm high for 5 mV of offset) and the ADC model.
Each ramps VDD from zero in 0.5 us and feeds the clock with 1 ns edges through
50 ohm. The step bench's last cycle pauses the clock, and the plate with it,
for 400 ns at 13 h of each phase, and settle_mv compares the output 200 ns
after each phase edge with its value at the end of the pause. Held samples are
read from the summer's output at the hold instant, because the bench ADC
model's plain switch injects signal-dependent charge that belongs to the
converter. Noise is an estimate from .noise in each held configuration (the
bench prints so), with kT/C and any poly unit that .noise leaves silent added
by hand; here both kinds of poly unit made noise, so nothing was added. The
summer's storage error is read as the held output sees it, five times the
error on Caz less the charge frozen on Cf, because an error on Caz shifts the
summing node under both channels' transfers. The DDA's flicker noise is
weighted for its auto-zero and sense samples, 16 h and 17 h apart, which
share it. The auto-zero configuration runs twice, with the poly bypass open
and closed, and the sample counts the open state plus the closed state's
excess times exp(-2*dt/tau), where dt is the 8 h from the bypass opening to
azb opening and tau the open state's own time constant (about 2 % is left
at fast_hot). `make noise-check` compares that weighting with a seeded
transient run.

The ripple rows sweep the delay between the clock and the encoder's ripple.
A square wave delayed by half a clock period is its own negative, so the
ripple part of an error changes sign there while the offset part does not.
ripple_sweep steps the delay from 0 to 27.3 ns in steps of h/4 within one
run, three phase pairs a delay of which the first, whose channel A
auto-zeroed under the old delay, is skipped, and checks from the supply
waveform that each step landed. ripple_pair runs d0 and d0 + h in one run, where d0 is
the worst delay that ripple_sweep finds at typical (19.5 ns, for both of its
samples), and prints the worse. Both run on fixed-seed mismatch samples at
every corner.

Before the ripple sweeps were sized, one step run and one ripple run were
timed alone at slow_cold on the schematics: 53 s of one core for the 6.4 us
step and 45 s for the 4 us ripple run. The sweeps were then folded into one
transient a sample, which costs less than separate runs because power-up is
paid once.

The simulations of one CI run must add up to at most 6,000 s of CPU, so that
CI also finishes on a machine with two cores. The transient decks use KLU
where it leaves the figures as they were. In the ripple decks a pulse source
in series with the supply ramp cost KLU about 40 Newton iterations a time
point, so their supply is one behavioural source of time, ramp and ripple
together, each ripple edge a sine clipped to cross in 1 ns; that runs a third
faster than the default solver did and moved their figures by less than a
tenth of the rows' margins. ngspice lowers the
time-step tolerance trtol to 1 for the sequencer's XSPICE devices, and
`.option xtrtol=7` sets it back wherever a reltol = 1e-4 run showed the
figure within a tenth of its row's margin; psrr keeps the default, because
its figure moved by 5 to 18 dB. psrr reads nine held samples, pairs 2 to 10,
and fits the mean and the 100 kHz tone over those 0.4 of a period; refitted
this way, the 20 runs of a CI run gave a worst of 85.4 dB against 85.1 dB
from twenty samples with a drift term. The start-up deck and the model's
chain run use xtrtol=7 as the step bench does. Each chain run stops after its last measured
phase pair, and each deck says why its length is what it is. The comparison
and the lengths are in doc/failures.md (simulation time of the chain
benches).

Every transient and AC deck prints the CPU seconds of its ngspice process
(benches/cpu.sh) and the model bench its own runs', and `.ci/run` sums them
by bench after the sign-off (corspin/runtime.py). The table gives that sum
for the last whole CI run, of 143c801 (a clone under /tmp with an empty
HOME), which printed the same figures as the CI run of 0589278 that the
results above come from; between the two the model bench's chain run came
to load a copy of the sequencer beside its deck, and only documents, the
pending list, the crossings report and its test, and comments changed
otherwise. signoff kept eight single-threaded runs going on eight cores.

| bench | simulated time | runs in CI | CPU s in CI | plan |
|---|---|---|---|---|
| offset | 3.08 us | 60 (20 samples, 3 corners) | 1,815 | 1,100 |
| ripple_pair | 4.58 us | 30 (10 samples, 3 corners) | 1,260 | 1,450 |
| psrr | 6.08 us | 20 (samples at typical) | 1,891 | 1,450 |
| ripple_sweep | 13.58 us | 6 (2 samples, 3 corners) | 758 | 1,000 |
| startup | 20 us ramp with the clock stopped, then 3.1 us | 3 | 173 | 300 |
| step | 6.18 us | 5 | 196 | |
| sine | 11.58 us | 1 | 96 | |
| ripple | 3.08 us | 3 | 89 | |
| cm_range | 2.5 us, twelve channel amplifiers | 9 (3 samples, 3 corners) | 121 | |
| model | block runs, a 3.1 us chain run, the noise deck and two Icarus runs | 3 | 279 | |
| noise | .noise, 4 configurations and two poly units | 3 | 84 | |
| dda_loop, summer_loop, cm_loop | AC | 3 each | 4, 4 and 15 | |
| tgate_ron, bias | short transients | 1 and 3 | 1 and 16 | |
| fault dda_r1_short (step) | | 3 | 122 | |
| fault dda_r1_short_model (model) | | 3 | 196 | |
| fault summer_no_miller (summer_loop) | | 3 | 14 | |
| signoff/dda.toml, dda_loop | AC | 3 | 18 | |
| rest (all but the first five rows) | | | 1,255 | 700 |
| sum | | | **7,152** (over) | 6,000 |

The sequencer's two Icarus benches and the flow run no ngspice and print no
CPU figure. The whole `.ci/run` took 17.6 minutes on this machine's 8 cores
and 122.5 minutes of user plus 2.2 minutes of system time (bash's `times` at
its end), which includes the flow, the builds of the four faults, the DDA's
DRC, LVS and extraction and pytest. On two cores that is about 62 minutes.

The sum moves with this machine's load, and three of the six CI runs of
these simulations that ran whole went over 6,000 s, so the budget stands in
[signoff/pending](signoff/pending). The runs on d3e577c, 0589278, 70861c0,
7946d98, 45c16f6 and 143c801 (cm_range 4 us long in the first) added up to
6,965, 5,437, 5,682, 6,231, 5,692 and 7,152 s, their offset runs averaging
27.7, 21.0, 21.8, 27.3, 23.3 and 30.3 s, while eight offset runs side by
side between the first two took 19.3 to 24.6 s each.
