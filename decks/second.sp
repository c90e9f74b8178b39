* brinkliberty second simulation: ${cell} ${related} to ${pin} at ${corner}
${models}
${netlist}
* the input charge is read from a meter node, not from meas integ as in the table decks
.option gmin=${gmin} method=gear ${options}
.temp ${temp}
${supplies}
vin ${related_node} 0 pwl(0 ${start_volts} 1 ${start_volts})
${side_sources}
xdut ${ports} ${cell}
${initial}
cload ${pin_node} 0 1f
* time marks: each corner is a time point of the solver, and nothing else sees this source
vmark mark 0 pwl(
${marks}
+ )
rmark mark 0 1meg
bmeter 0 qmeter I = i(vin)
cmeter qmeter 0 1e-15
rmeter qmeter 0 1e30
.control
set num_threads=1
${points}
.endc
.end
