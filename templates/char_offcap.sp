* udwaveline off-state output capacitance deck: ${cell} pin ${pin} at ${corner}
${models}
.include "${netlist}"
.temp ${temp}

* supplies
Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0

* enable held off and data inputs held
${held_sources}

* ramp source on the output
Vout out 0 pwl(${rise_pwl})

* cell
Xdut ${ports} ${cell}

.control
set num_threads=1
${options}
${runs}
quit
.endc
.end
