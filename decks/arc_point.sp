* point ${key}: ${in_edge} input, slew ${slew}, load ${load}
alter @vin[pwl] = [ ${pwl} ]
alter cload ${load}
tran ${step} ${stop}
meas tran tin when v(${related_node})=${in_volts} ${in_edge}=1
meas tran tmid when v(${pin_node})=${out_volts} ${out_edge}=1
meas tran tfirst when v(${pin_node})=${first_volts} ${out_edge}=1
meas tran tsecond when v(${pin_node})=${second_volts} ${out_edge}=1
meas tran qin integ i(vin) from=0 to=${stop}
echo "@ ${key} tin = $$&tin"
echo "@ ${key} tmid = $$&tmid"
echo "@ ${key} tfirst = $$&tfirst"
echo "@ ${key} tsecond = $$&tsecond"
echo "@ ${key} qin = $$&qin"
destroy all
${energy}
