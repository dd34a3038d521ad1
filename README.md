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
on 1 pF MIM capacitors). A summing stage adds the charge of both channels with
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
                       ^ b1..b4 s1..s4      ^ az_x azb_x xfer_x             ^ clr store        track -> ADC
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
and the ADC capacitors hold 40*VH. It is written by `make chain`
(corspin/plot.py).

## Results

Every figure below comes from the schematics (no block is drawn yet), from
`signoff run signoff/corspin.toml` in the CI run (`.ci/run`) of a clean clone
of commit 58a2d01, whose verdict was SIGNOFF OPEN: every failed item is on
the pending list. Limits are the specification's; the last three rows are the
project's own.

| row | limit | worst figure | where |
|---|---|---|---|
| gain | 38.8 to 41.2 V/V | 40.00 to 40.07 | step, every corner |
| function_typical (100 kHz sine) | 4 % | 1.22 % | sine, typical |
| function_corners (plate step) | 4 % | 0.19 % | step, slow_cold |
| settling | 1.5 mV | **8.84 mV** (unmet) | step, slow_cold at -40 C; 0.83 mV at 125 C |
| offset | 200 uV | 50.4 uV | offset, slow_cold, sample 18 of 20 |
| offset_stretch | 50 uV | 50.4 uV (stretch, unmet) | offset, slow_cold, sample 18 |
| noise | 40 uVrms | **58.9 uVrms** (unmet) | noise, fast_hot; 47.3 at typical, 41.2 at slow_cold |
| ripple | 200 uV | 5.8 uV | ripple, slow_cold, no mismatch, 0 ns delay |
| psrr | 50 dB | 88.4 dB | psrr, typical, sample 14 of 20 |
| supply_current | 1.4 mA | 1.24 mA | step, typical |
| dda_pm | 55 deg | 76.7 deg | dda_loop, fast_hot |
| summer_pm | 55 deg | 69.6 deg | summer_loop (storage), fast_hot |
| dda_cm_pm | 55 deg | 76.0 deg | cm_loop, fast_hot |
| summer_cm_pm | 55 deg | 60.8 deg | cm_loop, fast_hot |
| sense_switch_ron (project) | 1.5 kohm | 1.15 kohm | tgate_ron, slow_cold |
| bias_switch_drop (project) | 50 mV | 27.7 mV | tgate_ron, slow_cold |
| vcm_accuracy (project) | -5 to 5 mV | 0.0 mV | bias, every corner; VCM comes from a divider of equal poly units, so at DC it holds VDD/2 by construction, and the row guards that ratio |

Both planted faults were caught in that run: one R1 unit shorted on each side
of the DDA (gain falls by 10 %) and the summer OTA without its Miller
capacitors. The model, the sequencer's own bench and flow, the DDA layout and
the datasheet are not built yet; they and the unmet rows are listed, with
reasons and best figures, in [signoff/pending](signoff/pending).

## Running it

```
make chain      # builds every view, runs the step bench at typical, plots build/vout_cycle.png
make layout     # draws the DDA with Magic into build/layout/dda.gds
make crossings  # block benches at the crossings of the ranges, writes doc/crossings.md (outside CI)
make test       # pytest, then signoff run on each configuration in signoff/
```

`make test` is the test command, and CI (`.ci/run`) runs it after installing
what it needs. The project needs these tools:

| tool | use |
|---|---|
| signoff | the project's sign-off; only a SIGNOFF PASS verdict is signed off, and SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | every bench; d_cosim runs the sequencer |
| Icarus Verilog | compiles rtl/spin_sequencer.sv for d_cosim |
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
| levels above them (SPICE, instances only) | spice/channel.spice, spice/summer.spice, spice/frontend.spice |
| sequencer (SystemVerilog) | rtl/spin_sequencer.sv |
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
| rst_n | in | reset, low active; starts in phi1 |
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
by hand; here both kinds of poly unit made noise, so nothing was added.

CPU seconds are for one run at one corner, taken from an earlier full run of
the same benches, where eight single-threaded runs shared the eight cores
with other work (a 4 us run alone took 76 s).

| bench | simulated time | runs in a full run | CPU s of one run |
|---|---|---|---|
| step | 6.4 us | 5 | 189 |
| sine | 11.7 us | 1 | 409 |
| offset | 4 us | 60 (20 samples, 3 corners) | 122 |
| ripple | 4 us | 3 | 125 |
| psrr | 11.7 us | 20 (samples at typical) | 340 |
| noise | .noise, 4 configurations | 3 | 18 |
| dda_loop, summer_loop, cm_loop | AC | 3 each | 1 to 5 |
| tgate_ron, bias | short transients | 3 each | under 5 |

That earlier run took 43 minutes on 8 cores (306 CPU minutes) on a machine
shared with other simulations. The clean-clone CI run of commit 58a2d01,
alone on 8 cores, took 22 minutes in all: 800 s for the spec rows and 62 s
for the two planted faults, as signoff printed them. The offset and psrr
mismatch runs are most of it; on a machine with 2 cores the same work would
take well over the 30 minutes aimed at.
