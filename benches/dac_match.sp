DAC unit matching: one unit against the mean of the seven, drains at their operating voltage

.param mc_mm_switch=1

* reference current from the supply through a bench source of 100 MOhm output resistance,
* so that the array is the bench's only block
vdd vdd 0 {vdd}
iref vdd iref 7.143u
rref iref 0 100meg

xarray 0 iref u1 u2 u3 u4 u5 u6 u7 dac_array

* The switch-rail replica holds the unit drains at 0.39 to 0.44 V over the corners (dac_switch
* at code 4). A bench source holds them at 0.43 V here, through an ammeter for each unit, so
* that the array is measured alone. Every unit's current moves by 0.12 to 0.19 % per 50 mV of
* drain voltage alike, which the unit-against-mean figure takes out.
vdrain drain 0 0.43
vu1 drain u1 0
vu2 drain u2 0
vu3 drain u3 0
vu4 drain u4 0
vu5 drain u5 0
vu6 drain u6 0
vu7 drain u7 0

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op

* A unit against the mean of all seven reads sqrt(6/7) of the unit sigma, so the error is scaled back.
let mean_unit = (i(vu1) + i(vu2) + i(vu3) + i(vu4) + i(vu5) + i(vu6) + i(vu7))/7
let unit_error = (i(vu1) - mean_unit)/mean_unit*sqrt(7/6)*100
echo "unit_error_pct = $&unit_error"
.endc
.end
