# read a chain's SDF back in a fresh session and time the same path with its delays

source [file join [file dirname [info script]] design.tcl]

set sdf_path [readable SDF_FILE]
set edge [setting INPUT_EDGE]
set slew [setting INPUT_SLEW_NS]
if {$edge ni {rise fall}} {
  fail "INPUT_EDGE is $edge, not rise or fall"
}

step {read_sdf $sdf_path}
report_units_section

puts "annotated begin"
step {report_annotated_delay}
puts "annotated end"

step {set_input_transition -$edge $slew [get_ports in]}
step {report_path_section $edge}

puts "sdf read done"
exit 0
