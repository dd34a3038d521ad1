# Design failures

Each entry is a failure met while building corspin, with its cause and the fix
that the design now carries. Figures name the bench and corner that showed them.

## Switches and bias

**Plain NMOS switches do not conduct above mid-rail at slow_cold.** At ss,
1.62 V, -40 C an lvt NMOS of W/L = 30 measured about 3 Mohm with its channel
at 1.01 V (the bias-in contact), and pfet_01v8 157 kohm. Both transmission
gates therefore pair the lvt NMOS with an lvt PMOS, and tgate_bias needs
W/L = 270 of lvt PMOS to hold its drop to 27.7 mV (tgate_ron, slow_cold).

**A weak consumer diode pushed the mirror into triode.** The bias bench's
first PMOS diode (W = 1 um, L = 2 um) needed about 1.7 V of Vsg for 10 uA, so
the ib pin sat at 0.12 V and the mirror gave 8.37 uA. The bench diode is now
sized like a consumer's (W = 16 um, L = 1 um), and the pin sits at 0.38 V at
slow_cold.

**VCM settled after the chain runs had ended.** With 18 uA in the divider and
22 pF on VCM the time constant was 0.55 us, and VCM came within 1 mV of
VDD/2 only 4.3 us (typical) to 5.1 us (slow_cold) after the supply ramp
started, later than the offset run's samples. The divider units were
shortened from 53 um to 36 um, for 26 uA and 0.37 us; VCM now settles within
1 mV in 3.2 us (bias, typical) and the bias cell draws 67 uA instead of 58 uA.

## Chain

**The chain transient cost twice the budget.** With a 0.2 ns print step
ngspice capped its internal step at 0.2 ns, and a 4 us offset run took 115 s
of one core. A 1 ns step limit (which still resolves the 1 ns clock edges,
where the solver shortens its own step) took 41 s and moved the residual
offset by 0.14 uV.

**VCM sagged under the switched-capacitor load.** With the chain running,
VCM dipped 48 mV at each phi1 and phi3 edge, where the clear switches tie the
summer outputs to VCM while the OTA is still driving the previous sample
(step, typical, first cut of the summer). It sat about 10 mV low on average and
recovered during the clock pause, so the paused output drifted 0.15 mV per
100 ns and the settling measurement refused it (slow_cold). The summer's
clear switches were reduced to W/L 15, and the VCM divider was made stiffer:
2.6 kohm units, 86 uA and 0.11 us. Shorting the outputs to each other instead
of to VCM was tried and dropped, because the OTA then took most of a
spinning cycle to recover at slow_cold (gain 38.2, function error 18 %).

**The DDA came up a microsecond late.** Its NMOS bias line drives about
30 pF of tail and sink gates (L = 4 um), and the 10 uA diode branch charged it
so slowly that the outputs sat near 0.25 V until 1.2 us (1.3 us at slow_cold)
after a 0.5 us supply ramp; in the chain the first sample of cycle 1 read 662
mV against 800 mV at slow_cold. The diode branch now carries 30 uA through
three units, and the outputs are up at 0.65 us (0.74 us at slow_cold). The
DDA draws 20 uA more.

**The bench ADC model's switch distorted the held value.** Reading the held
ADC capacitors gave a gain of 40.54 at typical against 40.05 from the summer
output at the same instant: the plain transmission gate injects charge that
depends on the signal. The measurements read the summer's differential output
at the hold, which is what the converter's own switch samples.

**The noise bench's sensing configuration did not bias at the corners.** With
the summer's inputs held only by 1 Tohm to VCM, the OTA had no DC feedback and
its outputs went to a rail at slow_cold and fast_hot, which read 605 and
278 uVrms. The OTA's DC point is now held by 1 TH inductors from each output
to the opposite input, as in storage, and the bench reads 41.2 (slow_cold),
47.3 (typical) and 58.9 uVrms (fast_hot).

**Noise misses its row at fast_hot.** The first DDA gave 13.2 nV/rtHz at
typical (16.6 at fast_hot) against the 8.5 budgeted, and the sensing path's
noise bandwidth was about 15 MHz against 7.2, because both loops came out
faster than planned. The noise bench read 41.2 (slow_cold), 47.3 (typical)
and 58.9 uVrms (fast_hot). Three attempts were made on the DDA alone (noise,
step, dda_loop and cm_loop benches, schematic):

1. Input pairs of 160/0.5 on 160 uA tails, branch sinks of 20 uA, a
   retuned Miller capacitor and every divider position doubled (R1||R2
   halved): 39.2, 35.1 and 48.1 uVrms. With the fixed fold share at 10 of
   18 units the DDA latched at power-up in the chain at typical (outputs
   near ground, fold nodes at 1.5 V); keeping that share near half the fold
   cured it. The halved divider then rang in the chain: at full scale it
   takes up to 24 uA of the 29 uA class-A output stage, channel A's output
   swung 30 to 50 mV after its transfer kick, and the gain at typical fell
   to 39.69. Feeding it would need about 1.43 mA in all, so it was dropped.
2. The same with the original divider: 40.8, 36.4 and 50.3 uVrms.
3. Input pairs of 240/0.5, fold sources and CM share at 0.2 to 0.25 V of
   Vdsat, and a lower PMOS cascode gate for headroom at slow_cold: 39.7
   (typical), 35.4 (slow_cold) and 48.5 uVrms (fast_hot). This is the
   design now. Each DDA draws 506 uA, and the front end 1.36 mA at typical.

At fast_hot the input-referred power splits into 715 uV^2 outside the DDA
(plate, switches, sampler, summer and its reset), 341 from the divider,
804 from the input pairs, 255 from the fold sources and 186 from the sinks.
The row allows 1600 uV^2 in all, which leaves 544 for every DDA transistor,
less than the input pairs give alone. Halving their noise needs about
twice the tail current (near 2 mA for the front end, over the supply row),
the loop bandwidth is held by settling (8.1 MHz at ss, 1.62 V, 125 C, the
floor being 8), and a smaller divider needs the output-stage current of the
first attempt. Even a noiseless summer would leave about 46 uVrms. The row
stays pending with its best figure.

**Settling missed at slow_cold, -40 C, because of a switch in the feedback
path.** The first reading blamed the summer OTA: channel A's transfer switch
closes at 5 h onto a DDA output that has already moved, about 250 fC lands on
the summing node at once, and the output overshot by 50 mV on the -0.5 V step
of phi3 and recovered with a tail of about 100 ns, leaving 8.84 mV at 200 ns
(step, slow_cold). The waveforms showed the OTA recovering within 20 ns. The
charge was missing between Cf's plate and the output: the switch that joins
Cf to outn (an lvt NMOS with a plain PMOS, W/L 60 each) measured 36 to
60 kohm between 1.0 V and 1.1 V at ss, 1.62 V, -40 C, where outn sits in
phi3, so it put a slow, signal-dependent pole in the feedback path. With an
lvt PMOS of the same size the pair stays under about 1 kohm from 0.4 V to
1.25 V, and settle_mv is 0.92 mV at -40 C and 0.91 mV at 125 C (step,
slow_cold, schematic), at the first attempt. What is left is channel A's DDA
output settling after the transfer kick, with a time constant of about
130 ns.

**The summer OTA had no common-mode reference.** The planned port list of
summer_ota (inp inn outp outn cm cmfb ib vdd vss) gives its CMFB nothing to
compare the output common mode with. The cell takes vcm as a port, after
cmfb, as the DDA does.

## DDA layout

**The first drawn DDA failed DRC in three places** (KLayout and Magic, in
signoff/dda.toml). The n-wells of the two PMOS rows' guard rings were 1.2 um
apart, where 1.27 um is needed, so the rows were moved apart. Metal3 came
within 1.0 um of the MIM bottom plates, where 1.2 um and 1.34 um are needed,
so the top-plate lead-out was moved out and the other wiring keeps 1.2 um
from the plates. Metal4 tracks that carried a single pin were under the
0.24 um^2 minimum area, so every track is now at least 0.8 um long.

**The extracted DDA made a chain run six times slower.** Magic writes every
finger as a transistor of its own, so each DDA's extraction held 519
transistors against 67 in the schematic, and a 4 us ripple run at slow_cold
took 266 s of one core against 45 s on the schematic. corspin/merge_fingers.py
joins fingers that share all four nets, model, width and length into one
multi-finger device with summed junction areas and perimeters, keeping
every capacitor and net of the extraction; signoff checks that netlist
against the schematic. The same run then took 58 s, and the DDA loop's phase
margin moved by 0.004 degrees (dda_loop, typical).

**The wire-load estimates were low.** The schematic's estimates were 5 to
15 fF a net; the extraction gives 131 and 141 fF on the outputs, about
180 fF on the fold nodes and 220 fF on the tails. The DDA loop's phase
margin fell by about 3 degrees (75.3 to 72.7 at fast_hot), which still
clears the row.

## Benches

**The summer loop bench could not measure the OTA without its Miller
capacitors.** In the first CI run with the summer's lvt Cf switches, the
planted summer_no_miller fault gave no figure at slow_cold: the storage
configuration's operating point failed by gmin and source stepping, ngspice
fell back to a transient operating point, which never settles in an
uncompensated loop, and the AC sweep from that state found no unity-gain
crossing below 1 GHz, so the run ended with an error and the fault was not
counted as caught. The bench now starts the operating point with both sides
of the loop break at mid-rail, which converges without the fallback, and
sweeps to 10 GHz. The faulty OTA then reads 14.0 degrees at slow_cold; the
real design's figures moved by under 0.1 degree.

## Sequencer

