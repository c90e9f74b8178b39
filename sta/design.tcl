# read the Liberty file, the Verilog and link the top module, named by LIBERTY_FILE, VERILOG_FILE and TOP_MODULE

proc fail {message} {
  if {![string match "Error*" $message]} {
    set message "Error: $message"
  }
  puts $message
  exit 1
}

# run a command; a Tcl error ends the script with status 1
proc step {script} {
  if {[catch {uplevel 1 $script} message]} {
    fail $message
  }
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 2
  }
  return $::env($name)
}

proc readable {name} {
  set path [setting $name]
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  return $path
}

proc report_units_section {} {
  puts "units begin"
  report_units
  puts "units end"
}

proc report_path_section {edge} {
  puts "path begin"
  report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -path_delay max \
    -format full -fields {capacitance slew input_pin} -digits 9
  puts "path end"
}

set liberty_path [readable LIBERTY_FILE]
set verilog_path [readable VERILOG_FILE]
set top [setting TOP_MODULE]

step {read_liberty $liberty_path}
if {[llength [get_libs -quiet *]] == 0} {
  fail "$liberty_path gave no library"
}
# commands and reports in ns and pF whatever the library's own units
step {set_cmd_units -time ns -capacitance pF}
step {read_verilog $verilog_path}
step {link_design $top}
