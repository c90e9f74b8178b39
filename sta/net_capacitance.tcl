# the pin, wire and total capacitance in farads that OpenSTA puts on one net after reading a SPEF

source [file join [file dirname [info script]] design.tcl]

set spef_path [readable SPEF_FILE]
set name [setting NET_NAME]

step {read_spef $spef_path}
set net [get_nets -quiet $name]
if {$net eq ""} {
  fail "no net $name in $top"
}

# the larger of the rise and fall figures, as the delay calculation takes them
set scene [sta::cmd_scene]
set pins [$net pin_capacitance $scene max]
set wire [$net wire_capacitance $scene max]
set total [$net capacitance $scene max]
puts "net $name pins $pins wire $wire total $total"
puts "net capacitance done"
exit 0
