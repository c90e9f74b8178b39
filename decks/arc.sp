* brinkliberty ${kind}: ${cell} ${related} to ${pin} at ${corner}
${models}
${netlist}
* gear, because trapezoidal ringing after a fast edge spoils the integrated supply and input charge
.option gmin=${gmin} method=gear ${options}
.temp ${temp}
${supplies}
vin ${related_node} 0 pwl(0 ${start_volts} 1 ${start_volts})
${side_sources}
xdut ${ports} ${cell}
${initial}
cload ${pin_node} 0 1f
* time marks: each corner of this PWL is a time point of the solver, and nothing else sees it
vmark mark 0 pwl(0 0 1 0)
rmark mark 0 1meg
* supply charge meters: the meter's own integration matches the solver's, whatever the step
${meters}
.control
set num_threads=1
${points}
.endc
.end
