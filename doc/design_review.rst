Design review of the front-end plan
===================================

The plan was read against the specification before design work started, by
reviewers who worked concrete cases through it. Each row below is one
finding, the fix that the design carries, and the bench or test that shows
it. Runs are named by bench and corner; their figures are in the README's
results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mid-rail switches at 0.81 V are subthreshold at slow_cold with plain
       thin-oxide devices (56 kohm at W/L = 10), so sense settling and plate
       noise fail.
     - serious
     - Every mid-rail switch is built around nfet_01v8_lvt with an lvt PMOS
       beside it; the bias switches are wide lvt gates.
     - ``tgate_ron`` at slow_cold, rows sense_switch_ron and
       bias_switch_drop; ``step`` settling row
   * - R2
     - An ADC track window of 8 h to 16 h kicks the summer late in the phase
       and leaves it with too little margin from 15 h to 16 h.
     - serious
     - The ADC tracks from 1 h to 14 h of phi2 and phi4 and holds before
       xfer_b opens.
     - ``step`` settling row; ``summer_loop`` transfer configuration with
       the ADC load
   * - R3
     - Loops of 8 and 10 MHz at 60 degrees do not settle at ss, 1.62 V,
       125 C with cap high.
     - serious
     - Both loops are designed for 70 degrees with 8 and 10 MHz as minimums
       at the slow, hot corner.
     - ``step`` settling row at slow_cold, -40 C and 125 C; ``dda_loop``,
       ``summer_loop``
   * - R4
     - A two-half-period reset leaves 5 to 9 % of the previous output on
       Caz, a memory of the previous sample.
     - serious
     - clr from 0 h to 2 h, store from 0 h to 4 h, xfer_a from 5 h.
     - ``step`` toggles the plate so that every sample follows an opposite
       one (gain, function_corners); ``summer_loop`` storage configuration
   * - R5
     - The noise budget fails at fast_hot once both sampler events and the
       summer's reset noise are counted.
     - serious
     - Budget totalled at fast_hot, azb path band-limited by a series poly
       resistor, Caz = 2 pF.
     - ``noise`` at every corner (fast_hot binding)
   * - R6
     - Samples compared with 40*VH at the hold are wrong by 9 to 10 % on the
       100 kHz sine and 100 % on a step at a phi2 edge.
     - serious
     - Each sample is compared with 40 times the mean of VH at xfer_a
       opening and at the hold.
     - ``tests/test_measure.py`` (sine and phi2-edge cases with worked
       answers)
   * - M1
     - res_high_po mismatch is larger than assumed, so the channel gain
       mismatch leaves 70 to 110 uV of plate offset.
     - minor
     - Divider units 5.73 um wide, tails in common centroid.
     - ``offset`` and offset_stretch, 20 samples at every corner
   * - M2
     - The R1 short moves no figure of a model fitted from the faulty DDA.
     - minor
     - The model prints its own gain under a project row; a second fault
       entry aims at it.
     - ``model`` at every corner, project row model_own_gain; fault
       dda_r1_short_model (the R1 short gives a model gain of 35.96 at
       typical)
   * - M3
     - Break-before-make without exceptions leaves the plate bias with no
       path at each phase edge.
     - minor
     - Bias gates switch on the edge, and a sense gate opens on the edge
       where its contact becomes a bias contact.
     - ``sequencer`` (tb/sequencer_tb.sv), row sequencer_bench: 747
       break-before-make checks on 27 pairs of switches, with exactly these
       two exceptions
   * - S1
     - Without mismatch the ripple bench hides the main ripple path.
     - serious
     - PMOS bias lines follow VDD and sources are cascoded. The ripple is
       also run on ten fixed-seed mismatch samples at every corner.
     - ``ripple_pair``, row ripple_mismatch, every corner
   * - S2
     - Ripple is tried at one delay against the clock only.
     - serious
     - The ripple delay is stepped over one clock period in h/4 steps.
     - ``ripple_sweep``, row ripple_phase, two fixed-seed samples at every
       corner (``tests/test_chain.py`` checks the measured delay steps)
   * - S3
     - The converter cannot tell which phases hold a valid output.
     - serious
     - The sequencer drives track, which leaves the front end through a kit
       buffer and clocks the bench's ADC model.
     - every chain bench: the measurement fails unless track falls at 14 h
       of phi2 and phi4 and nowhere else (``tests/test_chain.py``)
   * - S4
     - settle_mv against the output at 15 h reads a slow error several
       times low.
     - serious
     - The step bench pauses the clock at 13 h of each phase of its last
       cycle for 400 ns, and the plate with it; settle_mv compares with the
       end of the pause and fails if the output still moves.
     - ``step`` settling row; ``tests/test_measure.py``
   * - F1
     - The DDA's first cut did not bias: closed on its own divider at tt its
       outputs sat at 13 mV and its gain at -6 dB, because a W/L = 1/4 PMOS
       diode put the cascode gate at 65 mV.
     - serious
     - Every bias point is set by hand, cascode gates about one Vdsat beyond
       the sources they protect, and the DDA is run alone before the chain.
     - ``dda_loop`` at every corner (dda_pm), and the DDA's own
       configuration signoff/dda.toml on its extraction
   * - F2
     - Through d_cosim the sequencer ran at twice its speed: with bridge
       thresholds of 0.6 V and 1.2 V each clock edge passed through X, which
       Verilog counts as two edges, and every phase came out 8 h long.
     - serious
     - The bridge into d_cosim has equal thresholds at VDD/2.
     - ``step`` reads b1 to b4 from its raw file and fails unless each is
       high for exactly 16 h in its own phase (``tests/test_chain.py``)
   * - F3
     - res_high_po units 5 um wide cannot be drawn by the PDK and do not
       match a drawn standard-width unit in LVS, and the standard-width
       units are silent in ngspice's .noise.
     - serious
     - Resistor units are res_high_po_5p73, 16 um long, in schematic and
       layout; the noise bench adds the thermal noise of any silent unit as
       a printed line of its own.
     - LVS of the drawn DDA (signoff/dda.toml); ``noise`` prints its
       poly-unit line
   * - V1
     - A square ripple delayed by h is its own negative, so an error's
       ripple part flips sign between delays h apart while its offset part
       does not, and a nominal sweep cannot find the worst delay.
     - serious
     - The delay sweep runs on mismatch samples, and every mismatch sample
       sees d0 and d0 + h in one run, the worse being printed.
     - ``ripple_pair``, row ripple_mismatch (``tests/test_chain.py`` picks
       the worse delay in both orders)
   * - V2
     - An auto-zeroing channel hung on one sense line couples ripple into
       the other channel differentially.
     - serious
     - Both DDA inputs of the auto-zeroing channel go to VCM.
     - ``spice/channel.spice``; ``ripple``, and the rows ripple_phase and
       ripple_mismatch on mismatch samples
   * - V3
     - The CPU budget left out the paused cycle, the fault reruns and the
       model's own chain runs, and priced a ripple run as a plain one.
     - serious
     - Pauses of 400 ns with a stillness check. One step run and one ripple
       run were timed at slow_cold first, and the ripple sweeps were sized
       from them: the eight delays of a sample share one transient, and so
       do d0 and d0 + h.
     - the README's run table (CPU time of each bench and of the whole CI
       run)
   * - V4
     - track marked the first sample after reset as valid.
     - minor
     - track stays low until the first phi4 after reset.
     - ``sequencer``, row sequencer_bench: track is checked in every half
       period after two resets, one released in each half of the clock;
       the chain measurement fails on an earlier track
       (``tests/test_chain.py``)
   * - V5
     - Channel B's reference instant was one half period late.
     - minor
     - B's half is compared with VH at the hold.
     - ``tests/test_measure.py``
   * - V6
     - A free-running plate would move during the clock pause.
     - minor
     - The step bench's plate waveform follows the paused schedule, and the
       measurement fails if VH moves in a pause.
     - ``step``; ``tests/test_measure.py``

