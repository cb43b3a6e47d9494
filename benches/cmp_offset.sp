Comparator offset from a slow ramp across its threshold

.param mc_mm_switch=1
.param tclk=50n tfirst=10n cycles=50 span=50m
.param tstart={tfirst+tclk/2}
.param tturn={tstart+cycles*tclk}

* supplies and common mode
vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rvcm vcm_src vcm 2k

* clock from a 50 Ohm source through the clock generator
vclk clk_src 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
xclk vdd 0 clk clkb clkd clkgen

* input ramps up by span over the given cycles, then back down
vramp ramp 0 pwl(0 {-span/2} {tstart} {-span/2} {tturn} {span/2} {tturn+cycles*tclk} {-span/2})
einp inp_src vcm ramp 0 0.5
einn inn_src vcm ramp 0 -0.5
rinp inp_src inp 4k
rinn inn_src inn 4k

* both reference inputs on the centre tap, as comparator 4 sees them
rrefp vcm refp 2k
rrefn vcm refn 2k

xdut vdd 0 clkb inp inn refp refn q qb cmp
xretime vdd 0 clkd q 0 0 0 0 0 0 t1 t2 t3 t4 t5 t6 t7 retime

* deck parameters read back by the control block
vtclk par_tclk 0 {tclk}
vtfirst par_tfirst 0 {tfirst}
vtturn par_tturn 0 {tturn}
vstep par_step 0 {span/cycles}

.tran 50p {tturn+cycles*tclk}

.control
run
let half = 0.5*v(vdd)[0]
let tclk = v(par_tclk)[0]
let tfirst = v(par_tfirst)[0]
let tturn = v(par_tturn)[0]
let step = v(par_step)[0]
let tlook = tfirst + 1.5*tclk

* first decision above the threshold on the way up, and below it on the way down
meas tran tup when v(q)=$&half rise=1 td=$&tlook
meas tran tdown when v(q)=$&half fall=1 td=$&tturn
let nup = floor((tup - tfirst)/tclk) + 1
let ndown = floor((tdown - tfirst)/tclk) + 1
meas tran edgeup when v(clkb)=$&half rise=$&nup
meas tran edgedown when v(clkb)=$&half rise=$&ndown
meas tran vup find v(inp_src,inn_src) at=$&edgeup
meas tran vdown find v(inp_src,inn_src) at=$&edgedown

* the threshold lies half a step below the first sample that flipped
let offset_mv = 500*(vup + vdown)
let hysteresis_mv = 1000*(vup - vdown - step)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
