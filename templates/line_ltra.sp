* udwaveline LTRA line reference: ${title}

* ramp source and source resistance
Vin in 0 pwl(${pwl})
Rsource in near ${source}

* lossy line, per-metre values and length in metres
O1 near 0 far 0 line
.model line LTRA R=${r} L=${l} G=0 C=${c} LEN=${length}

* far-end load
Cload far 0 ${load}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
wrdata ${waves} v(in) v(near) v(far)
quit
.endc
.end
