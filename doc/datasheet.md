# corspin datasheet

corspin is a spinning-current Hall-sensor front end on SKY130 for a motor-drive
current sensor. It spins a four-contact Hall plate through four phases, reads it
with two time-interleaved channels (a DDA with a gain of 10 and an auto-zeroed
switched-capacitor sampler each), adds both channels in a summing stage with a
gain of 2 a channel, and hands 40*VH to a 9-bit, 2 MS/s SAR converter together
with a track signal that marks the valid samples. The plate offset changes sign
from one phase to the next while the Hall voltage does not, so the sum cancels
it, and auto-zero removes the offsets of the DDAs and the summer. Its main
figure is the residual offset with no trim while a 32 MHz encoder on the same
supply disturbs it.

Figures name the run that made them. "CI" is the `signoff run` of
signoff/corspin.toml inside `.ci/run` on a clean clone of the commit given in
the electrical table. "Budget" is `make budget` (doc/budget.md), and a
"signoff sim" run is one bench at one corner, made outside CI. Every figure
says whether it comes from the real-number model, the schematics, or the
schematics with the drawn DDA's extraction in both channels, which is what all
chain benches simulate.

## Error budget

The budget splits the three errors that spinning and auto-zero do not remove
among the blocks, against the specification's limits. Offset and ripple come
from one `make budget` at commit 0589278 (doc/budget.md): the zero-field chain
bench on five fixed-seed mismatch samples at typical and at slow_cold, where
the offset and ripple mismatch rows have their worst case, once as designed
and once with one group of blocks matched at a time (its devices' mismatch set
to zero through the SPICE levels' mismatch scopes), or with the plate offset
removed. A group's share is what the designed run loses when that group is
matched. Noise comes from the noise bench, whose .noise runs give every
device's contribution, summed by block.

### Residual offset (limit 200 uV, stretch 50 uV)

| source | typical, worst of 5 samples, uV | slow_cold, worst of 5 samples, uV | run |
|---|---|---|---|
| plate offset (5 mV) through the channels' gain mismatch | 21.8 | 27.8 | budget, plate offset removed |
| spin switches, their drivers and the bias | 36.0 | 23.6 | budget, switch_scale = 0 |
| DDAs with their auto-zero switches | 22.4 | 27.9 | budget, dda_scale = 0 |
| samplers | 13.4 | 6.7 | budget, sampler_scale = 0 |
| summer | 31.7 | 2.2 | budget, summer_scale = 0 |
| systematic (every group matched) | 2.6 | 2.7 | budget, all scales 0 |
| designed run, worst of 5 samples | 33.4 | 26.1 | budget |
| worst of the offset row, 20 samples at 3 corners | | 66.6 (sample 7) | CI of 0589278, offset |

The shares do not add up to the total, because one group's mismatch acts on
another's error. The plate's 5 mV, for one, reaches the output only through
the channels' gain mismatch, which the other groups set. Added sample by
sample, the lines reach 70 uV at typical where the designed run reads
33 uV, so they partly cancel. The largest lines are the group of spin
switches, switch drivers and bias, which the budget runs do not split
further, and at typical the summer.

The budget's total is the worst of its five samples at one corner, while the
signed-off figure is the worst of 20 samples at each of three corners, so
the two differ by the samples that the budget leaves out: the worst of the
row's 20 is sample 7 at slow_cold, 66.6 uV. The samples' draws are fixed by
seed and by the order of the devices in the netlist, so a change that adds
or retypes devices moves every later draw (doc/failures.md). Per-sample
figures are in doc/budget.md.

### Noise (limit 40 uVrms within 1 MHz)

| source | typical, uVrms | slow_cold, uVrms | fast_hot, uVrms |
|---|---|---|---|
| bench plate (2 kohm arms) | 14.0 | 12.2 | 15.4 |
| spin and auto-zero switches | 8.1 | 10.5 | 8.3 |
| DDA, with its divider, in the sense and auto-zero samples | 28.5 | 23.6 | 35.1 |
| sampler (auto-zero poly, its bypass and the switches) | 6.5 | 5.3 | 7.6 |
| summer (OTA, Caz, Cf and switches, storage as the output sees it) | 16.8 | 13.4 | 21.4 |
| bias and the ADC model | 1.9 | 1.9 | 2.1 |
| total | 37.4 | 32.1 | 45.4 |

These come from the noise bench at each corner in the CI run of 0589278
(its block_ figures). The noise is an estimate: ngspice has no
periodic noise analysis, so each held configuration is run in .noise and
integrated as the sample freezes it, with kT/C and any silent poly unit added
by hand (none was silent here). The summer's storage error is counted as the
held output sees it, the DDA's flicker is weighted for its correlated
auto-zero and sense samples, and the auto-zero sample counts what is left of
its bypass's fast state when azb opens (2.7 % of the excess at fast_hot,
checked by a seeded transient run, `make noise-check`).

