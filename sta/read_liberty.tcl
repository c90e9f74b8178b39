# read one Liberty library, named by liberty_file or LIBERTY_FILE, and exit non-zero on failure

if {[info exists liberty_file]} {
  set path $liberty_file
} elseif {[info exists ::env(LIBERTY_FILE)]} {
  set path $::env(LIBERTY_FILE)
} else {
  puts "Error: no Liberty file given: set liberty_file or LIBERTY_FILE"
  exit 2
}

if {![file readable $path]} {
  puts "Error: cannot read $path"
  exit 1
}

# read the library
if {[catch {read_liberty $path} message]} {
  if {![string match "Error*" $message]} {
    set message "Error: $message"
  }
  puts $message
  exit 1
}

# list what was read
set libraries [get_libs -quiet *]
set cells [get_lib_cells -quiet */*]
if {[llength $libraries] == 0 || [llength $cells] == 0} {
  puts "Error: $path gave no library or no cells"
  exit 1
}
foreach library $libraries {
  puts "library [get_name $library]"
}
foreach cell $cells {
  puts "cell [get_name $cell]"
}

puts "read_liberty done"
exit 0
