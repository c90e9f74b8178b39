# map a Verilog design onto one Liberty library: yosys -c synth/map.tcl -- DESIGN TOP LIBERTY OUTPUT_DIR

if {$argc != 4} {
    puts stderr "usage: yosys -c synth/map.tcl -- DESIGN TOP LIBERTY OUTPUT_DIR"
    exit 2
}
lassign $argv design top liberty output

# read the design and the library cells
yosys read_verilog $design
yosys read_liberty -lib $liberty

# generic synthesis
yosys synth -top $top -flatten

# map onto the library
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# write the netlist and statistics
file mkdir $output
yosys tee -q -o [file join $output stat.txt] stat -liberty $liberty
yosys write_verilog -noattr [file join $output mapped.v]
yosys write_json [file join $output mapped.json]
