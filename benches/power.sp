power: mean supply power of the running modulator over 100 cycles at zero input
.include modulator.spice

.tran 0.5n 13.02u 0 1n
.meas tran power_mw avg par('-v(vdd)*i(vsupply)*1e3') from=8.0001u to=13.0001u
.meas tran node_cm_offset_mv avg par('((v(xdut.yp)+v(xdut.yn))/2-v(vcm))*1e3') from=8.0001u to=13.0001u
.end