**A reset released in the clock's low half cut the first half periods of
phi1.** The sequencer's own bench (tb/sequencer_tb.sv) releases its second
reset while clk is low, and s1, az_b and azb_b closed at 3 h of that phi1
instead of 1 h. Reset loads the rising-edge register with half periods 0 and
1 and the falling-edge register with 63 and 0. After a release in the low
half the first edge is a rising one, which loaded half periods 2 and 3 while
the falling-edge register still held 63 and 0, so only b1 and store stayed
on until the falling edge. A release in the high half was correct, and the
chain benches released reset on a falling edge, where d_cosim decides which
comes first. The rising-edge registers now wait until a falling edge has
passed since the release, so half period 1 always starts on the first
falling edge after it, and the chain benches release reset at t0 + h/2, in
the high half before that edge. The bench then counts no failure, and a
release in the low half holds phi1's first half period until the falling
edge.

**With the sequencer's flops the front end drew more than 1.4 mA.** The
flow's power report gives 83.9 uW for the routed sequencer at 32 MHz
(47 uA at 1.8 V), which d_cosim leaves out of the transistor runs, and the
step bench's 1.363 mA at typical then became 1.410 mA. The VCM divider took
80 uA of the bias cell's 120 uA. Its units were lengthened from 11 to 22 um
first, which halved that current, but VCM then recovered so slowly from the
switched capacitors that the step bench's output still moved 0.124 mV over
the last 100 ns of a pause at slow_cold, -40 C, and the run failed its
stillness check (0.05 mV before). Units of 16 um keep that drift at
0.091 mV, draw 57 uA, and bring the step bench to 1.339 mA at typical, or
1.386 mA with the sequencer (step, typical and slow_cold, outside CI).

## Model

**The model's summer fit at slow_cold found a false operating point.** The
first CI run with the model failed model_gain at slow_cold (5.5 %, model gain
37.9): the summer block run fitted a gain of 1.90 and a 33 ns time constant,
where the same run had given 2.00 and 14 ns before the VCM divider's units
were lengthened. The block deck computed its operating point with clr
closed. Held at DC, the clear switches tie the summer's outputs to VCM, the
OTA's common-mode loop then sees no error, and its output stage's current
imbalance flows into VCM, which the operating point put at 1.42 V instead of
0.81 V. The OTA had not recovered by the end of the step. In the chain clr is
closed for 2 h at a time and the 20 pF reservoir takes that charge. The deck
now closes clr just after the operating point, and the fit gives 2.00 and
14 ns again, with a model gain error of 0.63 % at slow_cold.

## Noise as the output sees it, and the model's noise

**The noise bench undercounted the summer's storage noise.** The estimate
took the error frozen on Caz back to the output through the noise gain of the
summing node, 1 + Cs/Cf, and read only v(caz). That error moves the summing
node under both channels' transfers, so it reaches the held output
1 + 2*Cs/Cf = 5 times, and the charge frozen on Cf as storage ends reaches it
once with the other sign. An ideal-switch transient of the summer network
(tests/cases/storage_gain.sp) shows 1, 3 and 5 mV at the output for 1 mV on
Caz and -1 mV for 1 mV on Cf. The bench now reads 5*v(caz) - v(cf) in one
.noise run, and the storage term at fast_hot went from 130 to 376 uV^2.

**The DDA's flicker was counted twice.** The auto-zero and sense samples of
one DDA lie 16 h (channel B) and 17 h (channel A) apart and share its 1/f
noise, which the two samples cancel in good part. The estimate now weights
each device's flicker by |S - T*A*exp(-j*w*dt)|^2, which takes the DDA's
flicker at fast_hot from 45.0 to 24.5 uV^2.

With both, the noise row reads 50.81 uVrms at fast_hot, 41.53 at typical and
36.40 at slow_cold (noise bench, no mismatch, commit d73d843), against 48.5,
39.8 and 35.4 before. The row stays unmet. Its bandwidth floor comes from the
transfer timing, which the held transfer or a switched Miller capacitor
changes.

**At slow_cold the noise bench has no true operating point.** Every operating
point of the deck at ss, 1.62 V, -40 C fails Newton, gmin and source
stepping and falls back to a transient one, which cannot settle the 1 TH
holding inductors or the nodes held by 1 Tohm. The sensing summer's inputs
then sit 60 mV off its outputs and the summing node at 0.20 V instead of
VCM. At typical and fast_hot the deck converges. The same deck with
gmin = 1e-15 lands on another false point (summing node at 0.87 V) and gives
34.50 uVrms instead of 36.40, the sensing part moving from 29.6 to 27.2. So
the slow_cold figure is uncertain by about 2 uVrms. Neither node sets,
1 Gohm or 1 Mohm holds, 0 V holds in place of the inductors, more
iterations nor a shunt conductance made Newton converge. Parts of the deck
converge alone (the plate with channel B, the sensing summer, the auto-zero
channel), but the storage summer alone does not.

**The model's SNDR left out a third of the noise.** The model drew its noise
from a DDA fed from ideal sources, kT/C on Cs and reset noise on Caz, and at
fast_hot held 36.9 uVrms a sample where the noise bench gives 48.5. The model
bench now runs the noise bench's deck as a block run at its corner and adds
that estimate (every block) as one figure per held sample. Its SNDR row then
reads 48.79 dB at fast_hot (missed), 50.53 at typical and 51.64 at slow_cold.

**Two model parameters were typed in.** azb_ohm now comes from the step
response of a sampler in auto-zero, which the model also uses as a lag in
cascade with the DDA in its auto-zero sample: 23.5 kohm at typical, 22.0 at
fast_hot, 26.2 at slow_cold. The split between the two supply figures comes
from an AC sweep of the DDA's supply coupling from 100 kHz to 32 MHz, fitted
with the model's one-pole blend: 8.3, 7.5 and 6.7 MHz. The coupling rises
with frequency and peaks near 16 MHz, which one pole misses by up to 7.5 dB
(slow_cold). The model's testbench now steps the supply eight times a half
period, off the grid, since a 32 MHz ripple is zero at every grid point. The
model's PSRR at 100 kHz reads 122.8 dB at typical, where the psrr bench at
typical gives 104.0 dB without mismatch, 93.2 dB for mismatch samples 1 and
2, and 89.2 dB as the worst of 20 in CI. The model couples the supply through
the DDA alone, not through the switch drivers or the plate's bias.

## Start-up and reset

**A slow supply ramp left the chain at a false operating point when reset
was released.** With VDD ramped over 20 us and reset held low until the ramp
ended, the first sample that track flagged was 82.5 % low at slow_cold (140
mV held for 800 mV) and 54.7 % low at typical (startup bench, outside CI,
with the sequencer of 0e88a3b). d_cosim hands Icarus a reset that is low
from time zero, so the registers' reset never fired until the first clock
edge, and every switch was open until then. Once reset did act, it closed
clr and store and nothing else, so the DDA inputs floated and the summer
outputs, tied to VCM by clr, pulled VCM away from VDD/2. The sequencer now
resets through a net that always_comb drives, which Icarus evaluates at time
zero, and its reset levels are b1, s1, az_b, azb_b and store, with clr open.
Channel B auto-zeroes on VCM, channel A senses the biased plate as it does
in half period 1 of phi1, and the summer stores with its outputs off VCM.
The reset levels are held until the first falling edge after release, where
the table continues at half period 1 with only clr closing, so the release
moves no switch. The startup bench now gives 0.066 % at slow_cold, 0.161 %
at typical and 0.229 % at fast_hot, and the supply current after the slow
ramp is within 0.001 % of that after a 0.5 us ramp (startup, 20 us ramp with
the clock stopped, at c03215a). With a 100 us ramp and the clock running it
gives 0.070, 0.168 and 0.229 % (doc/startup.md).

**Channel A could not be held in auto-zero during reset.** Both channels in
auto-zero was the first plan. But s1 must conduct from half period 1, which
starts on the first falling edge after release, and the chain benches
release reset h/2 before that edge. With az_a closed in reset it would open
at the release and s1 would close at most one half period later, and as
little as a few picoseconds later for a release just before the edge. That
breaks the rule that az_a and s1 are never closed within 1 h of each other.
Holding channel A on the plate instead needs no switch to move at the
release, and its DDA inputs still sit at a defined level near VDD/2, set by
the plate bias through b1. Both channels auto-zero after the release before
track flags a sample: channel A in phi2, channel B in phi3, and the summer
stores at the start of phi3, so the first flagged sample, at 14 h of the
first phi4, rests on auto-zeros made at the operating point.

**A second chain in the start-up deck got no sequencer.** The first start-up
bench put a reference chain with the step bench's 0.5 us ramp beside the
slow one, in the same deck. ngspice stopped at once with "mismatched
XSPICE/co-simulator input counts: 2/0" on the second chain's sequencer:
d_cosim loads one Icarus simulation a process. The bench now starts one
chain twice. After the slow start-up and three cycles, reset is asserted,
VDD falls to zero for 1 us, and the step bench's ramp starts the chain
again on the same grid. The reference current of that second start-up
matches the step bench's own (1.3395 against 1.3393 mA at typical).

## Simulation time of the chain benches

The simulations of one CI run must add up to at most 6,000 s of CPU, and the
clean-clone run of 4b7b95f spent about 12,500 s. Every figure below comes
from single runs on this machine, either `signoff sim` at one corner or a
rerun of one of its run folders by hand with signoff's start-up file, and
CPU seconds are what benches/cpu.sh printed for the ngspice process. Other
jobs shared the machine, and the same step deck at slow_cold took 30.7 s in
one run and 42.6 s in another, so a single CPU figure is good to about 20 %.

