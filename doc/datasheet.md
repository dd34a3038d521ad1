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
from the budget runs: the zero-field chain bench at typical on five fixed-seed
mismatch samples, once as designed and once with one group of blocks matched at
a time (its devices' mismatch set to zero through the SPICE levels' mismatch
scopes), or with the plate offset removed. A group's share is what the designed
run loses when that group is matched. Noise comes from the noise bench, whose
.noise runs give every device's contribution, summed by block.

### Residual offset (limit 200 uV, stretch 50 uV)

| source | worst share of 5 samples, uV | planned, uV | run |
|---|---|---|---|
| plate offset (5 mV) through the channels' gain mismatch | 26.1 | 22 | budget, plate offset removed |
| spin switches, their drivers and the bias | 32.2 | (in the plate line) | budget, switch_scale = 0 |
| DDAs with their auto-zero switches | 23.5 | 3 | budget, dda_scale = 0 |
| samplers | 17.2 | 10 | budget, sampler_scale = 0 |
| summer | 11.1 | 5 | budget, summer_scale = 0 |
| systematic (every group matched) | 1.7 | | budget, all scales 0 |
| designed run, worst of 5 samples at typical | 33.9 | 40 | budget |
| worst of the offset row, 20 samples at 3 corners | 52.6 (slow_cold, sample 1) | 200 | CI, offset |

The shares do not add up to the total, because one group's mismatch acts on
another's error. The plate's 5 mV, for one, reaches the output only through
the channels' gain mismatch, which the other groups set. Added sample by
sample, the lines reach 92 uV where the designed run reads 34 uV, so they
partly cancel. The largest line is the group of spin switches, switch drivers
and bias, which the budget runs do not split further. Per-sample figures are in
doc/budget.md.

### Noise (limit 40 uVrms within 1 MHz)

| source | typical, uVrms | fast_hot, uVrms | planned at fast_hot, uVrms |
|---|---|---|---|
| bench plate (2 kohm arms) | 14.3 | 16.0 | 15 (with the switches) |
| spin and auto-zero switches | 12.9 | 13.5 | |
| DDA, with its divider, in the sense and auto-zero samples | 32.2 | 40.5 | 26 |
| sampler (azb path and switches) | 6.4 | 7.5 | 11 |
| summer (OTA, Caz, Cf and switches) | 11.7 | 14.7 | 16 |
| bias and the ADC model | 2.1 | 2.5 | |
| total | 39.8 | 48.5 | 36 |

