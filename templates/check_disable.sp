* udwaveline disable-arc second simulation: ${cell} ${related_pin} to ${pin} at ${corner}
${models}
.include "${netlist}"

* supplies
Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0

* enable pin ramp, data input and the resistor to the rail the output leaves for
Vin in 0 pwl(${pwl})
${side_sources}
Rpull out ${pull_rail} ${pull}

* cell and load
Xdut ${ports} ${cell}
Cload out 0 ${load}

.control
set num_threads=1
${options}
tran ${step} ${stop}
meas tran driven find v(out) at=${quiet}
meas tran t_input when v(in)=${input_level} ${input_edge}=1
let target = driven ${sign} ${change}
meas tran t_output when v(out)=$$&target ${output_edge}=1
let delay_ps = (t_output - t_input) * 1e12
echo "delay_ps = $$&delay_ps"
quit
.endc
.end
