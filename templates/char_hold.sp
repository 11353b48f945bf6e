* udwaveline holding resistance deck: ${cell} held ${level} at ${corner}
${models}
.include "${netlist}"
.temp ${temp}

* supplies
Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0

* inputs at rail levels
${input_sources}

* cell and forced output
Xdut ${ports} ${cell}
Vout out 0 ${rail}

.control
set num_threads=1
${options}
${sweeps}
quit
.endc
.end