These come from the noise bench at each corner (budget run, commit 492be85,
schematics with the DDA's extraction). The noise is an estimate: ngspice has no
periodic noise analysis, so each held configuration is run in .noise and
integrated as the sample freezes it, with kT/C and any silent poly unit added
by hand (none was silent here). The DDA takes more than planned. Its fitted
input density is 10.1 nV/rtHz at typical and 12.7 at fast_hot (model bench),
against the 8.5 the plan assumed, and it makes the row miss at fast_hot. The
row is on the pending list after three recorded attempts (doc/failures.md).

### Supply ripple (limit 200 uV)

The ripple is the ripple bench's 50 mV peak-to-peak, 32 MHz square wave with
1 ns edges, 19.5 ns after the clock, which is the worst delay that the ripple
sweep finds at typical. A sample's ripple part is its error with the ripple
less its error without it.

| source | worst share of 5 samples, uV | planned, uV | run |
|---|---|---|---|
| spin switches, their drivers and the bias | 5.8 | 0 | budget, switch_scale = 0 |
| DDAs with their auto-zero switches | 5.3 | 40 | budget, dda_scale = 0 |
| samplers | 0.4 | 10 | budget, sampler_scale = 0 |
| summer | 1.5 | 30 | budget, summer_scale = 0 |
| systematic (every group matched) | 14.5 | | budget, all scales 0 |
| ripple part, designed run | 16.3 | 80 | budget |
| error under ripple with the offset, worst of the project rows | 69.3 (ripple_mismatch, slow_cold) | 200 | CI, ripple_phase and ripple_mismatch |

The bench plate is not on the IP's supply, so it has no ripple line.

## Electrical characteristics

The table is written by `python3 -m corspin.electrical` from the values of
the CI run of commit 880c250 (build/signoff/corspin/spec/values.csv), over
every corner, temperature and mismatch sample that the rows run. The ports
and the track timing are in the README.

| parameter | min | typ | max | unit | simulated on |
|---|---|---|---|---|---|
| gain, VOUT / VH | 40.06 | 40.06 | 40.18 | V/V | schematic, DDA extracted |
| error on a 100 kHz full-scale sine, of full scale | 1.344 | 1.344 | 1.344 | % | schematic, DDA extracted |
| error on a full-scale plate step, of full scale | 0.1837 | 0.1837 | 0.9524 | % | schematic, DDA extracted |
| settling error 200 ns after a phase edge (full-scale step) | 0.8954 |  | 0.9961 | mV | schematic, DDA extracted |
| residual offset, input-referred, magnitude in each mismatch sample | 0.904 | 14.62 | 52.64 | uV | schematic, DDA extracted |
| input-referred noise within 1 MHz (estimate from .noise) | 35.36 | 39.85 | 48.54 | uVrms | schematic, DDA extracted |
| error under 50 mV, 32 MHz supply ripple at 0 ns, nominal | 5.93 | 5.93 | 10.29 | uV | schematic, DDA extracted |
| error under ripple, delay swept over 31.25 ns | 17.08 | 36.69 | 61.13 | uV | schematic, DDA extracted |
| error under ripple, mismatch run, delays d0 and d0 + h | 9.48 | 29.77 | 69.34 | uV | schematic, DDA extracted |
| PSRR at 100 kHz, input-referred, mismatch run | 89.23 | 100.1 | 108.5 | dB | schematic, DDA extracted |
| supply current (plate bias excluded) | 1.339 | 1.339 | 1.339 | mA | schematic, DDA extracted |
| DDA loop phase margin | 72.7 | 74.52 | 87.19 | deg | DDA extracted |
| summer loop phase margin, transfer and storage | 69.57 | 90.48 | 103.2 | deg | schematic |
| DDA common-mode loop phase margin | 64.63 | 76.13 | 85.16 | deg | DDA extracted |
| summer common-mode loop phase margin | 60.33 | 71.6 | 84.19 | deg | schematic |
| sense and auto-zero switch on-resistance at VDD/2 | 1.152 |  | 1.152 | kohm | schematic |
| plate bias switch drop at 200 uA | 27.69 |  | 27.69 | mV | schematic |
| VCM against VDD/2 | -1.058e-09 | -1.058e-09 | -3.194e-10 | mV | schematic |
| model gain against the transistor chain | 0.1942 | 0.275 | 0.6301 | % | model and schematic, DDA extracted |
| model gain, VOUT / VH | 39.86 | 39.95 | 40.02 | V/V | model |
| SNDR, full-scale 100 kHz tone within 1 MHz | 51.57 | 53.41 | 55.09 | dB | model |

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res
and cap high, and for settling also at 125 C) and fast_hot (ff, 1.98 V, 125 C,
res and cap low). Mismatch rows run fixed-seed samples (20 for offset and PSRR,
10 for ripple_mismatch, 2 for ripple_phase). The block benches were also run
once at four crossings of the ranges outside CI (doc/crossings.md).

| logic and model | figure | run |
|---|---|---|
| sequencer bench failures (timing table, break-before-make, track, held output) | 0 | CI, sequencer |
| outputs unknown after reset | 0 | CI, sequencer |
| sequencer routing and DRC violations | 0 | CI, flow |
| sequencer worst slack, slow corner (ss, 100 C, 1.60 V, 5 % derate) | 0.815 ns (hold; setup 2.674 ns) | CI, flow |
| sequencer worst slack, fast corner (ff, -40 C, 1.95 V, 5 % derate) | 0.223 ns (hold; setup 4.439 ns) | CI, flow |

## Supply current

| part | current at typical | source |
|---|---|---|
| front end, transistors (two DDAs, summer, bias, switches and drivers) | 1.339 mA | CI, step (schematics, DDA extracted) |
| sequencer at 32 MHz | 90.6 uW, 0.050 mA at 1.8 V | CI, flow: OpenSTA power of the routed netlist, activity from its own gate-level run |
| total | 1.389 mA (limit 1.4) | sum of the two lines |

The sequencer runs inside d_cosim in every chain bench, so its current is not
in the transistor figure and is added here from the flow's power report. The
plate's 200 uA bias comes from outside and is excluded.

## Area

