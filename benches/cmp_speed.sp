Comparator decision time at 1 mV overdrive, kickback and input capacitance

.include ../spice/quantizer.spice

.param tclk=50n tfirst=10n cycles=6
.param tedge4={tfirst+3*tclk}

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

* YP-YN alternates between -1 mV and +1 mV around comparator 4, moving in the low phase
vod od 0 pulse(-1m 1m {tfirst+0.75*tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
eyp yp_src vcm od 0 0.5
eyn yn_src vcm od 0 -0.5
ryp yp_src yp 4k
ryn yn_src yn 4k
xquant vddq 0 clkb yp yn vcm ilp iln d1 d2 d3 d4 d5 d6 d7 quantizer
xretime vdd 0 clkd d1 d2 d3 d4 d5 d6 d7 t1 t2 t3 t4 t5 t6 t7 retime

* one more comparator on its own 4 kOhm sources, stepped by 10 mV in each phase of cycle 4
vstep step 0 pwl(0 0 {tedge4+10n} 0 {tedge4+11n} 10m {tedge4+35n} 10m {tedge4+36n} 20m)
ecinp cinp_src vcm step 0 1
rcinp cinp_src cinp 4k
rcinn vcm cinn 4k
rcrefp vcm crefp 2k
rcrefn vcm crefn 2k
xcin vdd 0 clkb cinp cinn crefp crefn iln cq cqb cmp

* deck parameters read back by the control block
vtclk par_tclk 0 {tclk}
vtedge par_tedge4 0 {tedge4}

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.tran 20p {tfirst+cycles*tclk}

.control
run
let half = 0.5*v(vdd)[0]
let tclk = v(par_tclk)[0]
let tedge4 = v(par_tedge4)[0]

* decision of comparator 4 after edges 3 to 6, from CLKB and from the CLK pin
meas tran tclkb3 when v(clkb)=$&half rise=3
meas tran tclk3 when v(clk)=$&half rise=3
meas tran tclkd3 when v(clkd)=$&half rise=3
meas tran tdec3 when v(d4)=$&half cross=1 td=$&tclkb3
meas tran dlate3 find v(d4) at=$&tclkd3
meas tran tclkb4 when v(clkb)=$&half rise=4
meas tran tclk4 when v(clk)=$&half rise=4
meas tran tclkd4 when v(clkd)=$&half rise=4
meas tran tdec4 when v(d4)=$&half cross=1 td=$&tclkb4
meas tran dlate4 find v(d4) at=$&tclkd4
meas tran tclkb5 when v(clkb)=$&half rise=5
meas tran tclk5 when v(clk)=$&half rise=5
meas tran tclkd5 when v(clkd)=$&half rise=5
meas tran tdec5 when v(d4)=$&half cross=1 td=$&tclkb5
meas tran dlate5 find v(d4) at=$&tclkd5
meas tran tclkb6 when v(clkb)=$&half rise=6
meas tran tclk6 when v(clk)=$&half rise=6
meas tran tclkd6 when v(clkd)=$&half rise=6
meas tran tdec6 when v(d4)=$&half cross=1 td=$&tclkb6
meas tran dlate6 find v(d4) at=$&tclkd6
let dec = vector(4)
let decclk = dec
let margin = dec
let level = dec
let dec[0] = 1e9*(tdec3 - tclkb3)
let decclk[0] = 1e9*(tdec3 - tclk3)
let margin[0] = 1e9*(tclkd3 - tdec3)
let level[0] = dlate3/v(vdd)[0]
let dec[1] = 1e9*(tdec4 - tclkb4)
let decclk[1] = 1e9*(tdec4 - tclk4)
let margin[1] = 1e9*(tclkd4 - tdec4)
let level[1] = dlate4/v(vdd)[0]
let dec[2] = 1e9*(tdec5 - tclkb5)
let decclk[2] = 1e9*(tdec5 - tclk5)
let margin[2] = 1e9*(tclkd5 - tdec5)
let level[2] = dlate5/v(vdd)[0]
let dec[3] = 1e9*(tdec6 - tclkb6)
let decclk[3] = 1e9*(tdec6 - tclk6)
let margin[3] = 1e9*(tclkd6 - tdec6)
let level[3] = dlate6/v(vdd)[0]
* D4 must follow the sign of the overdrive: low after odd edges, high after even ones
let expected = vector(4)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let decision_ns = vecmax(dec)
let decision_clk_ns = vecmax(decclk)
let clkd_margin_ns = vecmin(margin)
let decision_errors = length(level)*mean(abs(level - expected) gt 0.5)
echo "decision_ns = $&decision_ns"
echo "decision_clk_ns = $&decision_clk_ns"
echo "clkd_margin_ns = $&clkd_margin_ns"
echo "decision_errors = $&decision_errors"

* kickback on the summing node, peak and the time it takes to fall below 0.1 mV
let kick_diff = abs(v(yp) - v(yn) - v(yp_src) + v(yn_src))
let kick_cm = abs(v(yp) + v(yn) - v(yp_src) - v(yn_src))/2
let tfrom = tedge4 - tclk
let tlast = tedge4 - tclk/2
meas tran tkick when v(clkb)=$&half rise=3
meas tran kdiff max kick_diff from=$&tfrom to=$&tedge4
meas tran kcm max kick_cm from=$&tfrom to=$&tedge4
let away = (kick_diff gt 0.1m)*(time gt tkick)*(time lt tlast)
let kick_settle_ns = 1e9*vecmax(away*(time - tkick))
let kick_diff_mv = 1000*kdiff
let kick_cm_mv = 1000*kcm
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_settle_ns = $&kick_settle_ns"

* input capacitance: charge of a 10 mV step against the same window one cycle earlier
let icin = (v(cinp_src) - v(cinp))/4k
let tq1 = tedge4 + 8n
let tq2 = tedge4 + 20n
let tq3 = tedge4 + 33n
let tq4 = tedge4 + 45n
let tb1 = tq1 - tclk
let tb2 = tq2 - tclk
let tb3 = tq3 - tclk
let tb4 = tq4 - tclk
meas tran qeval integ icin from=$&tq1 to=$&tq2
meas tran qevalbase integ icin from=$&tb1 to=$&tb2
meas tran qtrack integ icin from=$&tq3 to=$&tq4
meas tran qtrackbase integ icin from=$&tb3 to=$&tb4
let cin_eval_ff = 1e15*(qeval - qevalbase)/10m
let cin_track_ff = 1e15*(qtrack - qtrackbase)/10m
echo "cin_eval_ff = $&cin_eval_ff"
echo "cin_track_ff = $&cin_track_ff"

* supply current of the quantizer
let tavg = tedge4 - tclk
let tend = tedge4 + tclk
meas tran iq avg i(vddq) from=$&tavg to=$&tend
let i_quantizer_ua = -1e6*iq
echo "i_quantizer_ua = $&i_quantizer_ua"
.endc
.end
