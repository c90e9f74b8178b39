* brinkliberty ${kind}: ${cell} at ${corner}
${models}
${netlist}
* gear, as in every characterisation deck
.option gmin=${gmin} method=gear ${options}
.temp ${temp}
${supplies}
vdata ${data_node} 0 pwl(0 0 1 0)
venable ${enable_node} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
cload ${pin_node} 0 1f
${initial}
.control
set num_threads=1
${points}
.endc
.end
