* point ${key}: ${in_edge} input, slew ${slew}, load ${load}; the output holds
alter @vin[pwl] = [ ${pwl} ]
alter cload ${load}
tran ${step} ${stop}
meas tran t_input when v(${related_node})=${in_volts} ${in_edge}=1
meas tran q_input integ i(vin) from=0 to=${stop}
meas tran v_output find v(${pin_node}) at=${last}
echo "@ ${key} t_input = $$&t_input"
echo "@ ${key} q_input = $$&q_input"
echo "@ ${key} v_output = $$&v_output"
destroy all