Review of the built specification
---------------------------------

A second review ran the whole CI on a clean clone, reran the noise bench with
each device's share, timed one offset run under several ngspice settings and
ran start-up cases of its own. Its findings and the runs that now cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The noise estimate took the storage error on Caz back through
       (1 + Cs/Cf)^2 and read v(caz) only. That error shifts the summing
       node under both channels' transfers and reaches the output
       1 + 2*Cs/Cf times, and the charge frozen on Cf as storage ends is
       missed, so storage counted 130 instead of about 371 uV^2 at
       fast_hot.
     - serious
     - The storage run reads 5*v(caz) - v(cf) in one .noise analysis, and
       the estimate fails unless its gain equals 1 + 2*Cs/Cf.
     - ``tests/test_noise.py`` on the ideal-switch transient
       ``tests/cases/storage_gain.sp`` (1, 3, 5 times a step on Caz);
       ``noise`` at every corner
   * - N3
     - The auto-zero and sense samples of one DDA share its 1/f noise, but
       the estimate added them as independent.
     - minor
     - Each device's flicker is weighted for the two samples 16 h and 17 h
       apart; the bench prints that it does.
     - ``noise`` (its note line); ``tests/test_noise.py``
   * - N2
     - The summer follows the sensing DDA in real time (xfer_b closed from
       1 h to 15 h, xfer_a from 5 h to 15 h), so the settling row needs the
       DDA at 7.6 MHz or more after channel A's kick at 5 h, and every
       sampled source sees an 11.5 MHz noise bandwidth at fast_hot. The
       noise row read 50.8 uVrms there.
     - serious
     - Both ways of freezing the DDA's noise at a lower bandwidth were
       built and measured at fast_hot and at ss, 1.62 V, 125 C (held
       transfer, and a compensation capacitor switched into the DDA before
       each freeze). Neither met the row, and each cost a row that the
       design meets today, so neither was kept. The design keeps the live
       transfer and lowers the bandwidth where no settling row binds it:
       the auto-zero sample's poly is three times longer and bypassed from
       1 h to 6 h, and the sense and auto-zero switches are twice as wide.
       The noise row stays open with its analysis by source.
     - ``noise`` at every corner (fast state weighted by its share left at
       the freeze); ``make noise-check`` (seeded transient check of that
       weighting); the comparison of both ways in doc/failures.md;
       signoff/pending
   * - B1
     - doc/budget.md was stamped 492be85 but two of its rows needed a run
       added at a later commit, and offset and ripple were split at typical
       only, where the signed-off worst cases are at slow_cold.
     - minor
     - One ``make budget`` at one commit writes the whole record, splits
       offset and ripple at typical and at slow_cold, and refuses a tree
       with uncommitted changes.
     - doc/budget.md (its stamp); ``tests/test_budget.py``
   * - M4
     - The model's noise came from a DDA fed from ideal sources, kT/C on Cs
       and reset noise on Caz, and left out the plate, switches and
       summer, so its SNDR read 51.6 dB where the transistors' noise gives
       about 49.
     - serious
     - The model bench runs the noise deck at its corner and takes the
       estimate over every block as its noise per held sample.
     - ``model``, its sndr row (stretch) and its noise line
   * - M5
     - azb_ohm and the split of the supply coupling were typed in, the
       coupling was never compared with the transistors, and a ripple
       sampled on the half-period grid never reached a held sample.
     - minor
     - Both come from block runs at the corner, the model's testbench steps
       the supply off the grid, and the model bench prints its PSRR at
       100 kHz for comparison with the psrr bench.
     - ``model`` (azb_ohm, supply_split, psrr_db lines); the datasheet's
       model section
   * - P1
     - With VDD ramped over 20 or 100 us and reset held low, every switch
       stayed open until the first clock edge and reset then closed only
       clr and store, so the DDA inputs floated, clr tied the summer's
       outputs to VCM and pulled it to 1.42 V, and the first sample that
       track flagged was 55 to 83 % low.
     - serious
     - While rst_n is low the sequencer holds b1, s1, az_b, azb_b and store
       with clr open: channel B auto-zeroes on VCM, channel A senses the
       biased plate, and the summer stores without pulling VCM. Channel A
       is not held in auto-zero, because s1 closes on the first falling
       edge after release and az_a would then open less than 1 h before
       it; on the plate its inputs sit near VDD/2 and the release moves no
       switch. track flags no sample before both channels and the summer
       have auto-zeroed after the release.
     - ``startup`` at every corner (20 us ramp, clock stopped), rows
       startup_first_error and startup_current; ``make startup`` (100 us
       ramp, clock running, doc/startup.md); ``sequencer`` (a flagged
       sample needs both auto-zeros and the store since the release)
   * - P2
     - d_cosim hands Icarus an rst_n that is low from time zero with no
       edge, so the asynchronous reset never fired and every output stayed
       low until the first clock edge.
     - minor
     - The registers reset through a net that always_comb drives, which
       Icarus evaluates at time zero, and the outputs hold their reset
       levels whenever rst_n is low, with or without a clock.
     - ``sequencer``, rows sequencer_reset and sequencer_reset_levels
       (the reset test checks the levels before any clock edge and with the
       clock stopped)
   * - C1
     - A clean-clone CI run took 38 minutes on 8 cores and 16,360 s of CPU,
       past the 120 minutes of a CI run on a machine with two cores.
     - serious
     - KLU in the transient decks whose figures it leaves unchanged, the
       XSPICE time-step tolerance raised to 7 where a reltol = 1e-4 run
       keeps the figure within a tenth of the row's margin, and every chain
       run stopped after its last measured pair. Every deck prints the CPU
       seconds of its ngspice run, and CI sums them by bench.
     - the README's run table (CPU of each bench and of the whole CI run);
       the solver and tolerance table in doc/failures.md
   * - H5
     - KLU alone leaves the offset and ripple runs near 6,800 s, and a
       100 us start-up ramp with the clock running costs about 1,000 s a
       corner.
     - serious
     - The start-up bench ramps over 20 us with the clock stopped; the
       100 us ramp with the clock running is ``make startup``, outside CI.
       The ripple decks draw ramp and ripple in one source of time, so KLU
       runs them. psrr keeps the default tolerance, which its figure needs,
       and reads nine held samples over 0.4 of the tone's period. The
       simulations of the clean-clone CI run of 2e067ce add up to the sum
       in the README's run table.
     - the README's run table

