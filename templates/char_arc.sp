* udwaveline arc deck: ${cell} ${arc} at ${corner}
${models}
.include "${netlist}"
.temp ${temp}

* supplies
Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0

* stimulus and side inputs
Vin in 0 pwl(0 0 1n 0)
${side_sources}

* cell and load
Xdut ${ports} ${cell}
Cload out 0 1f

.control
set num_threads=1
${options}
${points}
quit
.endc
.end