**KLU stalls when a source sits in series with the supply ramp.** KLU
went into the step, sine and offset decks and the switch and bias decks,
and it left the figures as they were: offset at slow_cold, sample 1, read
52.6447 uV with it, as in CI, and the step bench at slow_cold 40.184 V/V,
0.952 % and 0.895 mV. In the ripple decks, whose square-wave source is in
series with the ramp source, KLU took about 40 Newton iterations a time
point. The ripple bench at slow_cold spent 157 s on its first 0.5 us
(205,500 iterations, 5,235 time points), where the offset deck spent 2.7 s
(1,390 iterations, 508 points), and a zero-volt source put in series with
the offset deck's ramp made that deck as slow. The psrr deck now draws its
ramp and its tone from one source of time alone, which KLU runs at the
offset deck's pace (2.6 s for 0.5 us) and which gave the same figure as
the two sources (82.3869 against 82.3857 dB at xtrtol=7). At the default
tolerance its worst sample then read 89.2434 dB in 117.6 s, against
89.2276 dB in 158.3 s with the two sources and the default solver. The
ripple decks
keep the default solver: a square wave written as a function of time in
one source did not follow the pulse source's edges (floor() of time missed
the period boundary), and there was no time left to find out why.

**The time-step tolerance was raised where the figure allows it.** ngspice
lowers trtol from 7 to 1 for the sequencer's XSPICE devices, and
`.option xtrtol=N` sets it again. Each bench was run at the default, at
xtrtol=3 and 7, and at reltol = 1e-4 with the default xtrtol (the
reference), on the worst sample and corner of its row, with the decks and
the measurement of commit 317b536 (4 us offset run, pairs 2 and later).
A raised tolerance was kept where the figure stayed within a tenth of the
row's margin, the limit minus the reference figure.

| bench, run | figure | default | xtrtol=3 | xtrtol=7 | reltol 1e-4 | tenth of margin | choice |
|---|---|---|---|---|---|---|---|
| offset, slow_cold, sample 1 | residual_uv | 52.645 | 53.020 | 50.985 | 51.814 | 14.8 | 7 |
| ripple, slow_cold | error_uv | 10.291 | 10.013 | 10.400 | 10.085 | 19.0 | 7 |
| ripple_pair, slow_cold, sample 1 | error_uv | 69.341 | 69.643 | 69.950 | 69.713 | 13.0 | 7 |
| ripple_sweep, slow_cold, sample 1 | error_uv | 61.128 | 60.751 | 60.958 | 60.438 | 14.0 | 7 |
| psrr, typical, sample 3 (worst of 20) | psrr_db | 89.228 | 93.969 | 82.387 | 88.784 | 3.88 | default |
| sine, typical | error_pct | 1.3437 | 1.3442 | 1.3436 | 1.3472 | 0.265 | 7 |
| step, slow_cold | gain | 40.1836 | 40.1854 | 40.1842 | 40.1843 | 0.10 | 7 |
| step, slow_cold | error_pct | 0.9522 | 0.9550 | 0.9460 | 0.9610 | 0.30 | 7 |
| step, slow_cold | settle_mv | 0.8953 | 0.8944 | 0.8899 | 0.8932 | 0.061 | 7 |
| step, slow_cold, 125 C | settle_mv | 0.9961 | 0.9963 | 0.9983 | 0.9924 | 0.051 | 7 |
| step, typical | idd_ma | 1.33928 | 1.33928 | 1.33949 | 1.33925 | 0.0061 | 7 |

| bench, run | CPU s: default | xtrtol=3 | xtrtol=7 | reltol 1e-4 |
|---|---|---|---|---|
| offset, slow_cold (KLU) | 35.1 | 27.1 | 23.7 | 61.3 |
| ripple, slow_cold | 49.3 | 45.0 | 36.5 | 135.9 |
| ripple_pair, slow_cold | 108.3 | 81.0 | 59.9 | 190.9 |
| ripple_sweep, slow_cold | 331.5 | 240.6 | 233.2 | 670.2 |
| psrr, typical | 158.3 | 106.5 | 115.0 | 283.0 |
| sine, typical (KLU) | 131.1 | 110.8 | 86.8 | 249.4 |
| step, slow_cold (KLU) | 45.2 | 36.2 | 32.3 | 94.4 |
| step, slow_cold, 125 C (KLU) | 43.9 | 34.9 | 33.4 | 79.9 |
| step, typical (KLU) | 48.5 | 38.7 | 38.4 | 121.7 |

The gain's tenth is taken from its nearer limit, 41.2 V/V. psrr keeps
trtol at 1: at xtrtol=3 and 7 the input-referred tone of its worst sample,
about 1.8 uV, moved by 0.8 and 2.0 uV and the figure by 5.2 and 6.4 dB,
and the per-sample difference from the reference ran to 3.6 uV along the
run, not a constant that the fit would take out. The worst psrr sample,
3, was found from a run of all 20 samples at typical with the default
settings (89.23 dB; the next was sample 8 at 90.10 dB).

**Power-up holds the first three phase pairs.** Each held sample of an
8.6 us offset run at slow_cold, sample 1, with xtrtol=7 and KLU, is listed
below, input-referred. Pair 2, which the benches used to read from, is
still 40 uV high, pair 3 is 0.24 uV from where its kind of pair settles,
and pair 4 0.01 uV. The same run at reltol = 1e-4 settles the same way to
41.52 uV. The first pair after a ripple delay swap is the one whose
channel A auto-zeroed under the old delay: in the 17.6 us sweep at
slow_cold, sample 1, it read up to 2.0 uV from the pairs after it, and the
second pair after each swap within 0.03 uV. The benches therefore read
their held samples from pair 3 on, skip the pair after each swap, and
measure a spinning cycle as two consecutive pairs.

| pair | hold (us) | residual (uV) | pair | hold (us) | residual (uV) |
|---|---|---|---|---|---|
| 0 | 1.05 | -225.81 | 6 | 4.05 | 40.80 |
| 1 | 1.55 | 557.67 | 7 | 4.55 | 41.05 |
| 2 | 2.05 | 80.80 | 8 | 5.05 | 40.80 |
| 3 | 2.55 | 41.28 | 9 to 15 | 5.55 to 8.55 | 40.80 and 41.05 in turn |
| 4 | 3.05 | 40.81 | | | |
| 5 | 3.55 | 41.05 | | | |

Reading from pair 3 moves the figures of the rows as well, because pair 2
had counted in them: offset at slow_cold, sample 1, reads 41.05 uV, not
52.6, and the step bench's error at slow_cold 0.32 %, not 0.95 %. The
stretch offset row (50 uV) reads 41.05 and 12.90 uV at slow_cold for
samples 1 and 2; the other 18 samples were not run here.

**Each run stops after its last measured pair.** The lengths below are
set in each deck by t0 (the start of phi1) and stop. If power-up gets
shorter, FIRST_PAIR in corspin/chain.py and the decks' stop move together.

| bench | before | now | why |
|---|---|---|---|
| offset, ripple, budget | 4 us | 3.08 us | pairs 3 and 4, one spinning cycle |
| ripple_pair | 6.6 us | 4.58 us | pairs 3 and 4 at d0, swap, pair 5 skipped, pairs 6 and 7 at d0 + h |
| ripple_sweep | 17.6 us | 13.58 us | eight delays of three pairs each after pairs 0 to 2, the first of each three skipped |
| step | 6.4 us | 6.18 us | pairs 3 and 4 measured, pauses from phase 12; pausing from phase 10 (5.68 us) read settle_mv 0.052 mV higher at slow_cold, 125 C (1.048 against 0.996 mV), a tenth of the row's margin |
| sine, psrr | 11.7 us | 11.58 us | one 100 kHz period of 20 held samples, pairs 2 to 21 |

Sine and psrr still start at pair 2. At typical, where both run, pair 2
is within 3.2 uV of the settled pairs in the step run (0.016 % of full
scale for the sine), and starting at pair 3 would cost 0.5 us more.

**CPU of one CI run.** Each bench was run at each corner with the decks
of this branch (KLU where it is used, xtrtol=7 where chosen), and its CPU
seconds were multiplied by its number of runs in CI. The step bench runs
five times (three corners and slow_cold at -40 and 125 C) and three more
for the R1-short fault; the model, noise and loop benches were not run
here and are taken from the CI run's table.

| bench | runs in CI | CPU s of one run: typical, slow_cold, fast_hot | CPU s in CI | budget |
|---|---|---|---|---|
| offset | 60 (20 samples, 3 corners) | 16.4, 18.3, 18.7 (samples 1 and 2) | 1,067 | 1,100 |
| ripple_pair | 30 (10 samples, 3 corners) | 37.9, 44.1, 46.4 (samples 1 and 2) | 1,284 | 1,450 |
| psrr | 20 (samples at typical) | 119.4 (samples 1 to 3) | 2,389 | 1,450 |
| ripple_sweep | 6 (2 samples, 3 corners) | 144.1 and 159.0, 151.5 and 157.9, 170.0 and 217.0 | 1,000 | 1,000 |
| step | 5, and 3 for the R1-short fault | 30.0, 30.7, 33.8; 42.6 at -40 C and 51.9 at 125 C | 284 | |
| sine | 1 | 85.6 | 86 | |
| ripple | 3 | 21.3, 25.1, 23.2 | 70 | |
| bias, tgate_ron | 3 and 1 | 3.6, 4.1, 3.7; 0.8 | 12 | |
| noise, loops, model (not run here) | 3, 9, 3 and 3 for the fault | CI run's wall times | about 330 | |
| all the rest | | | about 780 | 700 |
| start-up (its own budget) | | | 300 | 300 |
| sum | | | about 6,820 | 6,000 |

