DAC unit matching: one unit against the mean of the seven, at the virtual-ground voltage

.param mc_mm_switch=1

vdd vdd 0 {vdd}

* reference and return currents from bench sources with 100 MOhm output resistance
iref 0 iref 7.143u
rref iref 0 100meg
iret iret 0 7.143u
rret iret 0 100meg

* code 4
vhi hi 0 {vdd}
rt1 hi t1 1k
rt2 hi t2 1k
rt3 hi t3 1k
rt4 hi t4 1k
rt5 0 t5 1k
rt6 0 t6 1k
rt7 0 t7 1k

xarray 0 iref u1 u2 u3 u4 u5 u6 u7 dac_array
vu1 u1 s1 0
vu2 u2 s2 0
vu3 u3 s3 0
vu4 u4 s4 0
vu5 u5 s5 0
vu6 u6 s6 0
vu7 u7 s7 0
xswitch vdd 0 t1 t2 t3 t4 t5 t6 t7 s1 s2 s3 s4 s5 s6 s7 outp outn iret dac_switch

vp outp 0 {vdd/2-0.2}
vn outn 0 {vdd/2-0.2}

.control
op

* A unit against the mean of all seven reads sqrt(6/7) of the unit sigma, so the error is scaled back.
let mean_unit = (i(vu1) + i(vu2) + i(vu3) + i(vu4) + i(vu5) + i(vu6) + i(vu7))/7
let unit_error = (i(vu1) - mean_unit)/mean_unit*sqrt(7/6)*100
echo "unit_error_pct = $&unit_error"
.endc
.end
