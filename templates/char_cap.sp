* udwaveline pin capacitance deck: ${cell} pin ${pin} at ${corner}
${models}
.include "${netlist}"
.temp ${temp}

* supplies
Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0

* stimulus and side inputs
Vin in 0 pwl(${rise_pwl})
${side_sources}

* cell and load
Xdut ${ports} ${cell}
${load}

.control
set num_threads=1
${options}
tran ${step} ${stop} 0 ${step}
wrdata rise.txt i(vin)
destroy all
alter @vin[pwl] = [ ${fall_pwl} ]
tran ${step} ${stop} 0 ${step}
wrdata fall.txt i(vin)
quit
.endc
.end
