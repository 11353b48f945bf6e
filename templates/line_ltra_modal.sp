* udwaveline modal LTRA pair reference: ${title}

* aggressor ramp, victim held through its own source resistance
Vin in 0 pwl(${pwl})
Rsource1 in near1 ${source}
Rsource2 near2 0 ${source}

* far-end loads
Cload1 far1 0 ${load}
Cload2 far2 0 ${load}

* one LTRA line per mode, per-metre values and length in metres
Oeven even_near 0 even_far 0 even_line
Oodd  odd_near  0 odd_far  0 odd_line
.model even_line LTRA R=${r_even} L=${l_even} G=0 C=${c_even} LEN=${length}
.model odd_line  LTRA R=${r_odd} L=${l_odd} G=0 C=${c_odd} LEN=${length}

* near-end modal network
* Each modal node follows its half sum or half difference of the line
* voltages through a 0 V source, and each physical node draws the sum or
* difference of the sensed modal currents.
Beven_near even_near_set 0 V = 0.5 * (v(near1) + v(near2))
Veven_near even_near_set even_near 0
Bodd_near  odd_near_set  0 V = 0.5 * (v(near1) - v(near2))
Vodd_near  odd_near_set  odd_near 0
Bnear1 near1 0 I = i(Veven_near) + i(Vodd_near)
Bnear2 near2 0 I = i(Veven_near) - i(Vodd_near)

* far-end modal network
Beven_far even_far_set 0 V = 0.5 * (v(far1) + v(far2))
Veven_far even_far_set even_far 0
Bodd_far  odd_far_set  0 V = 0.5 * (v(far1) - v(far2))
Vodd_far  odd_far_set  odd_far 0
Bfar1 far1 0 I = i(Veven_far) + i(Vodd_far)
Bfar2 far2 0 I = i(Veven_far) - i(Vodd_far)

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
wrdata ${waves} v(in) v(near1) v(near2) v(far1) v(far2)
quit
.endc
.end
