offset: closed loop at zero input with mismatch, 60 cycles after 10, read with the state correction
.include modulator.spice
.param mc_mm_switch=1

.tran 0.5n 10.52u 0 1n
.control
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.x1p) v(xdut.x1n)
run
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.x1p) v(xdut.x1n)
.endc
.end