The row is met at typical and slow_cold and missed at fast_hot, where the
front end is fastest. Split by block at fast_hot, in uV^2 at the input, the
DDAs with their dividers take 1,232, the summer 458 (its storage 376), the
plate 238, the switches 69 and the samplers 58, 2,059 in all against the
1,600 that 40 uVrms allows. In the CI run of 2e067ce, before the DDA's CMFB
change, the DDAs split into input pairs 645, dividers 250, fold sources 211
and sinks 150. The sense samples hold 1,293 uV^2 at the noise bandwidth that
the settling row sets, because the summer follows the sensing DDA in real
time. Holding each channel's charge instead (held transfer) frees that
bandwidth but puts four capacitor sets on the summing node, so the storage
error reaches the output 9 times instead of 5; it read 58.2 uVrms. Switching
a second compensation capacitor into each DDA before each freeze read
46.75 uVrms and added a systematic offset through its kick. Both were built
and measured and neither was kept (doc/failures.md). The row stands in
signoff/pending with this analysis.

### Supply ripple (limit 200 uV)

The ripple is the ripple bench's 50 mV peak-to-peak, 32 MHz square wave with
1 ns edges, 19.5 ns after the clock, which is the worst delay that the ripple
sweep finds at typical. A sample's ripple part is its error with the ripple
less its error without it.

| source | typical, worst of 5 samples, uV | slow_cold, worst of 5 samples, uV | run |
|---|---|---|---|
| spin switches, their drivers and the bias | 21.9 | 4.9 | budget, switch_scale = 0 |
| DDAs with their auto-zero switches | 9.4 | 5.9 | budget, dda_scale = 0 |
| samplers | 4.7 | 0.6 | budget, sampler_scale = 0 |
| summer | 22.3 | 3.6 | budget, summer_scale = 0 |
| systematic (every group matched) | 7.2 | 4.9 | budget, all scales 0 |
| ripple part, designed run | 29.1 | 9.4 | budget |
| error under ripple with the offset, designed run | 47.1 | 34.8 | budget |

The bench plate is not on the IP's supply, so it has no ripple line. Over
these five samples the ripple part is larger at typical (29.1 uV, sample 1)
than at slow_cold (9.4 uV), and at typical the switches and the summer take
the largest shares. The worst error under ripple of the project rows is
81.5 uV, ripple_mismatch sample 7 at fast_hot (CI run of 0589278), a corner
that the budget does not split.

## Electrical characteristics

The table is written by `python3 -m corspin.electrical` from the values of
the CI run of commit 0589278 (build/signoff/corspin/spec/values.csv), over
every corner, temperature and mismatch sample that the rows run. The ports
and the track timing are in the README.

| parameter | min | typ | max | unit | simulated on |
|---|---|---|---|---|---|
| gain, VOUT / VH | 39.95 | 39.98 | 40.05 | V/V | schematic, DDA extracted |
| error on a 100 kHz full-scale sine, of full scale | 1.392 | 1.392 | 1.392 | % | schematic, DDA extracted |
| error on a full-scale plate step, of full scale | 0.07523 | 0.07523 | 0.1574 | % | schematic, DDA extracted |
| settling error 200 ns after a phase edge (full-scale step) | 0.9597 |  | 1.266 | mV | schematic, DDA extracted |
| residual offset, input-referred, magnitude in each mismatch sample | 0.4139 | 18.47 | 66.65 | uV | schematic, DDA extracted |
| input-referred noise within 1 MHz (estimate from .noise) | 32.08 | 37.44 | 45.38 | uVrms | schematic, DDA extracted |
| error under 50 mV, 32 MHz supply ripple at 0 ns, nominal | 12.22 | 12.22 | 15.86 | uV | schematic, DDA extracted |
| error under ripple, delay swept over 31.25 ns | 24.15 | 43.22 | 64.97 | uV | schematic, DDA extracted |
| error under ripple, mismatch run, delays d0 and d0 + h | 5.452 | 29.31 | 81.53 | uV | schematic, DDA extracted |
| PSRR at 100 kHz, input-referred, mismatch run | 90.24 | 101.2 | 110.6 | dB | schematic, DDA extracted |
| supply current (plate bias excluded) | 1.341 | 1.341 | 1.341 | mA | schematic, DDA extracted |
| DDA loop phase margin | 74.74 | 75.99 | 87.8 | deg | DDA extracted |
| summer loop phase margin, transfer and storage | 69.55 | 90.48 | 103.2 | deg | schematic |
| DDA common-mode loop phase margin | 60.25 | 75.2 | 83.73 | deg | DDA extracted |
| summer common-mode loop phase margin | 60.33 | 71.6 | 83.98 | deg | schematic |
| DDA fold current that its CMFB still supplies within 400 mV of VCM, mismatch run | 36.56 | 41.44 | 46.31 | uA | schematic, DDA extracted |
| DDA output CM change after that current is gone, mismatch run | 0.0001944 | 0.1372 | 0.1903 | mV | schematic, DDA extracted |
| sense and auto-zero switch on-resistance at VDD/2 | 0.5729 |  | 0.5729 | kohm | schematic |
| plate bias switch drop at 200 uA | 27.69 |  | 27.69 | mV | schematic |
| VCM against VDD/2 | -1.059e-09 | -1.059e-09 | -3.233e-10 | mV | schematic |
| first flagged sample after a 20 us supply ramp, error against 40*VH | 0.05385 | 0.05385 | 0.1699 | % | schematic, DDA extracted |
| supply current after that start-up against a 0.5 us ramp | 0.0002743 | 0.0002743 | 0.0009625 | % | schematic, DDA extracted |
| model gain against the transistor chain | 0.1577 | 0.3075 | 0.3301 | % | model and schematic, DDA extracted |
| model gain, VOUT / VH | 40.09 | 40.1 | 40.11 | V/V | model |
| SNDR, full-scale 100 kHz tone within 1 MHz | 49.63 | 51.28 | 52.56 | dB | model |