The sum is about 820 s over, and psrr alone is 940 s over its budget. Its
20 samples, its one 100 kHz period and its tolerance are all that its
figure needs, so it can't be brought to 1,450 s here without KLU in a
form that works or another way to cut its time points. The ripple decks
would gain most from KLU too, if their square wave could be drawn by a
single source that KLU runs at the offset deck's pace.

**KLU in the ripple decks, with the supply as one source, stalled too.**
The ripple bench's supply was written as one behavioural source from vbench
to ground, its ramp a function of time plus the voltage of a separate pulse
source's node, with KLU and xtrtol=7. At slow_cold the run had not finished
after 150 s of CPU, where the deck with the pulse source in series with the
ramp and the default solver takes 22 s (ripple, slow_cold, with f779e94's
decks). The ripple decks keep the default solver.

**psrr takes more than its share of the CPU.** Single runs at the worst
corners on the merged design (reset levels from time zero, pairs from 3 on),
with other runs sharing the machine, took 16.7 s a offset run, 39.6 s a
ripple_pair run, 104 s a psrr run, 62 s for sine and 28.5 s a step run.
psrr's 20 runs come to about 2,040 s against the 1,450 planned, because it
keeps the default time-step tolerance and simulates one whole period of its
100 kHz tone. The other benches came in under their shares, and the clean-clone
CI run of 36927f0 summed 5,896 s of simulation CPU in all (README, run
table), inside the 6,000 s.

## Switch widths and the auto-zero band limit

Three levers outside the DDA were tried on the noise row: wider sense and
auto-zero switches, a larger series poly in the azb path, and that larger
poly bypassed by a switch for the first part of auto-zero. Every figure below
comes from `signoff sim` on 751360a with the variant named in its row: the
noise bench at fast_hot, the step bench at slow_cold at 125 C and -40 C and at
typical, the offset bench at typical and slow_cold (samples 1 and 2, and 20
samples where said), tgate_ron at slow_cold, and the injection deck (now
benches/injection.sp, run through benches/design.toml)
at typical and slow_cold. Noise is in uV^2 at the input. The bench's own
split by instance (the sense pairs xsp and xsn, the auto-zero pairs xaz and
xazn) was read from its raw files.

**Wider tgate, kept.** The tgate serves as sense switch and as auto-zero
switch, so both widen together. Doubling every device of the cell (NMOS
halves 12/0.5 each, PMOS 8.4/0.35, the complement's inverter twice as
strong) takes the switches from 183 to 92 uV^2: the sense pairs from 110 to
55 and the auto-zero pairs from 73 to 37. The on-resistance at slow_cold
falls from 1.15 to 0.57 kohm. The charge each switch leaves on the plate as
it opens doubles, from 11.8 to 23.6 fC at typical (9.5 to 18.9 fC at
slow_cold), but the plate's 2 kohm arms carry it off long before the next
sample, and no offset sample of 20 at typical moves by more than 0.75 uV
(34.7 uV at worst in both). The gate load on each driver doubles to 90 fF,
which costs 0.8 uA of supply current, and lets a little more of the supply
ripple through: ripple_pair at slow_cold reads 64.1 and 19.7 uV for samples
1 and 2, against 58.7 and 12.9, and the ripple bench at fast_hot 9.72
against 9.75 uV. With it the noise bench reads 49.91 uVrms at fast_hot,
40.50 at typical and 34.46 at slow_cold (50.81, 41.53 and 36.40 at d73d843),
the model's SNDR at fast_hot 48.95 dB (48.79 in the CI run of 36927f0), and
the start-up bench's first flagged sample at fast_hot is off by 0.23 %, as
before.

**Three times the tgate, not kept.** NMOS halves of 18/0.5, PMOS 12.6/0.35
and the inverter three times as strong take the switches to 62 uV^2, 29
below the doubled cell (49.61 uVrms in all), with 0.38 kohm at slow_cold.
They cost another 1.0 uA (1.3413 mA at typical), 35.4 fC on the plate and
135 fF on each driver, and ripple_pair at slow_cold reads 65.9 and 21.5 uV.
The supply current has about 11 uA left below 1.4 mA with the sequencer's
share, and the other noise levers need it more than 29 uV^2 does.

**Larger poly alone, not kept.** 1.5 times the poly (about 31 kohm) lowers
the auto-zero sample's noise bandwidth from 7.8 to 6.1 MHz and takes
156 uV^2 off, but the auto-zero sample settles less far, and at slow_cold,
125 C the chain's error grows from 0.35 to 1.75 % and its gain from 40.13 to
40.69, half of the margin to 41.2. At twice the poly the gain reaches 41.80
and the error 4.5 %, past both rows. What is left of the previous phase had
been estimated at about 0.2 % for 1.5 times the poly; the step bench shows
some 1.4 %.

**Poly bypass, a prototype.** A small switch across each poly (lvt 2/0.5
with a PMOS half, as in the azb switch) is closed with azb and opened at
K h, so the DDA's large step settles through the azb switch alone and the
poly sees only what is left. The sequencer has no output for it, so the
prototype drives it from azb ANDed with itself delayed by K - 1 h in XSPICE,
through a buf_2 on VDD like the other drivers
(tests/prototypes/azb_bypass.patch, which also gives the sampler its
bypass port). Opening the bypass leaves a common-mode step on Cs that the
poly then settles: 0.27 mV is left 8 h later at typical with three times
the poly (tests/prototypes/injection_bypass.sp). The .noise run sees only
the slow state. With three times the poly and K = 6, the fast state's
noise is weighted by about exp(-2*125/67) = 2.4 % at the freezing instant,
roughly 10 to 15 uV^2 (an estimate) that the figures below leave out.

| variant | noise total | autozero part | gain, error_pct, settle_mv at slow_cold, 125 C | the same at -40 C |
|---|---|---|---|---|
| 751360a | 2,582 (50.81 uVrms) | 787 | 40.125, 0.347, 0.998 | 40.115, 0.321, 0.890 |
| tgate doubled | 2,491 (49.91) | 750 | 40.121, 0.335, 1.006 | 40.111, 0.313, 0.894 |
| tgate tripled | 2,462 (49.61) | 737 | 40.118, 0.326, 1.001 | 40.111, 0.309, 0.892 |
| poly 1.5x | 2,426 (49.25) | 631 | 40.691, 1.747, 1.013 | 40.468, 1.203, 0.902 |
| poly 2x, bypass held open | not run | | 41.804, 4.513, 1.042 | 41.285, 3.251, 0.929 |
| poly 2x, bypass 3.75/0.5 to 7 h | 2,325 (48.22) | 531 | 40.033, 0.123, 0.989 | 40.073, 0.218, 0.885 |
| poly 2x, bypass 2/0.5 to 5 h | 2,325 (48.22) | 531 | 40.104, 0.282, 0.997 | 40.079, 0.237, 0.883 |
| poly 3x, bypass to 5 h | 2,206 (46.96) | 411 | 40.200, 0.501, 1.001 | 40.097, 0.280, 0.882 |
| tgate doubled, poly 3x, bypass to 5 h | 2,135 (46.21) | 393 | 40.166, 0.431, 1.007 | 40.090, 0.257, 0.885 |
| the same, bypass to 4 h | 2,135 | 393 | 40.516, 1.362, 1.026 | not run |
| the same, bypass to 6 h | 2,135 | 393 | 40.044, 0.128, 0.999 | 40.067, 0.209, 0.882 |
| the same, bypass to 7 h | 2,135 | 393 | 40.016, 0.074, 0.996 | not run |
| tgate doubled, poly 4x, bypass to 6 h | not run | | 40.055, 0.147, 0.999 | not run |

The auto-zero sample's noise bandwidth at fast_hot is 7.8 MHz today, 5.0 MHz
at twice and 3.7 MHz at three times the poly. Supply current at typical
reads 1.3395 mA today, 1.3403 with the wider tgate and 1.3397 with the
bypass and its two drivers (1.3405 both). At typical the gain reads 40.04 to
40.05 with the bypass, against 40.06 today.

**Added devices redraw the mismatch.** The kit's mismatch is drawn from one
seeded sequence, device after device in netlist order, so the six bypass
devices give every later device another draw, and the offset samples of the
prototype are not those of today's netlist. Over 20 samples at typical,
today's netlist with the wider tgate reads 34.7 uV at worst (rms 16.7),
while the same netlist with the bypass devices drawn and held open, poly as
today, reads 55.4 uV (rms 27.0, three samples over the 50 uV stretch bound).
The prototype with the wider tgate, three times the poly and the bypass to
6 h reads 55.2 uV (rms 26.8, three over), so neither the bypass nor the larger
poly costs offset, and the stretch bound's margin depends on the draw. With
three times the poly and the bypass held open, the slow auto-zero moves
single samples by up to 10 uV (60.1 uV at worst). The wider tgate alone
reads 41.1 uV at worst over 20 samples at slow_cold (rms 19.4), against 41.0
in the CI run of 36927f0.

**What the bypass needs.** The sequencer needs one more output for each
channel, closed with azb at 1 h of the channel's auto-zero phase and opened
at 6 h (bypass_a = odd && k >= 1 && k < 6, bypass_b the same with !odd),
with azb's level during reset and a buf_2 on VDD. The sampler gets a bypass
port, and the channel, the front end, the noise bench (bypass open in the
auto-zero configuration), cm_loop, sc_transfer, summer_loop and the model's
block runs pass it on. The model's auto-zero lag, fitted today from one step
with azb closed, would then need the bypass's two stages. Until then the
poly stays at 21 kohm.

## Held transfer

