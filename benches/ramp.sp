ramp: the modulator from a slow supply ramp with RST high and the clock stopped, up to 50 ns before the clock starts
.include modulator.spice
.param t_ramp=100u vin_fs=0.5 t_clock={t_ramp + 1.75u} t_end={t_clock - 50n}

* Nothing is clocked here, so the step is the ramp's thousandth; the clocked run that goes on
* from the state written below keeps the loop benches' own solver settings.
.option method=gear klu
.tran {t_ramp/1000} {t_end} 0 {t_ramp/1000}
.control
save vdd vcm xdut.x1p xdut.x1n xdut.x2p xdut.x2n
run
wrnodev state.ic

let last = length(time) - 1
let vcm_end_v = vcm[last]
let vcm_error_mv = 1000*(vcm[last] - vdd[last]/2)
let x1_cm_v = (v(xdut.x1p)[last] + v(xdut.x1n)[last])/2
let x2_cm_v = (v(xdut.x2p)[last] + v(xdut.x2n)[last])/2
print vcm_end_v vcm_error_mv x1_cm_v x2_cm_v
.endc
.end
