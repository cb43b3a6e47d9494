tone: closed loop with a -6 dBFS tone at 390.6 kHz (5 periods in 256 cycles), 128 cycles measured after 5 settling ones
.include modulator.spice
.include solver.spice
.param tone_fs=0.5 tone_hz=390.625k cycles=128

.tran {print_step} {t_stop} 0 {max_step}
.control
set wr_vecnames
set wr_singlescale
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(inn)
run
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(rst) v(xdut.clkb) v(xdut.clkd) v(xdut.yp) v(xdut.yn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(inn)
.endc
.end
