* point ${key}: ${what}
alter @vdata[pwl] = [ ${data_pwl} ]
alter @venable[pwl] = [ ${enable_pwl} ]
alter cload ${load}
tran ${step} ${stop}
meas tran t_data when v(${data_node})=${half} ${data_edge}=1
meas tran t_enable when v(${enable_node})=${half} ${enable_edge}=1
meas tran t_output when v(${pin_node})=${half} ${out_edge}=1
meas tran v_end find v(${pin_node}) at=${last}
meas tran v_high max v(${pin_node}) from=0 to=${last}
meas tran v_low min v(${pin_node}) from=0 to=${last}
echo "@ ${key} t_data = $$&t_data"
echo "@ ${key} t_enable = $$&t_enable"
echo "@ ${key} t_output = $$&t_output"
echo "@ ${key} v_end = $$&v_end"
echo "@ ${key} v_high = $$&v_high"
echo "@ ${key} v_low = $$&v_low"
destroy all
