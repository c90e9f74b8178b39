# the endpoint of every unconstrained path of a mapped design, and whether it is a port of the top module

source [file join [file dirname [info script]] design.tcl]

# one path an endpoint, every endpoint
set ends {}
step {set ends [find_timing_paths -unconstrained -path_delay max -group_path_count 1000000 -endpoint_path_count 1]}
if {[llength $ends] == 0} {
  fail "no timing path in $top"
}
foreach path_end $ends {
  set pin [$path_end pin]
  puts "end [get_full_name $pin] [expr {[$pin is_top_level_port] ? "port" : "pin"}]"
}
puts "path ends done"
exit 0
