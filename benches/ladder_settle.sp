Ladder taps after comparator kickback, and the top threshold of the quantizer

.include ../spice/quantizer.spice

.param tclk=50n tfirst=10n settle=5n rampcycles=40
* the input below flips six times before the ramp
.param kickcycles=6
.param tramp={tfirst+kickcycles*tclk+0.75*tclk}

* supplies, common mode and the unit current that iref would deliver
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rvcm vcm_src vcm 2k
vref vref 0 0.5
vsense vref ref1 0
xrref1 ref1 ref2 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref2 ref2 ref3 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref3 ref3 ref4 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref4 ref4 ref5 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref5 ref5 ref6 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref6 ref6 ref7 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref7 ref7 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
fsource vdd iln vsense 1
rsource vdd iln 10meg
fsink ilp 0 vsense 1
rsink ilp 0 10meg

* clock from a 50 Ohm source through the clock generator
vclk clk_src 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
xclk vdd 0 clk clkb clkd clkgen

* every comparator flips on each edge for a few cycles, then YP-YN ramps slowly across the top threshold
vin in 0 pwl(0 -0.2 {tfirst+0.75*tclk} -0.2 {tfirst+0.75*tclk+0.5n} 0.2 {tfirst+1.75*tclk} 0.2 {tfirst+1.75*tclk+0.5n} -0.2 {tfirst+2.75*tclk} -0.2 {tfirst+2.75*tclk+0.5n} 0.2 {tfirst+3.75*tclk} 0.2 {tfirst+3.75*tclk+0.5n} -0.2 {tfirst+4.75*tclk} -0.2 {tfirst+4.75*tclk+0.5n} 0.2 {tfirst+5.75*tclk} 0.2 {tfirst+5.75*tclk+0.5n} -0.2 {tramp} -0.2 {tramp+0.5n} 0.15 {tramp+rampcycles*tclk} 0.19)
eyp yp_src vcm in 0 0.5
eyn yn_src vcm in 0 -0.5
ryp yp_src yp 4k
ryn yn_src yn 4k
xquant vddq 0 clkb yp yn vcm ilp iln d1 d2 d3 d4 d5 d6 d7 quantizer
xretime vdd 0 clkd d1 d2 d3 d4 d5 d6 d7 t1 t2 t3 t4 t5 t6 t7 retime

* deck parameters read back by the control block
vtclk par_tclk 0 {tclk}
vtfirst par_tfirst 0 {tfirst}
vtsettle par_settle 0 {settle}
vtkick par_kick 0 {kickcycles}
vtramp par_tramp 0 {tramp}
vtstep par_step 0 {0.04/rampcycles}

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.tran 20p {tramp+rampcycles*tclk}

.control
run
let half = 0.5*v(vdd)[0]
let tclk = v(par_tclk)[0]
let settle = v(par_settle)[0]
let nkick = v(par_kick)[0]
let tramp = v(par_tramp)[0]
let step = v(par_step)[0]

