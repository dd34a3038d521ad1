# Power of the routed sequencer at 32 MHz in OpenSTA, with the activity in CORSPIN_VCD
source [file join [file dirname [info script]] load.tcl]
read_vcd -scope activity_tb/dut $::env(CORSPIN_VCD)

puts "## activity"
report_activity_annotation
puts "## power"
report_power -digits 6
