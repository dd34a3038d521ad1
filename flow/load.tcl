# The routed sequencer in OpenSTA with one Liberty: CORSPIN_RESULTS, CORSPIN_LIB, CORSPIN_SDC
read_liberty $::env(CORSPIN_LIB)
read_verilog $::env(CORSPIN_RESULTS)/6_final.v
link_design spin_sequencer
read_spef $::env(CORSPIN_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(CORSPIN_SDC)