This way was built in full on a branch of its own (held, at e67b537, from
751360a) and measured there, and it was not merged: it misses the noise row
by more than the live transfer does. The section below is that branch's
record.

The held transfer freezes each channel's charge at the end of its own phase
and moves it into the summer in the phase after, so the summing stage no
longer follows a live DDA. Each channel's sampler has two sets of Cs per
side (two cap_mim_m3_1 units each, G2 = Cs/Cf = 2 as before). The sense set
samples the DDA while the channel senses and the auto-zero set while it
auto-zeroes, each with its top plate on the DDA output and its bottom plate
on VCM through a series res_high_po_0p69 band limit. In the phase after,
the set dumps with its top plates on VCM and its bottom plates on the
summing nodes, the sense set crossed so that the two sets subtract. Sets a
(A's sense set, B's auto-zero set) sample in phi1 and phi3 and dump in phi2
and phi4, and sets b the other way round. Every figure below is from
`signoff sim`, schematic cells with the extracted DDA.

**Band limit.** The set's RC must follow the DDA to about 0.3 % within its
phase at ss, 1.62 V, 125 C. Behind an ideal 8.1 MHz one-pole source, the
44 um poly of the old azb path left 1.0 % 12.9 h after the step, because the
top-plate switch now adds its resistance, and 30 um (about 14 kohm) leaves
0.25 % (a sampler deck with the kit's ss and res-high corner, outside
signoff). Since the sets now freeze at 13 h, 12 h after the step, the same
deck leaves 0.41 % there, which the gain budget takes.

**Summer settling after store.** Two sets of 1 pF sit on each summing node
during a dump, where one DDA-driven Cs did before, so the summer's
closed-loop time constant grows to about 22 ns at typical, 125 C and
27.5 ns at slow_cold, 125 C. The attempts, each with step at slow_cold:

| reset and sets | settle_mv at -40 C and 125 C | gain at -40 C and 125 C |
|---|---|---|
| clr 0 to 2 h, store 0 to 4 h of phi1 and phi3, sets b dump from 5 h, hold at 14 h | 1.84 and **5.90** | 39.839 and 39.842 |
| clr and store from 14 h of phi2 and phi4 (store into 2 h of the next phase), dump from 3 h, hold at 13 h | 0.43 and **1.84** | 39.839 and 39.848 |
| as above with a 1 h clr and a 3 h store, dump from 2 h | 0.19 and 0.94 | **37.80 and 36.47** |
| clr and store from 13 h, dump from 2 h, hold at 12 h, sets freeze at 14 h | 0.34 and 1.01 | 39.680 and 39.872; 40.125 at fast_hot |
| as above, sets freeze at 13 h (the design) | 0.32 and 1.01 | 39.776 and 39.817; 40.010 at fast_hot |

The 3 h store leaves a part of the previous output on Caz, which the
storage gain below multiplies. With the summer's reset at 13 h and the sets
still sampling until 14 h, the output's swing to VCM kicked the sets of that
phase and moved the gain by -0.8 % at slow_cold, -40 C and +0.3 % at
fast_hot, so the sets now freeze at 13 h, together with the reset. The step
bench's clock now rests from 11 h to 12 h of each paused phase, before the
hold and the reset, so that its reference is still the phase's own settled
output.

**Storage gain.** Every set that a held sample dumps sits on the summing
node while the error frozen on Caz holds it off VCM, so each one absorbs
Cs times that error. Four sets do so now, where two Cs did, so the error
reaches the held output 1 + 4*Cs/Cf = 9 times instead of 5 (ideal deck,
tests/cases/storage_gain.sp). Holding the auto-zero and sense charges on
separate capacitors brings this with it.

