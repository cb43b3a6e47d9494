power: mean supply power of the running modulator over 20 cycles at zero input
.include modulator.spice
.include solver.spice
.param cycles=20 settle=3
.param t_from={t_release + settle*50n}
.param t_to={t_release + (settle + cycles)*50n}

.tran {print_step} {t_stop} 0 {max_step}
.meas tran power_mw avg par('-v(vdd)*i(vsupply)*1e3') from={t_from} to={t_to}
.meas tran node_cm_offset_mv avg par('((v(xdut.yp)+v(xdut.yn))/2-v(vcm))*1e3') from={t_from} to={t_to}
.meas tran vcm_error_mv avg par('(v(vcm)-v(vdd)/2)*1e3') from={t_from} to={t_to}
.end
