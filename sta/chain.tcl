# time the path from port in to port out of a chain with its SPEF, and write its SDF

source [file join [file dirname [info script]] design.tcl]

set spef_path [readable SPEF_FILE]
set edge [setting INPUT_EDGE]
set slew [setting INPUT_SLEW_NS]
set sdf_path [setting SDF_FILE]
if {$edge ni {rise fall}} {
  fail "INPUT_EDGE is $edge, not rise or fall"
}

step {read_spef $spef_path}
report_units_section

# drivers the SPEF left out or could not reach
puts "annotation begin"
step {report_parasitic_annotation -report_unannotated}
puts "annotation end"

step {set_input_transition -$edge $slew [get_ports in]}
step {report_path_section $edge}

step {write_sdf -digits 6 -no_timestamp -no_version $sdf_path}
puts "sdf written"
puts "timed path done"
exit 0