**Noise.** The sense sets, the auto-zero sets, the dump (summer in
transfer with two sets, counted at the phi1 sets' opening and at the hold)
and the storage are each run with .noise. The configurations do not depend
on the edges above, so these runs hold for the design:

| part, uV^2 | fast_hot | slow_cold, 125 C | typical |
|---|---|---|---|
| sense sets | 1147 | 892 | 733 |
| auto-zero sets | 923 | 732 | 574 |
| dump | 148 | 146 | 104 |
| summer storage (gain 9) | 1189 | 798 | 719 |
| DDA flicker correlation | -21 | -23 | -15 |
| total, uVrms | **58.2** | 50.4 | 46.0 |

The live transfer read 50.8 uVrms at fast_hot (sense 1439, auto-zero 787,
storage 376). The sense term drops by only a fifth, because at fast_hot
the poly is low and the switches are strong, so the band limit sized at ss,
125 C is wide there: the set's time constant is 28.0 ns at ss, 125 C and
14.4 ns at ff, 1.98 V, 125 C (sampler deck with ideal sources, outside
signoff). A top-plate switch three times wider, with the poly lengthened to
keep 28 ns at ss, would give about 15 ns at fast_hot, too little to matter.
The storage term alone grows by about 810 uV^2.
The held transfer as built misses the noise row by more than the live
transfer does. A larger Miller capacitor in the DDA (a layout change, not
made) would narrow the DDA's share of the sense and auto-zero terms only,
since the band limit already uses the phase at ss, 125 C, and would leave
the storage term, about three quarters of the 1,600 uV^2 that the row
allows.

**Other rows on the design.**

| bench | corner | figure | CPU (s) |
|---|---|---|---|
| step | typical | gain 39.99, error_pct 0.038, settle_mv 0.076, idd_ma 1.342 | 34 |
| step | fast_hot, 125 C and -40 C | gain 40.01 and 39.95, settle_mv 0.047 and 0.002 | 36, 37 |
| step | slow_cold, -40 C and 125 C | gain 39.78 and 39.82, error_pct 0.72 and 0.48, settle_mv 0.32 and 1.01 | 38, 34 |
| offset, samples 1 and 2 | fast_hot | 4.92 and 4.56 uV | 23, 23 |
| offset, samples 1 and 2 | slow_cold, 125 C | 28.3 and 11.1 uV | 21, 21 |
| ripple_pair, samples 1 and 2 | fast_hot | 6.93 and 9.26 uV | 54, 54 |
| ripple_pair, samples 1 and 2 | slow_cold, 125 C | 27.9 and 20.1 uV | 47, 47 |
| sine | typical | error_pct 1.78 | 80 |
| startup | typical | first error 0.22 %, current 0.0005 % | 71 |
| model | typical | model_gain 0.51 %, sndr 49.6 dB, model's own gain 39.78 | 58 |
| offset, ripple_pair, ripple_sweep, ripple | typical, no mismatch | 1.21, 5.75, 5.77 (worst at 19.5 ns) and 0.45 uV | 20, 50, 177, 27 |
| noise | typical | 46.0 uVrms | 14 |
| dda_loop, summer_loop, cm_loop | typical | 78.6, 83.5, 81.0 and 71.3 deg | about 5 each |
| sequencer, flow | | 0 failures; 0 violations, slack 0.841 and 0.231 ns | |

Run on the design's earlier edges (reset from 14 h, hold at 13 h), and not
repeated: psrr 86.3 dB worst of 20 samples at typical (2,765 s in all), and
the loops at fast_hot, whose configurations the edges do not move (dda_pm
75.0, summer_pm 69.6, dda_cm_pm 70.3, summer_cm_pm 60.0 deg).

The model's PSRR reads 214 dB, because channel A's sense set and B's
auto-zero set freeze at the same instant, as do A's auto-zero set and B's
sense set, so equal supply couplings of the two DDAs cancel in a held
sample; only their mismatch remains, which the model leaves out. A 32 MHz
ripple likewise stands at the same point of its period in every set, 16 h
apart.

## Seeded transient check of the bypass weighting

The noise bench counts the auto-zero sample as the slow state's variance
plus the share exp(-2*8h/tau_slow) of the fast state's excess, which .noise
alone cannot confirm. `make noise-check` (benches/noise_check.sp,
corspin/noise_check.py) checks that weighting once in a transient. It runs
the extracted DDA with one sampler in the auto-zero configuration, azb closed
from 1 h to 14 h of each 16 h cycle and the bypass closed from 1 h to 6 h, and
drives the DDA's inputs with two seeded trrandom sources whose difference
carries 14 nV/rtHz. That is the input-referred density of the noise bench's
auto-zero run at fast_hot between 1 and 10 MHz (622d5d6). Each draw is held
for 1.7 ns, which does not divide the 250 ns cycle, so the readings fall at
every phase of the held source, and the prediction shapes the density by the
hold's sinc^2. The same deck's AC transfers from the injected difference to
the Cs voltage, bypass closed and open, give the estimate with the noise
bench's functions, and the spread of the Cs voltage 1 h after azb opens is
compared with it. The deck runs three times, with the bypass scheduled, held
open and held closed.

The runs were made at f8838aa, at fast_hot, 500 cycles a run with the first
four left out (496 frozen samples), on one seed shared by the three runs.
They took 173.9, 173.0 and 177.5 s of CPU, 524 s in all. The slow state's
noise time constant is 67.1 ns (the noise bench reads 67.2 ns at fast_hot
at 622d5d6), which leaves a fast share of 0.0242 at the freeze. The ratio is
the measured variance over the estimate, and its error is that of a variance
over 496 normal samples. The freeze ratio compares the frozen spread with
the spread of Cs 1 h before the freeze in the same cycles.

| bypass | estimate at Cs | frozen spread | ratio | freeze ratio |
|---|---|---|---|---|
| scheduled, 1 h to 6 h | 280.0 uVrms | 271.8 uVrms | 0.942 ± 0.060 | 0.903 ± 0.031 |
| held open | 270.7 uVrms | 262.8 uVrms | 0.942 ± 0.060 | 0.931 ± 0.033 |
| held closed | 533.8 uVrms | 519.8 uVrms | 0.948 ± 0.060 | 1.040 ± 0.083 |

All three ratios lie within one standard error of 1, so the weighting holds
at both ends and in the schedule. Because the share at the freeze is small,
the scheduled estimate is only 7 % above the slow state's in variance, about
what the statistics resolve, so the frozen ratio alone does not separate the
share from zero. The scheduled run therefore also reads the Cs voltage while
azb is still closed, at fixed delays after the bypass opens, where the share
is large. The estimate follows the decay there within two standard errors.

| delay after the bypass opens | 1 ns before | 1 h | 2 h | 4 h | 7 h |
|---|---|---|---|---|---|
| fast share | 1 | 0.628 | 0.394 | 0.155 | 0.038 |
| ratio (each to about 6 %) | 1.002 | 1.116 | 1.050 | 1.007 | 1.004 |

The three frozen ratios sit close together because the runs share their
draws. The freeze ratio shows that part of their common 6 % shortfall is the
freeze itself. With the slow state, the frozen spread is 7 to 10 % below the
spread of Cs just before it, at two to three standard errors. A capacitance
on the bottom plate keeps a share of the charge that follows the DDA's
output, and that share is what the transient removes from the frozen value.
An AC current into the bottom plate with azb open (a scratch deck on the
check's netlist at fast_hot, not kept) saw 905 fF, against 884 fF for Cs
alone, so about 21 fF. With that capacitance the same AC transfers
predict a freeze ratio of about 0.95. That is within 1.5 standard errors of
both slow-state runs, so it can account for the effect, although these
statistics cannot rule out a further cause. The noise
bench counts the Cs voltage as it stands before the freeze, so its auto-zero
term errs high, by about 5 % of its variance at fast_hot. This check does
not follow what the bottom plate's own charge then gives the summer.

The check injects the DDA's input noise only. The poly, switch and bias
noise that .noise finds in the sampler go through other transfers and are
not checked here. It ran at one corner and on one seed, and for channel A's
schedule alone.

## Compensation switched inside the phase

This way was built on a branch of its own (miller, at 7fa6763, from
751360a), drawn and extracted there, and it was not merged: it took the
noise at fast_hot only to 46.75 uVrms, added a systematic offset through
its switch's kick, and made each chain run about a tenth slower, which CI's
CPU budget cannot take. The section below is that branch's record.

The DDA now carries a second compensation capacitor, switched in shortly
before each of its samples freezes, so that the noise frozen in the sample
sees a slower DDA than the one that settles the phase's step. Two 19.4 um
MIM units a side (CSPA, CSPB and CSNA, CSNB, together as large as CCP) run
from each output to its fold node through a PMOS switch, and a PMOS ties the
two free plates together while the DDA is fast. The sequencer's new outputs
slow_a and slow_b drive them: channel A goes slow at 12 h of its auto-zero
phases and 13 h of its sense phases, 2 h before azb_a and xfer_a open, and
channel B at 13 h of every phase, 1 h before azb_b opens and before the
hold. The noise bench runs .noise with the capacitor in and out, and counts
each sample as the slow state plus the fast state's excess times
exp(-2*dt/tau_slow), with tau_slow from the slow state's own noise bandwidth
in that configuration.

**On the Miller node the switch-in kick followed the signal.** The first
prototype switched the capacitor onto zp, with the free plates tied while
fast. A tied plate comes back at the common level of zp and zn, so at the
switch it is off by half of zp's differential swing, which the output stage
makes large because the feedback divider loads it. A scratch deck of the DDA
alone (ss, 1.62 V, 125 C, 20 mV in) lost 8.5 % of its 200 mV output 31 ns
after the switch, and the step bench at fast_hot on the schematic read a
gain of 36.74 and settle_mv of 25.8 mV. On the fold nodes, which carry
almost no differential voltage, the same deck lost 0.01 %, and the gain came
back to 40.04.

**Channel B could not go slow 2 h before its freeze.** The settling row
reads channel B's output at 12.8 h, and with slow_b at 12 h the step bench
read 1.675 mV at slow_cold 125 C on the schematic, 0.4 mV of it from the
capacitor slowing the last of the settling. slow_b now rises at 13 h, with 1
h to each of B's freezing instants.

**A larger capacitor rang the fast state through its load.** While fast, the
tied plates load each output with the whole switched capacitor. On the
schematic at fast_hot, 1.5, 2, 3 and 4.5 times CCP gave 47.0, 46.4, 45.6 and
45.1 uVrms, with the fast state's phase margin falling from 64.0 to 61.3,
57.6 and 54.5 degrees, and 2 times read 2.85 mV of settling at slow_cold 125
C. At 1.5 times the extraction read 2.87 mV there (step), and zero resistors
of 75 um instead of 52 um brought it to 1.21 mV, but the model bench then
failed at fast_hot: the DDA's 200 mV step overshot by 29 mV and the model's
400 mV step by 102 mV, where one exponential must fit within 5 %. A weak tie
(a 4 or 8 um long PMOS) lightened the load but left the plates apart after
each phase's step: settle_mv 3.4 mV and a gain of 38.8 at slow_cold 125 C.
The capacitor was cut to 1 times CCP with a hard tie. With zero resistors of
85 um the model's fit still failed at typical and slow_cold (the 400 mV step
overshot by 81 mV), and 95 um (about 5.5 kohm) is the shortest that holds it
at all three corners. Settling at slow_cold 125 C then reads 1.43 mV, 0.07
mV inside the row, against 1.29 mV at 85 um. The noise estimate moved by 0.4
uVrms from the 1.5 times design (46.32 to 46.75 at fast_hot), and the fast
state's phase margin is 73.4 degrees at fast_hot (dda_loop, extraction).

**The kit draws MIM capacitors up to 30 um a side.** A 33.7 um cell came out
30 x 30 um and failed LVS, so each side has two units.

**The switch's kick leaves a systematic offset on the extraction.** With no
mismatch the offset bench at fast_hot reads 17.8 uV on the extraction at
c2de2f6, against 1.3 uV before the change (751360a) and 2.5 uV with the
capacitor drawn but never switched in (1.5 times CCP). The layout couples
the edges of slow and fast unequally into msp and msn (4.1 against 1.2 fF
from slow, 4.0 against 6.4 fF from fast, in the layout of 9d3689c), so the
switch kicks the DDA's output differentially by about 2 mV, and the kick
decays with different time constants in the auto-zero and sense
configurations. Moving the inverter's NMOS away from MKNN took fast's
coupling to o1n from 2.3 to 0.08 fF and the offset from 32.2 to 23.9 uV (1.5
times). Two other placements of the switches made the kick larger (2.8 and
4.6 mV), and they were not kept.

**Settling at slow_cold -40 C is not measured.** The step bench's check that
the output has stopped at the end of its pause fails, 0.107 mV over the last
100 ns against 0.1 mV (c2de2f6). The tail, about 130 ns long, is the chain's
own: the schematic with a 1 um capacitor moves 0.095 mV there. Read by hand,
the error 200 ns after the phase edge is 0.98 mV.

**The noise row stays unmet.** On the extraction at c2de2f6 the noise bench
reads 46.75 uVrms at fast_hot (slow state alone 45.35, fast state alone
50.32; tau_slow 30.3 ns in sense and 40.5 ns in auto-zero, which leave 24 %
and 34 % of the fast state's excess) and 43.25 uVrms at slow_cold 125 C. The
switch can go in only 1 or 2 h before a freeze, and a capacitor large enough
to matter rings the fast state.

**The seeded transient check agrees with the weighting at 2 h.** The deck
benches/noise_check.sp runs the extracted DDA at fast_hot for 595 cycles of
16 h, fast to 13 h and slow to the end, with two seeded trrandom sources of
12.7 nV/rtHz together at its inputs (make noise-check, outside CI). The held
spread over the estimate from the same deck's AC transfers, as the noise
bench weights it, was 0.95 just before the switch, 1.10 at 1 h, 1.00 at 2 h
and 1.03 at 3 h, each within 0.058 (one sigma of a variance over 595
samples). The 1 h figure is 1.8 sigma high, so for channel B's samples,
which freeze 1 h after the switch, the estimate may give about 9 % less
variance than the transient. The run used the DDA of c2de2f6 and took 201 s
of CPU.

## Auto-zero bypass on top of the switched compensation

This combination was built on a branch of its own (bypass, at ebd4934,
from the miller branch's 8596c35 with the wider switches), and it was not
merged. The product carries the bypass without the switched compensation
(next section). The section below is that branch's record.

The poly bypass of the sampler went from its prototype patch into the
product. Each sampler has a bypass port, and the sequencer drives it through
two new outputs, bypass_a and bypass_b, each through a buf_2 on VDD. They
close with azb at 1 h of each channel's auto-zero phase, open at 6 h, and
follow azb in reset. The auto-zero poly is three times the old one (about
63 kohm; the model fits 67.8 kohm from its step at typical), and the sense
and auto-zero switches stay at twice the old width. The noise bench holds
the bypass open in its auto-zero configuration, and the injection deck now
opens the bypass 8 h before azb, as at 6 h and 14 h. With the DDA's
capacitor switched in at 12 h and 13 h as before, the noise bench reads
43.00 uVrms at fast_hot (47.0 without the bypass), and the step bench at
slow_cold, 125 C reads a gain of 39.963, an error of 0.467 % and 1.289 mV of
settling (noise and step on 8fbb997, 13.6 and 33.3 CPU s).

**The capacitor 4 h before every freeze, not kept.** Switching slow_a at
10 h in A's auto-zero phases and at 11 h in its sense phases, slow_b at
10 h in both, with xfer_a from 4 h and store to 3 h, fails the settling row
at slow_cold, 125 C: 3.64 mV against 1.5 (gain 40.504, error 1.436 %,
36.0 CPU s). The switch kicks each sensing DDA's output by 2 to 3.6 mV, and
in the slow state this decays with roughly 85 ns, so it is still there at
12.8 h, where the row reads the output. At -40 C the step bench refused its
stillness check with the 400 ns pause (0.107 mV over the last 100 ns). The
noise bench's estimate for this schedule, read from the fast_hot run below
with all four delays at 4 h, is 41.99 uVrms.

**Sense phases back at 13 h, xfer_a from 4 h, not kept.** With only the
auto-zero phases switched at 10 h, the settling at slow_cold, 125 C comes
back to 0.743 mV, but the earlier transfer and shorter storage raise the
gain to 40.445 and the error to 1.364 % (35.4 CPU s). At -40 C, with a
600 ns pause, the gain reads 40.344, the error 1.265 % and the settling
0.909 mV. With xfer_a at 5 h and store to 4 h as before, the same slow
schedule reads 39.964, 0.373 % and 1.352 mV at 125 C, so the transfer stays
where it was. Moving it earlier only helped while channel A turned slow at
11 h in its sense phases.

**Kept: the capacitor 4 h before each auto-zero sample.** Both DDAs turn
slow at 10 h of their auto-zero phases, 4 h before azb opens, and at 13 h of
their sense phases as before (2 h before xfer_a opens, 1 h before the hold).
The fast state's share in the auto-zero sample falls from 0.55 to 0.19 at
fast_hot, which is worth only 0.15 uVrms (43.00 to 42.85), since the sense
share of 0.23 carries most of the excess. The step bench's pause is 600 ns
now, because at slow_cold, -40 C the output still moved 0.105 mV over the
last 100 ns of a 400 ns pause.

**Two benches that the DDA's slow port had broken.** cm_loop instantiated
the DDA without its slow port, and ngspice stopped with "Too few parameters
for subcircuit type dda". Its DDA loops now run in the fast and in the slow
state, and the worst of the four margins is read. The model's DDA block run
stepped the DDA from +20 to -20 mV, a 0.4 V output step that slews in the
fast state, so the fit refused it as no exponential, on 789fd1c as well.
The step now returns to VCM, as from sense to auto-zero, and the model's
gain comes out within 0.07 to 0.50 % of the chain's. The model's single
auto-zero lag, fitted with the bypass open, needed no second stage.

**The bypass costs offset, not yet fixed.** Over 20 samples at typical the
offset bench reads a mean of 80.8 uV and 118.8 uV at worst as kept, with 19
samples over the 50 uV stretch bound, against a mean of 33.7 uV, 76.8 uV at
worst and 4 over on 789fd1c. The spread is the same (21.3 and 21.3 uV), so
the shift is systematic. The bypass devices and the two drivers redraw the
mismatch, so the variants below keep those devices and change one thing at
a time. Held open with the poly as before, they read a mean of 32.0 uV
(4 over) with the capacitor switched at 12 h and 13 h, and 70.3 uV (19 over)
with it at 10 h in auto-zero. Samples 1 and 2 of the same draw read 53.8 and
20.6 uV held open with the old schedule, 114.8 and 71.3 uV with the bypass
working, the poly at three times and the old schedule, 108.6 and 66.0 uV as
kept, and 136.1 and 75.7 uV with the capacitor switched at 4 h of auto-zero,
while the bypass is still closed. So the working bypass with its larger poly
costs some 50 uV at typical. The switch at 10 h costs some 38 uV with the
bypass held open, but with the bypass working it takes 6 uV off samples 1
and 2, and earlier still it adds 10 to 20 uV. The mechanism was not found
here. The prototype on 751360a, before the DDA's second capacitor, showed no
such cost over 20 samples, so the two probably interact in the auto-zero
sample.

| bench | corner | figures (6477764; cm_loop and model 45146cb) | CPU s |
|---|---|---|---|
| noise | typical | 34.66 uVrms: sense 27.81, auto-zero 14.60, summer storage 15.16; fast shares 0.23 and 0.24 | 14.9 |
| noise | slow_cold | 29.52 uVrms: sense 24.79, auto-zero 11.83, summer storage 11.38; fast shares 0.24 and 0.30 | 37.5 |
| noise | fast_hot | 42.85 uVrms: sense 33.43, auto-zero 19.06, summer storage 19.40; slow state alone 41.85 | 13.7 |
| step | typical | gain 40.018, error 0.511 %, settling 0.411 mV, 1.3430 mA | 37.8 |
| step | slow_cold, -40 C | gain 40.053, error 0.495 %, settling 0.979 mV | 35.5 |
| step | slow_cold, 125 C | gain 39.964, error 0.373 %, settling 1.352 mV | 35.8 |
| step | fast_hot | gain 40.013, error 0.561 %, settling 0.246 mV, 1.3928 mA | 38.5 |
| offset | typical | samples 1 and 2: 108.6 and 66.0 uV | 20.4, 20.6 |
| offset | typical, 20 samples | mean 80.8 uV, worst 118.8 uV, 19 over 50 uV | 20.6 to 25.9 each |
| offset | slow_cold | samples 1 and 2: 92.2 and 27.8 uV | 20.5, 21.4 |
| ripple_pair | slow_cold | samples 1 and 2: 115.0 and 31.8 uV | 51.2, 54.8 |
| cm_loop | typical, slow_cold, fast_hot | DDA 87.1, 92.6 and 73.6 deg; summer 71.6, 84.0 and 60.3 deg | 5.4, 10.8, 5.5 |
| summer_loop | typical, slow_cold, fast_hot | 83.6, 92.9 and 69.5 deg | 1.5, 1.7, 0.5 |
| model | typical | gain error 0.29 %, SNDR 51.98 dB | 64.2 |
| model | slow_cold, fast_hot | gain error 0.07 and 0.50 %, SNDR 53.31 and 50.17 dB | 86.3, 69.9 |
| startup | typical | first sample off by 0.258 %, current 1.3431 mA | 85.1 |
| sequencer | | 0 failures, 0 unknown outputs, 0 reset-level errors | |

With the longer pause each step run costs about 36 to 46 CPU s. The phase
swap fault, regenerated against this sequencer, makes the sequencer bench
count 3,640 failures.

## The auto-zero bypass in the product

Neither way of freezing the sensing DDA's noise at a lower bandwidth was
kept, for the reasons in the three sections above. The product takes the
two levers that bind no other row: the wider sense and auto-zero switches,
and the auto-zero poly at three times (about 63 kohm) with its bypass,
driven by two new sequencer outputs, bypass_a and bypass_b (1 h to 6 h of
each channel's auto-zero phase, at azb's level in reset). The noise bench
now also runs the auto-zero configuration with the bypass closed and counts
the sample as slow + share * (fast - slow), with share = exp(-2*dt/tau_slow),
dt = 8 h and tau_slow from the slow state's own transfer; the seeded
transient check above agrees with it.

Figures of the design (`signoff sim`, one bench at one corner, the circuits
of 622d5d6, which 977b151 carries unchanged):

| bench, corner | figure |
|---|---|
| noise, fast_hot | 46.46 uVrms (sense 1,386 uV^2, auto-zero 417, storage 376); share 0.024, tau_slow 67.2 ns |
| step, slow_cold at 125 C and -40 C | settle_mv 0.999 and 0.890, gain 39.96 and 40.11 |
| step, typical | gain 40.049, error 0.146 %, idd_ma 1.3405 |
| step, typical, 20 mismatch samples (at 5553476) | idd_ma 1.285 to 1.370, gain 39.71 to 40.44 |
| offset, typical, 20 samples | worst 55.2 uV (sample 13), 3 samples over the 50 uV stretch bound |
| ripple_pair, slow_cold, samples 1 and 2 | 56.9 and 18.7 uV (before the ripple decks moved to KLU) |
| model, typical | model_gain 0.23 %, sndr 51.3 dB, own gain 40.15 |
| cm_loop and summer_loop, typical | dda_cm_pm 76.1, summer_cm_pm 71.6, summer_pm 83.6 deg |
| startup, typical | first error 0.16 %, current 0.0001 % |
| tgate_ron, slow_cold | 0.573 kohm, bias drop 27.7 mV |
| flow | 0 violations, slack 0.815 and 0.223 ns, 103.7 uW (57.6 uA at 1.8 V) |

The offset's worst sample at typical rose from 34.7 to 55.2 uV because the
new devices move every later device's mismatch draw: with the bypass
devices in place but held open and today's poly, the same 20 samples read
55.4 uV at worst (section "Switch widths and the auto-zero band limit"),
so the distribution is the same and the seeds fall differently. The
sequencer's flow power grew from 87.4 to 103.7 uW with its two outputs, and
with it the supply current at typical is 1.398 mA against 1.4, while the
20 mismatch samples spread the transistors' share over 85 uA.

**Noise by source.** Split by device at fast_hot from the same run, in
uV^2 at the input: the DDAs' input pairs 645, the summer 458 (its storage
376), the plate 258, the DDAs' dividers 250, fold sources 211 and sinks 150,
the switches 74, the samplers 58, the rest 66, together 2,158 (46.5 uVrms)
against the 1,600 that the row allows. The sense samples hold 1,386 of it,
frozen at an 11.5 MHz noise bandwidth that the settling row sets while the
summer follows the sensing DDA. Taking the missing 558 uV^2 from them needs
that bandwidth near 7 MHz, which the settling row forbids in this timing,
and the held transfer that frees it multiplies the storage term by 9/5.
Taking it from the DDAs' pairs, fold sources and sinks (1,006 uV^2, near
their weak-inversion limit) needs about 2.2 times their current, some
0.8 mA for the two DDAs, where 2 uA is left under the 1.4 mA limit.

**psrr keeps the default time-step tolerance.** With the tone doubled to
100 mV, so that the held tone stands further above the simulator's own
error, xtrtol=7 read 96.76, 87.41 and 78.52 dB on samples 1 to 3 at typical
against 98.16, 97.30 and 96.48 dB at reltol = 1e-4 (about 70 s against
240 s a run). The worst of 20 samples at xtrtol=7 was 78.25 dB, an error of
the tolerance, not of the circuit, so the deck is unchanged.

**A later reset release saves no CPU.** Releasing reset 1 us later let
pair 2 settle at slow_cold (46.08 and 0.49 uV on samples 1 and 2, against
46.05 and 0.46 at pair 4), but the run with the clock at rest cost about as
much CPU a microsecond as with it running (24.5 s for a 4.08 us run). A
0.1 us supply ramp with phi1 at 0.18 us was tried as well; pair 2 was still
47 uV off at slow_cold, and the CPU did not fall, because the first 0.5 us
had cost little. Neither was kept.

**The ripple decks run on KLU.** The supply with its ripple is now one
behavioural source of time, as in the psrr deck, each edge a sine clipped
at ten times the amplitude so that it crosses in 1 ns. KLU then runs
without the Newton iterations that a pulse source in series with the ramp
cost it. A tenth of the ripple rows' margin is 14 uV or more.

| bench, corner | pulse sources, default solver | one source, KLU | CPU s |
|---|---|---|---|
| ripple, slow_cold | 3.62 uV | 3.73 uV | 23.7 to 17.4 |
| ripple_pair, slow_cold, samples 1 and 2 | 56.89 and 18.71 uV | 55.91 and 22.05 uV | 45.9 to 29.3 |
| ripple_sweep, slow_cold, samples 1 and 2 | 60.97 uV on sample 1 (CI of 36927f0) | 55.76 and 29.64 uV | 141.6 to 85.4 |

**CPU of the design.** Against 751360a the offset run at typical takes
4,839 time points instead of 4,780, and a ripple_pair run at typical took
46.0 against 44.8 s of CPU with both run side by side.

**CI's CPU after the bypass.** The clean-clone CI run of 042260a passed
(SIGNOFF OPEN, noise on the pending list) but its simulations added up to
7,196 s of CPU, over the 6,000 s that one run may take: psrr 2,606,
offset 1,204, ripple_pair 1,184, ripple_sweep 744, startup 292, model 239
and its fault 265, step 198 and its fault 120. The design adds about 3 %
(side by side above), and the rest is this machine: an offset run at
typical took 20 s alone here, where the same run took 15.7 s in the CI run
of 36927f0. Three changes followed.

- psrr reads nine held samples from pair 2 to pair 10, 0.4 of the tone's
  period, and fits the mean and the tone without a drift term, so its run
  stops at 6.08 us instead of 11.58 us. Refitted this way, the 20 runs of
  that CI run give a worst of 85.4 dB against 85.1 dB from twenty samples
  with a drift term; single samples above 95 dB, where the simulator's own
  error sets the figure, moved by up to 11 dB. A psrr run at typical then
  took 84 to 91 s against 125 to 138 s.
- The start-up deck runs at xtrtol=7: 49.5 s against 61.9 s at typical,
  with the first sample's error 0.224 % against 0.161 % (limit 3 %) and the
  current 0.001 % against 0.0001 % (limit 5 %).
- The model's transistor chain runs at xtrtol=7, as the step bench does:
  27.7 s against 38.4 s at typical, with its gain 40.049 against 40.056 V/V
  and the model's gain error 0.24 % against 0.23 % (limit 2 %).

Tried and not kept: psrr at xtrtol=2 or 3 with a 100 mV tone (125 to
167 s a run, no faster), at reltol = 1e-4 with xtrtol=7 (about 160 s),
the offset deck at xtrtol=15 and 30 (more CPU, and the residual moved by
up to 15 uV), and the offset deck with a 5 ns time step (more CPU, and the
residual moved from 54.7 to 37.3 uV).

## DDA common-mode feedback without range at slow_cold

**Fault.** At ss, 1.62 V, -40 C the DDA's CMFB gate vbcm sat at 0.29 to
0.32 V: the CM diode MPD1 needs 1.32 V of gate drive there (PMOS threshold
1.09 V, overdrive 0.22 V), while the CM amplifier's sources sit at 0.18 V,
0.63 V below VCM. When the output CM rose, MC1's source climbed into vbcm
and the 50 kohm degeneration could steer only about 2 uA more into the CM
diode, so the CM share could add only a few uA. With mismatch, a channel
could run to VDD and, in one draw, stay there: the feedback pair's tail,
close to triode at 0.24 V, draws more as the output CM rises.

**Shown by.** The cm_range bench (twelve channel amplifiers in auto-zero,
an equal current pulled from both fold nodes of each DDA, ramped to 60 uA
and back). On the DDA extraction of b66c8f0, two fixed-seed samples a
corner: the output CM left VCM by 400 mV at 9.75 to 10.95 uA at slow_cold
(`signoff sim ... cm_range --corner slow_cold --samples 2`), 23.2 to 24.4 uA
at typical and 44.2 to 45.5 uA at fast_hot (the same runs by hand). With
only 0.6 us to recover, one slow_cold DDA was still near VDD when the run
ended; with 2.5 us all came back.

**Tried, on the schematic, by hand** (pulled current at which a DDA at
slow_cold loses its outputs, CM loop phase margin at fast_hot):

| change | lost at | CM PM fast_hot | why not kept |
|---|---|---|---|
| lvt fold cascodes MKPP, MKPN, MPD1C | 12 uA | | vbcm stays at 0.30 V; one mismatch draw latched at 0.81 V |
| degeneration 5 times lower (L 9) | 30 uA | 18 deg | CM loop unstable |
| CM diode and share 2 and 4 times wider | 18 uA | | less CM gain, vbcm up only 0.08 V |
| fixed fold sources on vbcm through poly | 36 uA | | the CM diode's mismatch then moves both shares |
| lvt CM diode and share, old cascode | none to 60 uA | 69.6 deg | output CM 126 mV low at fast_hot: the 27/1 cascode left the diode 70 mV less Vds than the share, both in triode |
| lvt cascodes as well | | 58.4 deg | DDA gain 54 to 56 dB |

**Kept.** MPD1, MPCP and MPCN are pfet_01v8_lvt at their old sizes, which
lifts vbcm to 0.75 V at slow_cold; MPD1C is drawn as MKPP (96/1 at the same
current), so the diode sits at the fold node's voltage; RDEG is 34 kohm
(L 30). That left the CM share at the edge of triode: the DDA's gain fell by
about 5 dB at every corner and settling at slow_cold, 125 C rose from 1.00
to 1.42 mV. RBP at L 40 instead of 32 lowers the cascode gate by about
0.1 V and gives the fold sources that headroom back (at L 48 the CM loop
fell to 41.7 degrees at fast_hot on the extraction). CDEG at 16 um square
instead of 8 brings the CM loop back to 60.2 degrees at fast_hot on the
extraction.

**After, on the extraction** (signoff sim, three samples a corner for
cm_range): the CMFB supplies 35.9 uA at slow_cold, 39.5 at typical and
44.9 at fast_hot before the output CM leaves VCM by 400 mV, and every DDA
returns within 0.2 mV once the current is gone; settling at slow_cold, 125 C
1.27 mV; noise at fast_hot 45.4 uVrms. The CI run's figures are in the
README.

## CI's CPU over its budget on a loaded machine

**Fault.** Six clean-clone CI runs of the same design that ran whole
(d3e577c, 0589278, 70861c0, 7946d98, 45c16f6, 143c801) added up to 6,965,
5,437, 5,682, 6,231, 5,692 and 7,152 s of simulation CPU against the 6,000 s
that one run may take.

**Cause.** This machine's load, not the circuits: the offset runs averaged
27.7, 21.0, 21.8, 27.3, 23.3 and 30.3 s, the same time points in each, and eight
offset runs side by side took 19.3 to 24.6 s between the first two CI runs.
Alone, the offset run at typical took the same time on the DDA before and
after the CMFB change (about 18 to 20 s, 4,839 and 4,846 time points).

**Fix.** None yet. cm_range was shortened from 4 to 2.5 us (about 85 s);
what is left is in rows whose sample counts and run lengths set their
figures, and psrr keeps its tolerance by the project's rule. The budget is
on signoff/pending as ci:cpu.

## The model's chain run without its sequencer

**Fault.** In CI runs from a clone under /tmp/tmp.XXXX/ the model bench's
transistor chain stopped at its first time step and took no CPU. Its log
said "mismatched XSPICE/co-simulator input counts: 2/0": d_cosim had loaded
no module, so the sequencer had no ports. A stopped run started once more
ran to its end without the sequencer and failed its track check.

**Cause.** ngspice's Icarus bridge loads nothing from a sim_args path with a
dot in a folder's name, and the model bench pointed its chain at
$ROOT/build/rtl/spin_sequencer.vvp. signoff's own decks load a copy beside
the deck and did not stall. The CI runs from /work/ci/corspin had no dot.

**Fix.** corspin/model.py copies the compiled sequencer beside its chain
deck as spin_sequencer_vvp and loads it by that name; from a folder with a
dot it gave the CI run's chain gain at typical (39.978 V/V). A watchdog that
restarted stalled runs was tried first and reverted, because it treated the
symptom.
