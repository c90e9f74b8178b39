* the same edge over a window long enough for inner nodes to settle, for its energy
tran ${energy_step} ${energy_stop}
meas tran etmid when v(${pin_node})=${out_volts} ${out_edge}=1
echo "@ ${key} etmid = $$&etmid"
${meter_measures}
destroy all
