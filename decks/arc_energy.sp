* the same edge over a window long enough for inner nodes to settle, for its energy
alter @vmark[pwl] = [ ${marks} ]
tran ${energy_step} ${energy_stop}
meas tran etmid when v(${pin_node})=${out_volts} ${out_edge}=1
echo "@ ${key} etmid = $$&etmid"
${meter_measures}
destroy all
alter @vmark[pwl] = [ 0 0 1 0 ]
