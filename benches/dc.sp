dc: closed loop at a DC input, mean code over 200 cycles after 20
.include modulator.spice
.param vin_fs=0

* 20 settling cycles after the release at 7 us, then 200 measured ones from 8 us
.tran 0.5n 18.02u 0 1n
.control
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
run
wrdata codes.txt v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.endc
.end
