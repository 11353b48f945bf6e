* udwaveline off-state output AC capacitance deck: ${cell} pin ${pin} at ${corner}
${models}
.include "${netlist}"
.temp ${temp}

* supplies
Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0

* enable held off and data inputs held
${held_sources}

* bias and AC source on the output
Vout out 0 dc 0 ac 1

* cell
Xdut ${ports} ${cell}

.control
set num_threads=1
${options}
${points}
quit
.endc
.end
