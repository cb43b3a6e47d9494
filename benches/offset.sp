offset: closed loop at zero input with mismatch, 16 cycles measured after 3, read with the state correction
.include modulator.spice
.include solver.spice
.param cycles=16 settle=3

.tran {print_step} {t_stop} 0 {max_step}
.control
set wr_vecnames
set wr_singlescale
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(inn)
run
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(inn)
.endc
.end
