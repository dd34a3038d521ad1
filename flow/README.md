# Sequencer flow

The spinning sequencer (rtl/spin_sequencer.sv) is taken through the stock
OpenROAD-flow-scripts flow on sky130hd, from RTL to a routed GDS. After
synthesis it has 31 registers on both edges of the 32 MHz clock, and every
output is the AND of a rising-edge and a falling-edge register, so an output
moves after every clock edge and has half a period (15.625 ns) to settle.

`make flow` runs it into build/flow and prints the figures, and the flow bench
of signoff/corspin.toml does the same in its own run folder
(`python3 -m corspin.flow`). Nothing is written under $FLOW_HOME.

![Routed sequencer](../doc/sequencer_layout.png)

The picture is written by `make flow` (corspin/layout_png.py) into
build/flow/sequencer_layout.png, from which doc/sequencer_layout.png is copied.

## Files

| file | use |
|---|---|
| config.mk | the design's ORFS configuration |
| sequencer.sdc | clock, derates, drivers, loads and port budgets |
| post_cts.tcl | timing repair once the clock tree is built |
| run.sh | the stock flow and the kit's KLayout DRC, then timing and power in OpenSTA |
| load.tcl, timing.tcl, power.tcl | OpenSTA sessions on the routed netlist with the flow's SPEF |
| activity_tb.v | gate-level testbench of the routed netlist that writes the VCD for power |

## Choices

Yosys's own reader stops at the `return` in the sequencer's functions, so
the RTL is read by slang (SYNTH_HDL_FRONTEND = slang).

The floorplan is sized for a small block. The core is square (aspect 1) at
40 % utilisation with a 2 um margin, which gives a 57.8 um square die. It
holds three met4 and three met5 straps of the kit's power grid, whose pitch
is 27 um.

The stock flow repairs timing at the corners it is given, so it gets both
ends of the range: ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), with a hold
and setup margin of 0.1 ns. Timing repair after the tree is moved into
post_cts.tcl (SKIP_CTS_REPAIR_TIMING = 1), which reads the SDC again with
::clock_tree_built set, so the repair sees propagated clocks. The flow has
unset SDC_FILE by then, so the SDC's path is passed as CORSPIN_SDC.

The SDC sets a derate of 5 % on cell and net delays, early and late. The
port budgets follow the front end:

| port | driver or load | budget |
|---|---|---|
| clk | sky130_fd_sc_hd__buf_2 | 32 MHz, uncertainty 0.2 ns setup and 0.05 ns hold |
| rst_n | sky130_fd_sc_hd__buf_2 | 1 ns to 5 ns after the rising edge, as from a register of the chip's digital part |
| every output | 22 fF (the A pin of a buf_2 in the analog part and its wire) | settled 5.6 ns after the clock edge that moves it (output delay 10 ns against both edges), and never before that edge (output delay 0 ns for hold) |

The 5.6 ns are about a third of the half period, so the switches keep nearly all
of their break-before-make gap. Port timing counts from the clk pin, with the
clock tree's latency inside the budget.

## Figures

The bench reads the flow's own reports. Each corner is timed in an OpenSTA
session of its own with only that corner's Liberty, on 6_final.v with the
flow's 6_final.spef, which OpenRCX extracts at one nominal RC corner. A missing
report or a line that does not parse stops the bench with a non-zero exit.

| figure | source |
|---|---|
| violations | detailed routing markers (5_route_drc.rpt, checked against the router's last count), antenna nets (check_antennas after routing) and KLayout DRC items (6_drc.lyrdb) |
| slow_slack_ns, fast_slack_ns | the worse of report_worst_slack -max and -min at that corner, which includes recovery and removal of rst_n |
| area_um2, cell_area_um2, cells | die area, and standard-cell area and count without fill cells (tap cells included), from 6_report.json |
| power_uw | report_power at tt_025C_1v80 with the activity of eight spinning cycles of the routed netlist in Icarus |

The testbench runs the kit's functional cell models, which need a unit
delay (1 ps here). It releases reset
between clock edges, leaves the first spinning cycle out of the VCD, and
fails unless each of b1 to b4 rises once in every cycle.

One run, by `make flow` on this machine with two cores, took 47 s in the ORFS
stages and about 80 s in all:

| figure | value |
|---|---|
| violations | 0 |
| slow_slack_ns | 0.822 (setup 2.698, hold 0.822) |
| fast_slack_ns | 0.225 (setup 4.467, hold 0.225) |
| area_um2 | 3343 (cells 1481) |
| cells | 148 |
| power_uw | 83.9 |
