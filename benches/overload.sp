overload: closed loop at +0.5 of full scale, overload_fs for 1 us from the tenth cycle after the release, then +0.5 again; 30 cycles measured from 10 cycles after the overload
.include modulator.spice
.include solver.spice
* At zero input a loop whose integrators have died toggles between codes 3 and 4, whose mean
* is exact, so the input before and after the overload is half scale.
.param vin_fs=0.5 overload_fs=1.5 t_overload={t_release + 10*50n} settle=40 cycles=30

.tran {print_step} {t_stop} 0 {max_step}
.control
set wr_vecnames
set wr_singlescale
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(inn)
run
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(inn)
.endc
.end
