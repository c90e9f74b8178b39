* brinkliberty ${kind}: ${cell} at ${corner}
${models}
${netlist}
.option gmin=${gmin} method=gear ${options}
.temp ${temp}
${supplies}
${input_sources}
xdut ${ports} ${cell}
${guess}
.control
set num_threads=1
${points}
.endc
.end
