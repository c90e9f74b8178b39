* the same edge over a window long enough for inner nodes to settle, for its energy
* without laid time points, which would only slow this long window
alter @vin[pwl] = [ ${pwl} ]
alter @vmark[pwl] = [ ${marks} ]
tran ${energy_step} ${energy_stop}
meas tran t_output_energy when v(${pin_node})=${out_volts} ${out_edge}=1
echo "@ ${key} t_output_energy = $$&t_output_energy"
${meter_measures}
destroy all
alter @vmark[pwl] = [ 0 0 1 0 ]
