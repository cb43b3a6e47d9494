tone: closed loop with a -6 dBFS tone at 195.3 kHz (5 cycles in 512), 512 measured cycles
.include modulator.spice
.param tone_fs=0.5

.tran 0.5n 33.62u 0 1n
.control
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.yp) v(xdut.yn)
run
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.yp) v(xdut.yn)
.endc
.end
