* brinkliberty chain: ${edge} input at ${corner}
${models}
${cells}
* gear, as in every characterisation deck
.option gmin=${gmin} method=gear
.temp ${temp}
vvdd vdd 0 ${vdd}
vin ${input_node} 0 pwl(${pwl})
${instances}
* one lumped wire capacitance a net
${wires}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop}
wrdata ${data} ${vectors}
echo "@ chain done = 1"
.endc
.end
