# the worst paths of a mapped design, one an endpoint, from a rising and from a falling input port

source [file join [file dirname [info script]] design.tcl]

set slew [setting INPUT_SLEW_NS]
set load [setting OUTPUT_LOAD_PF]
set count [setting PATH_COUNT]

report_units_section

# every input port driven at one slew, every output port at one load, no wires
step {set_input_transition $slew [all_inputs]}
step {set_load $load [all_outputs]}

foreach edge {rise fall} {
  puts "$edge begin"
  step {report_checks -${edge}_from [all_inputs] -unconstrained -path_delay max -group_path_count $count \
    -endpoint_path_count 1 -format full -fields {capacitance slew input_pin} -digits 9}
  puts "$edge end"
}
puts "mapped paths done"
exit 0
