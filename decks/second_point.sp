* point ${key}: ${in_edge} input, slew ${slew}, load ${load}, window ${stop}
alter @vin[pwl] = [ ${pwl} ]
alter cload ${load}
tran ${step} ${stop}
meas tran t_input when v(${related_node})=${in_volts} ${in_edge}=1
meas tran t_output when v(${pin_node})=${out_volts} ${out_edge}=1
meas tran m0_input find v(qmeter) at=0
meas tran m1_input find v(qmeter) at=${last}
${supply_measures}
echo "@ ${key} t_input = $$&t_input"
echo "@ ${key} t_output = $$&t_output"
echo "@ ${key} m0_input = $$&m0_input"
echo "@ ${key} m1_input = $$&m1_input"
${supply_echoes}
destroy all
${hold}