The start-up rows release rst_n 89 ns after the 20 us ramp ends. rst_n must
stay low until VDD, the bias and VCM have settled; the README's port table
gives the release times that the benches use and what a release soon after a
fast supply step does to the first flagged sample.

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res
and cap high, and for settling also at 125 C) and fast_hot (ff, 1.98 V, 125 C,
res and cap low). Mismatch rows run fixed-seed samples (20 for offset and PSRR,
10 for ripple_mismatch, 2 for ripple_phase). The block benches were also run
once at four crossings of the ranges outside CI (doc/crossings.md).

| logic and model | figure | run |
|---|---|---|
| sequencer bench failures (timing table, break-before-make, track, held output) | 0 | CI, sequencer |
| outputs unknown after reset | 0 | CI, sequencer |
| outputs away from their reset levels while rst_n is low, from time zero | 0 | CI, sequencer |
| sequencer routing and DRC violations | 0 | CI, flow |
| sequencer worst slack, slow corner (ss, 100 C, 1.60 V, 5 % derate) | 0.815 ns | CI, flow |
| sequencer worst slack, fast corner (ff, -40 C, 1.95 V, 5 % derate) | 0.223 ns | CI, flow |

## Supply current

| part | current at typical | source |
|---|---|---|
| front end, transistors (two DDAs, summer, bias, switches and drivers) | 1.341 mA | CI of 0589278, step (schematics, DDA extracted) |
| sequencer at 32 MHz | 103.7 uW, 0.058 mA at 1.8 V | CI of 0589278, flow: OpenSTA power of the routed netlist, activity from its own gate-level run |
| total | 1.399 mA (limit 1.4) | sum of the two lines |

