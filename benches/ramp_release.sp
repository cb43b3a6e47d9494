ramp_release: the loop from the state at the end of a supply ramp, RST released 2 us after the ramp, at a DC input
.include modulator.spice
.include solver.spice
* The supply and RST stand at vdd from the start, and the clock starts 50 ns in, as in the ramp
* deck's time 1.75 us after its ramp. The state comes in as .ic lines ahead of this deck.
.param supply_start={vdd} t_clock=50n vin_fs=0.5 settle=5 cycles=60

.tran {print_step} {t_stop} 0 {max_step}
.control
set wr_vecnames
set wr_singlescale
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn)
run
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn)
.endc
.end
