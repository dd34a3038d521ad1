# One corner of the routed sequencer in OpenSTA
source [file join [file dirname [info script]] load.tcl]

puts "## annotation"
report_parasitic_annotation -report_unannotated
puts "## constraints"
check_setup -verbose
puts "## max paths"
report_checks -path_delay max -format full_clock_expanded -digits 3
puts "## min paths"
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "## worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
