* udwaveline CPL pair reference: ${title}

* aggressor ramp, victim held through its own source resistance
Vin in 0 pwl(${pwl})
Rsource1 in near1 ${source}
Rsource2 near2 0 ${source}

* coupled pair, Maxwell matrices per metre and length in metres
P1 near1 near2 0 far1 far2 0 pair
.model pair CPL R=${r11} ${r12} ${r11} L=${l11} ${l12} ${l11} G=0 0 0
+ C=${c_self} ${c_mutual} ${c_self} length=${length}

* far-end loads
Cload1 far1 0 ${load}
Cload2 far2 0 ${load}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
wrdata ${waves} v(in) v(near1) v(near2) v(far1) v(far2)
quit
.endc
.end
