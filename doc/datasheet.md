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
| worst of the offset row, 20 samples at 3 corners | CI_OFFSET | 200 | CI, offset |

The shares do not add up to the total. Each group's mismatch also sets part of
the two channels' gain mismatch, through which the plate's 5 mV reaches the
output, so the plate term is spread over the switch, DDA and sampler lines as
well as its own. The largest line is the group of spin switches, switch drivers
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
| error under ripple with the offset, worst of the project rows | CI_RIPPLE | 200 | CI, ripple_phase and ripple_mismatch |

The bench plate is not on the IP's supply, so it has no ripple line.

## Electrical characteristics

ELECTRICAL_TABLE

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res
and cap high, and for settling also at 125 C) and fast_hot (ff, 1.98 V, 125 C,
res and cap low). Mismatch rows run fixed-seed samples (20 for offset and PSRR,
10 for ripple_mismatch, 2 for ripple_phase). The block benches were also run
once at four crossings of the ranges outside CI (doc/crossings.md).

| logic and model | figure | run |
|---|---|---|
| sequencer bench failures (timing table, break-before-make, track, held output) | SEQ_FAILURES | CI, sequencer |
| outputs unknown after reset | SEQ_UNKNOWN | CI, sequencer |
| sequencer routing and DRC violations | FLOW_VIOLATIONS | CI, flow |
| sequencer worst slack, slow corner (ss, 100 C, 1.60 V, 5 % derate) | FLOW_SLOW ns | CI, flow |
| sequencer worst slack, fast corner (ff, -40 C, 1.95 V, 5 % derate) | FLOW_FAST ns | CI, flow |

## Supply current

| part | current at typical | source |
|---|---|---|
| front end, transistors (two DDAs, summer, bias, switches and drivers) | CI_IDD mA | CI, step (schematics, DDA extracted) |
| sequencer, 31 registers at 32 MHz | FLOW_POWER uW, FLOW_CURRENT mA at 1.8 V | CI, flow: OpenSTA power of the routed netlist, activity from its own gate-level run |
| total | TOTAL_IDD mA (limit 1.4) | |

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
| sequencer | 1 | FLOW_AREA | routed die from the flow (FLOW_CELL_AREA um^2 of cells) |
| total | | TOTAL_AREA | |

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
edge. The rise above 30 MHz is the loops' roll-off, which the sampled noise
folds into the band.

![PSRR against frequency](psrr_frequency.png)

Input-referred PSRR against the frequency of a 50 mV supply tone, on the three
mismatch samples that CI's psrr row runs first at typical (signoff sim at
commit 492be85, `--at ftone=...`). The dashed line is the 50 dB limit, which
the specification sets at 100 kHz.

## Real-number model

MODEL_TABLE
