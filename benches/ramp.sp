ramp: the modulator from a supply ramp with RST high and the clock stopped, up to 50 ns before the clock starts
.include modulator.spice
.param t_ramp=100u t_clock={t_ramp + 1.75u} t_end={t_clock - 50n}

* Nothing is clocked here, so the step is the ramp's thousandth and never under 10 ns; the loop
* deck that goes on from the state written below keeps its own solver settings.
.option method=gear klu
.tran {max(t_ramp/1000, 10n)} {t_end} 0 {max(t_ramp/1000, 10n)}
.control
save vdd vcm xdut.x1p xdut.x1n xdut.x2p xdut.x2n
run
wrnodev state.ic

let last = length(time) - 1
let vcm_end_v = vcm[last]
let x1_cm_v = (v(xdut.x1p)[last] + v(xdut.x1n)[last])/2
let x2_cm_v = (v(xdut.x2p)[last] + v(xdut.x2n)[last])/2
print vcm_end_v x1_cm_v x2_cm_v
.endc
.end
