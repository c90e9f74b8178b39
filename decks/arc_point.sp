* point ${key}: ${in_edge} input, slew ${slew}, load ${load}
alter @vin[pwl] = [ ${pwl} ]
alter cload ${load}
tran ${step} ${stop}${max_step}
meas tran t_input when v(${related_node})=${in_volts} ${in_edge}=1
meas tran t_output when v(${pin_node})=${out_volts} ${out_edge}=1
meas tran t_slew_start when v(${pin_node})=${first_volts} ${out_edge}=1
meas tran t_slew_end when v(${pin_node})=${second_volts} ${out_edge}=1
meas tran q_input integ i(vin) from=0 to=${stop}
echo "@ ${key} t_input = $$&t_input"
echo "@ ${key} t_output = $$&t_output"
echo "@ ${key} t_slew_start = $$&t_slew_start"
echo "@ ${key} t_slew_end = $$&t_slew_end"
echo "@ ${key} q_input = $$&q_input"
${charge}
destroy all
${energy}