* tap errors against k x 28.57 mV before the last flipping edge and settle after it
meas tran tedge when v(clkb)=$&half rise=$&nkick
let tpre = tedge - 1n
let tpost = tedge + settle
let tend = tedge + tclk/2
let static = vector(6)
let late = vector(6)
let settled = vector(6)
let tap_rp3 = v(xquant.rp3) - v(xquant.r0)
meas tran pre_rp3 find tap_rp3 at=$&tpre
meas tran post_rp3 find tap_rp3 at=$&tpost
let static[0] = 1000*(pre_rp3 - (3)*0.4/14)
let late[0] = 1000*(post_rp3 - pre_rp3)
* last moment in the half cycle that the tap is more than 0.5 mV off
let away_rp3 = (abs(tap_rp3 - pre_rp3) gt 0.5m)*(time gt tedge)*(time lt tend)
let settled[0] = vecmax(away_rp3*(time - tedge))
let tap_rp2 = v(xquant.rp2) - v(xquant.r0)
meas tran pre_rp2 find tap_rp2 at=$&tpre
meas tran post_rp2 find tap_rp2 at=$&tpost
let static[1] = 1000*(pre_rp2 - (2)*0.4/14)
let late[1] = 1000*(post_rp2 - pre_rp2)
* last moment in the half cycle that the tap is more than 0.5 mV off
let away_rp2 = (abs(tap_rp2 - pre_rp2) gt 0.5m)*(time gt tedge)*(time lt tend)
let settled[1] = vecmax(away_rp2*(time - tedge))
let tap_rp1 = v(xquant.rp1) - v(xquant.r0)
meas tran pre_rp1 find tap_rp1 at=$&tpre
meas tran post_rp1 find tap_rp1 at=$&tpost
let static[2] = 1000*(pre_rp1 - (1)*0.4/14)
let late[2] = 1000*(post_rp1 - pre_rp1)
* last moment in the half cycle that the tap is more than 0.5 mV off
let away_rp1 = (abs(tap_rp1 - pre_rp1) gt 0.5m)*(time gt tedge)*(time lt tend)
let settled[2] = vecmax(away_rp1*(time - tedge))
let tap_rn1 = v(xquant.rn1) - v(xquant.r0)
meas tran pre_rn1 find tap_rn1 at=$&tpre
meas tran post_rn1 find tap_rn1 at=$&tpost
let static[3] = 1000*(pre_rn1 - (-1)*0.4/14)
let late[3] = 1000*(post_rn1 - pre_rn1)
* last moment in the half cycle that the tap is more than 0.5 mV off
let away_rn1 = (abs(tap_rn1 - pre_rn1) gt 0.5m)*(time gt tedge)*(time lt tend)
let settled[3] = vecmax(away_rn1*(time - tedge))
let tap_rn2 = v(xquant.rn2) - v(xquant.r0)
meas tran pre_rn2 find tap_rn2 at=$&tpre
meas tran post_rn2 find tap_rn2 at=$&tpost
let static[4] = 1000*(pre_rn2 - (-2)*0.4/14)
let late[4] = 1000*(post_rn2 - pre_rn2)
* last moment in the half cycle that the tap is more than 0.5 mV off
let away_rn2 = (abs(tap_rn2 - pre_rn2) gt 0.5m)*(time gt tedge)*(time lt tend)
let settled[4] = vecmax(away_rn2*(time - tedge))
let tap_rn3 = v(xquant.rn3) - v(xquant.r0)
meas tran pre_rn3 find tap_rn3 at=$&tpre
meas tran post_rn3 find tap_rn3 at=$&tpost
let static[5] = 1000*(pre_rn3 - (-3)*0.4/14)
let late[5] = 1000*(post_rn3 - pre_rn3)
* last moment in the half cycle that the tap is more than 0.5 mV off
let away_rn3 = (abs(tap_rn3 - pre_rn3) gt 0.5m)*(time gt tedge)*(time lt tend)
let settled[5] = vecmax(away_rn3*(time - tedge))
let tap_static_mv = vecmax(abs(static))
let tap_err_mv = vecmax(abs(late))
let tap_settle_ns = 1e9*vecmax(settled)
echo "tap_static_mv = $&tap_static_mv"
echo "tap_err_mv = $&tap_err_mv"
echo "tap_settle_ns = $&tap_settle_ns"

* threshold of comparator 7 against its own taps, half a step below the first sample that flipped
let tlook = tramp + tclk
meas tran tflip when v(d7)=$&half rise=1 td=$&tlook
let nflip = floor((tflip - v(par_tfirst)[0])/tclk) + 1
meas tran tsample when v(clkb)=$&half rise=$&nflip
* meas in the control block takes no node pairs, so the differences are vectors first
let drive = v(yp_src) - v(yn_src)
let top_taps = v(xquant.rp3) - v(xquant.rn3)
meas tran vflip find drive at=$&tsample
meas tran vtaps find top_taps at=$&tsample
let thr7_err_mv = 1000*(vflip - step/2 - vtaps)
let ladder_top_mv = 1000*vtaps
echo "thr7_err_mv = $&thr7_err_mv"
echo "ladder_top_mv = $&ladder_top_mv"

* current of the ladder and the comparators
let tavg = tedge - 2*tclk
meas tran iq avg i(vddq) from=$&tavg to=$&tedge
let i_quantizer_ua = -1e6*iq
echo "i_quantizer_ua = $&i_quantizer_ua"
.endc
.end
