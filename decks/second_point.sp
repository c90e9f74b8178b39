* point ${key}: ${in_edge} input, slew ${slew}, load ${load}, window ${stop}
alter @vin[pwl] = [ ${pwl} ]
alter cload ${load}
tran ${step} ${stop}
meas tran tin when v(${related_node})=${in_volts} ${in_edge}=1
meas tran tmid when v(${pin_node})=${out_volts} ${out_edge}=1
meas tran qstart find v(qmeter) at=0
meas tran qend find v(qmeter) at=${last}
${supply_measures}
echo "@ ${key} tin = $$&tin"
echo "@ ${key} tmid = $$&tmid"
echo "@ ${key} qstart = $$&qstart"
echo "@ ${key} qend = $$&qend"
${supply_echoes}
destroy all
* the same edge held to ${hold}, for the leakage of the state it ends in
tran ${hold_step} ${hold}
${hold_measures}
${hold_echoes}
destroy all