| block | count | area each, um^2 | how |
|---|---|---|---|
| DDA with its feedback divider | 2 | 36,600 | drawn (signoff/dda.toml, dda.area_um2) |
| sampler | 2 | 1,078 | sum of device areas |
| auto-zero switch (tgate) | 4 | 8 | sum of device areas |
| sense switch (tgate) | 8 | 8 | sum of device areas |
| plate bias switch (tgate_bias) | 8 | 49 | sum of device areas |
| summer OTA | 1 | 3,535 | sum of device areas |
| summer network (Cf, Caz and switches) | 1 | 2,647 | sum of device areas |
| bias and VCM (20 pF reservoir) | 1 | 11,659 | sum of device areas |
| switch drivers (sky130_fd_sc_hd__buf_2) | 19 | 5 | cell outline |
| sequencer | 1 | 3,883 | routed die from the flow (1,695 um^2 of its 190 cells) |
| total | | 97,700 | 79 % of it drawn (the DDAs and the sequencer) |

A sum of device areas (`python3 -m corspin.area`) leaves out wiring, spacing,
wells and guard rings, so a drawn block comes out larger: the DDA's devices
add up to 10,862 um^2 against its drawn 36,600 um^2.

## Plots

![VOUT over one spinning cycle](vout_cycle.png)

VOUT over the third spinning cycle of the step bench at typical (signoff sim
at commit 492be85, schematics with the DDA's extraction). The plate toggles
between +20 mV and -20 mV every two phases, and the ADC capacitors hold 40*VH.

![Settling of a full-scale step](settling.png)

Output error against its settled value after each phase edge of the step
bench's paused cycle, at slow_cold and 125 C (signoff sim at commit 492be85).
The dashed line is the 1.5 mV limit and the dotted line the 200 ns instant.

![Input-referred noise density](noise_density.png)

Input-referred noise density of the sensing configuration at each corner, from
.noise (budget run at commit 492be85). The vertical line marks the 1 MHz band
edge. Above 30 MHz the input-referred density rises only because the loops'
gain rolls off. The estimate integrates the output noise up to 1 GHz, since
sampling folds all of it into the band.

![PSRR against frequency](psrr_frequency.png)

Input-referred PSRR against the frequency of a 50 mV supply tone, on the three
mismatch samples that CI's psrr row runs first at typical (signoff sim at
commit 492be85, `--at ftone=...`). The dashed line is the 50 dB limit, which
the specification sets at 100 kHz.

## Real-number model

The real-number SystemVerilog model (model/frontend_model.sv) describes the
bench plate, both channels and the summer with the ADC's hold capacitor. Each
block settles exponentially between the sequencer's edges, and its noise comes
from a seeded generator written in the model, so one seed gives one record.
The model bench (corspin/model.py) fits it at each corner from short block
runs of the same netlists (the DDA's extraction and the schematics): the DDA's
closed-loop gain and time constant, its input offset, noise density and supply
coupling, the capacitors, and the summer's gain and time constant. It then
compares the model's gain with a short transistor chain run and records a
full-scale 100 kHz tone for SNDR within 1 MHz, from the model alone.

| corner | model gain | chain gain | difference | SNDR | DDA gain | DDA time constant | DDA noise | summer gain |
|---|---|---|---|---|---|---|---|---|
| typical | 39.95 | 40.06 | 0.28 % | 53.4 dB | 9.999 | 15.1 ns | 10.1 nV/rtHz | 1.998 |
| slow_cold | 39.86 | 40.11 | 0.63 % | 55.1 dB | 9.974 | 14.9 ns | 8.5 nV/rtHz | 1.998 |
| fast_hot | 40.02 | 40.10 | 0.19 % | 51.6 dB | 10.025 | 17.2 ns | 12.7 nV/rtHz | 1.996 |

The rows model_gain (difference at most 2 %) and model_own_gain (38.8 to
41.2) hold at every corner, and SNDR, a stretch row, is above 50 dB. The SNDR
record holds 4,000 held samples at 2 MS/s (2 ms, exactly 200 periods of the
tone), with a Blackman-Harris window. The planted R1 short in the DDA moves
the model's own gain to 35.87 to 36.02 over the three corners, outside its
row, because the model is fitted from the faulty DDA (CI, fault
dda_r1_short_model). The model leaves out the summer OTA's own noise
(only kT/Caz is in), the plate and sense switch noise, and supply ripple
through switch charge injection. Its fitted DDA offset is nominal (no
mismatch), so the model does not predict the residual offset.
