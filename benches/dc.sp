dc: closed loop at a DC input, 200 cycles measured after 5 settling ones
.include modulator.spice
.include solver.spice
.param vin_fs=0 cycles=200
* the window's ends, read by the measures after the run
.csparam t_from={t_release + settle*50n}
.csparam t_to={t_release + (settle + cycles)*50n}

.tran {print_step} {t_stop} 0 {max_step}
.control
set wr_vecnames
set wr_singlescale
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn) v(vcm) v(vdd)
run
* VCM and the summing node's common mode, averaged over the window
let node_cm = ((v(xdut.yp) + v(xdut.yn))/2 - v(vcm))*1e3
let vcm_error = (v(vcm) - v(vdd)/2)*1e3
meas tran node_cm_offset_mv avg node_cm from=$&t_from to=$&t_to
meas tran vcm_error_mv avg vcm_error from=$&t_from to=$&t_to
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn)
.endc
.end
