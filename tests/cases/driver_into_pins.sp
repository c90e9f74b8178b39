* clkbufkapwr_2 driving three clkinvkapwr_8 A pins, and the same driver into one linear capacitor
${models}
${cells}
.option gmin=1e-18 method=gear
.temp 25
vvdd vdd 0 ${vdd}
vin in 0 pwl(${pwl})

* driver into three real pins, each inverter loaded with 5 fF; vpins meters the charge the pins draw
xreal in vdd 0 0 vdd vdd real sky130_fd_sc_hd__lpflow_clkbufkapwr_2
vpins real pins 0
xpin1 pins vdd 0 0 vdd vdd o1 sky130_fd_sc_hd__lpflow_clkinvkapwr_8
xpin2 pins vdd 0 0 vdd vdd o2 sky130_fd_sc_hd__lpflow_clkinvkapwr_8
xpin3 pins vdd 0 0 vdd vdd o3 sky130_fd_sc_hd__lpflow_clkinvkapwr_8
co1 o1 0 5f
co2 o2 0 5f
co3 o3 0 5f

* the same driver into three times the library's capacitance of the net's edge
xlinear in vdd 0 0 vdd vdd linear sky130_fd_sc_hd__lpflow_clkbufkapwr_2
clinear linear 0 ${farads}

.control
set num_threads=1
tran ${step} ${stop}
meas tran t_in when v(in)=${half} ${edge}=1
meas tran t_real when v(real)=${half} ${edge}=1
meas tran t_linear when v(linear)=${half} ${edge}=1
meas tran q_pins integ i(vpins) from=0 to=${stop}
echo "@ d t_in = $$&t_in"
echo "@ d q_pins = $$&q_pins"
echo "@ d t_real = $$&t_real"
echo "@ d t_linear = $$&t_linear"
.endc
.end