The sequencer runs inside d_cosim in every chain bench, so its current is not
in the transistor figure and is added here from the flow's power report. Its
two bypass outputs raised it from 87.4 uW. Over 20 mismatch samples at
typical the transistors draw 1.305 to 1.367 mA (signoff sim of the step bench
on the circuits of 0589278, schematics with the DDA's extraction), so with the sequencer's share the samples span
1.362 to 1.425 mA and the higher ones pass the 1.4 mA that the nominal row
holds. The plate's 200 uA bias comes from outside and is
excluded.

## Area

| block | count | area each, um^2 | how |
|---|---|---|---|
| DDA with its feedback divider | 2 | 36,850 | drawn (signoff/dda.toml, dda.area_um2) |
| sampler (with its auto-zero poly and bypass) | 2 | 1,203 | sum of device areas |
| auto-zero switch (tgate) | 4 | 15 | sum of device areas |
| sense switch (tgate) | 8 | 15 | sum of device areas |
| plate bias switch (tgate_bias) | 8 | 49 | sum of device areas |
| summer OTA | 1 | 3,535 | sum of device areas |
| summer network (Cf, Caz and switches) | 1 | 2,647 | sum of device areas |
| bias and VCM (20 pF reservoir) | 1 | 11,659 | sum of device areas |
| switch drivers (sky130_fd_sc_hd__buf_2) | 21 | 5 | cell outline |
| sequencer | 1 | 4,353 | routed die from the flow in the CI of 0589278 (1,894 um^2 of its 205 cells) |
| total | | 99,000 | 79 % of it drawn (the DDAs and the sequencer) |

A sum of device areas (`python3 -m corspin.area`) leaves out wiring, spacing,
wells and guard rings, so a drawn block comes out larger: the DDA's devices
add up to 11,120 um^2 against its drawn 36,850 um^2.

## Plots

![VOUT over one spinning cycle](vout_cycle.png)

VOUT over the third spinning cycle of the step bench at typical (CI run of
0589278, schematics with the DDA's extraction). The plate toggles
between +20 mV and -20 mV every two phases, and the ADC capacitors hold 40*VH.

![Settling of a full-scale step](settling.png)

Output error against its settled value after each phase edge of the step
bench's paused cycle, at slow_cold and 125 C (CI run of 0589278).
The dashed line is the 1.5 mV limit and the dotted line the 200 ns instant.

![Input-referred noise density](noise_density.png)

Input-referred noise density of the sensing configuration at each corner, from
.noise (CI run of 0589278). The vertical line marks the 1 MHz band
edge. Above 30 MHz the input-referred density rises only because the loops'
gain rolls off. The estimate integrates the output noise up to 1 GHz, since
sampling folds all of it into the band.

![PSRR against frequency](psrr_frequency.png)

Input-referred PSRR against the frequency of a 50 mV supply tone, on the three
mismatch samples that CI's psrr row runs first at typical (signoff sim at
commit 492be85, `--at ftone=...`, with the earlier sampler and the earlier
twenty-sample fit; not redrawn for this design). The dashed line is the 50 dB limit, which
the specification sets at 100 kHz.

## Real-number model

The real-number SystemVerilog model (model/frontend_model.sv) describes the
bench plate, both channels and the summer with the ADC's hold capacitor. Each
block settles exponentially between the sequencer's edges. The model bench
(corspin/model.py) fits it at each corner from short block runs of the same
netlists (the DDA's extraction and the schematics): the DDA's closed-loop gain
and time constant, its input offset and supply coupling with the split between
its low and high frequency parts (an AC sweep from 100 kHz to 32 MHz), the
sampler's auto-zero path resistance from a step, the capacitors, and the
summer's gain and time constant. Its noise is one input-referred figure a held
sample, the noise bench's estimate over every block, which the model bench
runs at its corner, drawn from a seeded generator so one seed gives one
record. It then compares the model's gain with a short transistor chain run,
records a full-scale 100 kHz tone for SNDR within 1 MHz, and prints the
model's PSRR at 100 kHz. The testbench steps the supply eight times a half
period, off the half-period grid, so a 32 MHz ripple can reach a held sample.

| corner | model gain | chain gain | difference | SNDR | PSRR | DDA gain | DDA time constant | noise a held sample | azb path | supply split | summer gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 40.10 | 39.98 | 0.31 % | 51.3 dB | 119.3 dB | 9.982 | 15.8 ns | 37.4 uVrms | 67.8 kohm | 10.8 MHz | 1.998 |
| slow_cold | 40.11 | 40.05 | 0.16 % | 52.6 dB | 119.0 dB | 9.968 | 15.7 ns | 32.1 uVrms | 74.1 kohm | 11.4 MHz | 1.998 |
| fast_hot | 40.09 | 39.95 | 0.33 % | 49.6 dB | 117.1 dB | 9.987 | 18.3 ns | 45.4 uVrms | 63.4 kohm | 9.0 MHz | 1.996 |

These come from the model bench in the CI run of 0589278. The rows
model_gain (difference at most 2 %) and model_own_gain (38.8 to 41.2) hold
at every corner. SNDR, a stretch row, misses its 50 dB at fast_hot, where the
transistors' noise of 45.4 uVrms a sample against a full-scale tone of
14.1 mVrms leaves 49.6 dB. The SNDR record holds 4,000 held samples at
2 MS/s (2 ms, exactly 200 periods of the tone), with a Blackman-Harris
window. The planted R1 short in the DDA moves the model's own gain outside
its row at every corner, because the model is fitted from the faulty DDA
(CI, fault dda_r1_short_model). The azb path is fitted from a step with the
bypass open, so the model's auto-zero sample settles through the 63 kohm
poly for the whole phase, where the transistors' bypass shortens its first
5 h; the model's gain still agrees within 0.33 %.

The model's PSRR reads 119.3 dB at typical, where the psrr bench gives
90.2 dB as the worst of 20 mismatch samples (CI). The model couples the
supply through the DDA alone, not through the switch drivers, the plate's
bias or mismatch, and its one-pole blend misses the DDA's coupling, which
peaks near 16 MHz. Its fitted DDA offset is nominal (no mismatch), so the
model does not predict the residual offset or the PSRR of a mismatch sample.