Reading of the revision
-----------------------

The revised plan was read again against these findings before the noise
work. Its findings and the runs that now cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Held transfer needs a second capacitor set, one more kT/C event and
       a band limit that settles at ss, 1.62 V, 125 C.
     - serious
     - Built and measured, not kept. With two sets a channel, four sets sit
       on the summing node when a held sample is dumped, so the summer's
       storage error reaches the output 9 times instead of 5 and the
       storage term grew from 376 to 1,189 uV^2. The noise read 58.2 uVrms
       at fast_hot, and settling needed the ADC's hold moved to 12 h.
     - doc/failures.md, "Held transfer" (branch held at e67b537)
   * - H2
     - A bandwidth switched inside the phase leaves its own transient and a
       share of the fast state's noise in the sample.
     - serious
     - The compensation capacitor switched into the DDA was built on the
       extracted layout and measured, not kept: 46.75 uVrms at fast_hot,
       but its kick left a systematic offset and each chain run took about
       12 % more CPU. The bypass of the auto-zero poly is the switched
       bandwidth that was kept. It opens 8 h before azb, so about 2 % of the
       fast state's excess is left at the freeze, and the estimate counts
       it with the weight exp(-2*dt/tau_slow).
     - ``noise`` (autozero_fast_share line); ``make noise-check``;
       doc/failures.md, "Compensation switched inside the phase"
   * - H3
     - Band-limiting the summer's storage breaks its settling within the
       4 h store window.
     - serious
     - Not done. The store window and the storage loop are unchanged, and
       storage is 376 uV^2 of the noise at fast_hot.
     - ``noise`` (summer_reset line); ``step`` settling rows
   * - H4
     - The VCM divider's current cannot be halved without losing its
       recovery within a phase.
     - serious
     - The divider keeps its current. The design change adds no bias
       current, so the supply current stays as it was.
     - ``step`` supply_current row; ``bias`` vcm_accuracy; ``startup``


Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold the DDA's CMFB gate sat 0.12 V above its amplifier's
       sources; with mismatch a channel latched at VDD.
     - serious
     - lvt CM diode and share, replica cascode as MKPP, 34 kohm
       degeneration, lower cascode gate, larger lead capacitor.
     - ``cm_range`` rows
   * - R2
     - Released soon after a fast supply step, rst_n lets track flag a wrong
       first sample; no document said how long to hold it.
     - minor
     - The README's rst_n row gives the benches' release times.
     - start-up deck, by hand
