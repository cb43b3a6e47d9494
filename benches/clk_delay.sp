Clock generator and retime flops in their modulator load

.include ../spice/quantizer.spice

.param tclk=50n tfirst=10n cycles=6

* supplies, common mode and the unit current that iref would deliver
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddr vddr 0 {vdd}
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
xclk vddc 0 clk clkb clkd clkgen

* full-scale square wave, so every comparator and flop toggles each cycle
vin in 0 pulse(-0.3 0.3 {tfirst+0.75*tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
eyp yp_src vcm in 0 0.5
eyn yn_src vcm in 0 -0.5
ryp yp_src yp 4k
ryn yn_src yn 4k
xquant vddq 0 clkb yp yn vcm ilp iln d1 d2 d3 d4 d5 d6 d7 quantizer
xretime vddr 0 clkd d1 d2 d3 d4 d5 d6 d7 t1 t2 t3 t4 t5 t6 t7 retime

* each T drives the switch drivers of two DACs, modelled by the kit inverter of the same input capacitance
xmain1 t1 0 0 vdd vdd nmain1 sky130_fd_sc_hd__inv_4
xeld1 t1 0 0 vdd vdd neld1 sky130_fd_sc_hd__inv_4
xmain2 t2 0 0 vdd vdd nmain2 sky130_fd_sc_hd__inv_4
xeld2 t2 0 0 vdd vdd neld2 sky130_fd_sc_hd__inv_4
xmain3 t3 0 0 vdd vdd nmain3 sky130_fd_sc_hd__inv_4
xeld3 t3 0 0 vdd vdd neld3 sky130_fd_sc_hd__inv_4
xmain4 t4 0 0 vdd vdd nmain4 sky130_fd_sc_hd__inv_4
xeld4 t4 0 0 vdd vdd neld4 sky130_fd_sc_hd__inv_4
xmain5 t5 0 0 vdd vdd nmain5 sky130_fd_sc_hd__inv_4
xeld5 t5 0 0 vdd vdd neld5 sky130_fd_sc_hd__inv_4
xmain6 t6 0 0 vdd vdd nmain6 sky130_fd_sc_hd__inv_4
xeld6 t6 0 0 vdd vdd neld6 sky130_fd_sc_hd__inv_4
xmain7 t7 0 0 vdd vdd nmain7 sky130_fd_sc_hd__inv_4
xeld7 t7 0 0 vdd vdd neld7 sky130_fd_sc_hd__inv_4

* estimated wire loads, to the DAC drivers and out of the macro
cwire_t1 t1 0 10f
cwire_t2 t2 0 10f
cwire_t3 t3 0 10f
cwire_t4 t4 0 10f
cwire_t5 t5 0 10f
cwire_t6 t6 0 10f
cwire_t7 t7 0 10f

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.tran 20p {tfirst+cycles*tclk}

.control
run
let half = 0.5*v(vdd)[0]

* edges 4 and 5 move every bit once in each direction
meas tran tclk4 when v(clk)=$&half rise=4
meas tran tclkb4 when v(clkb)=$&half rise=4
meas tran tclkd4 when v(clkd)=$&half rise=4
meas tran td1e4 when v(d1)=$&half cross=1 td=$&tclkb4
meas tran tt1e4 when v(t1)=$&half cross=1 td=$&tclkd4
meas tran td2e4 when v(d2)=$&half cross=1 td=$&tclkb4
meas tran tt2e4 when v(t2)=$&half cross=1 td=$&tclkd4
meas tran td3e4 when v(d3)=$&half cross=1 td=$&tclkb4
meas tran tt3e4 when v(t3)=$&half cross=1 td=$&tclkd4
meas tran td4e4 when v(d4)=$&half cross=1 td=$&tclkb4
meas tran tt4e4 when v(t4)=$&half cross=1 td=$&tclkd4
meas tran td5e4 when v(d5)=$&half cross=1 td=$&tclkb4
meas tran tt5e4 when v(t5)=$&half cross=1 td=$&tclkd4
meas tran td6e4 when v(d6)=$&half cross=1 td=$&tclkb4
meas tran tt6e4 when v(t6)=$&half cross=1 td=$&tclkd4
meas tran td7e4 when v(d7)=$&half cross=1 td=$&tclkb4
meas tran tt7e4 when v(t7)=$&half cross=1 td=$&tclkd4
meas tran tclk5 when v(clk)=$&half rise=5
meas tran tclkb5 when v(clkb)=$&half rise=5
meas tran tclkd5 when v(clkd)=$&half rise=5
meas tran td1e5 when v(d1)=$&half cross=1 td=$&tclkb5
meas tran tt1e5 when v(t1)=$&half cross=1 td=$&tclkd5
meas tran td2e5 when v(d2)=$&half cross=1 td=$&tclkb5
meas tran tt2e5 when v(t2)=$&half cross=1 td=$&tclkd5
meas tran td3e5 when v(d3)=$&half cross=1 td=$&tclkb5
meas tran tt3e5 when v(t3)=$&half cross=1 td=$&tclkd5
meas tran td4e5 when v(d4)=$&half cross=1 td=$&tclkb5
meas tran tt4e5 when v(t4)=$&half cross=1 td=$&tclkd5
meas tran td5e5 when v(d5)=$&half cross=1 td=$&tclkb5
meas tran tt5e5 when v(t5)=$&half cross=1 td=$&tclkd5
meas tran td6e5 when v(d6)=$&half cross=1 td=$&tclkb5
meas tran tt6e5 when v(t6)=$&half cross=1 td=$&tclkd5
meas tran td7e5 when v(d7)=$&half cross=1 td=$&tclkb5
meas tran tt7e5 when v(t7)=$&half cross=1 td=$&tclkd5

let clkb_ns = 0.5e9*(tclkb4 - tclk4 + tclkb5 - tclk5)
let clkd_ns = 0.5e9*(tclkd4 - tclk4 + tclkd5 - tclk5)
let dlast = vector(2)
let tlast = vector(2)
let tearly = vector(2)
let dn4 = vector(7)
let tn4 = vector(7)
let dn4[0] = td1e4 - tclk4
let tn4[0] = tt1e4 - tclk4
let dn4[1] = td2e4 - tclk4
let tn4[1] = tt2e4 - tclk4
let dn4[2] = td3e4 - tclk4
let tn4[2] = tt3e4 - tclk4
let dn4[3] = td4e4 - tclk4
let tn4[3] = tt4e4 - tclk4
let dn4[4] = td5e4 - tclk4
let tn4[4] = tt5e4 - tclk4
let dn4[5] = td6e4 - tclk4
let tn4[5] = tt6e4 - tclk4
let dn4[6] = td7e4 - tclk4
let tn4[6] = tt7e4 - tclk4
let dlast[0] = vecmax(dn4)
let tlast[0] = vecmax(tn4)
let tearly[0] = vecmin(tn4)
let dn5 = vector(7)
let tn5 = vector(7)
let dn5[0] = td1e5 - tclk5
let tn5[0] = tt1e5 - tclk5
let dn5[1] = td2e5 - tclk5
let tn5[1] = tt2e5 - tclk5
let dn5[2] = td3e5 - tclk5
let tn5[2] = tt3e5 - tclk5
let dn5[3] = td4e5 - tclk5
let tn5[3] = tt4e5 - tclk5
let dn5[4] = td5e5 - tclk5
let tn5[4] = tt5e5 - tclk5
let dn5[5] = td6e5 - tclk5
let tn5[5] = tt6e5 - tclk5
let dn5[6] = td7e5 - tclk5
let tn5[6] = tt7e5 - tclk5
let dlast[1] = vecmax(dn5)
let tlast[1] = vecmax(tn5)
let tearly[1] = vecmin(tn5)
let t_valid_ns = 1e9*vecmax(tlast)
let t_first_ns = 1e9*vecmin(tearly)
let margin = vector(2)
let margin[0] = tclkd4 - tclk4 - dlast[0]
let margin[1] = tclkd5 - tclk5 - dlast[1]
let setup_margin_ns = 1e9*vecmin(margin)
echo "clkb_ns = $&clkb_ns"
echo "clkd_ns = $&clkd_ns"
echo "t_valid_ns = $&t_valid_ns"
echo "t_first_ns = $&t_first_ns"
echo "setup_margin_ns = $&setup_margin_ns"

* supply currents over two cycles
meas tran iclkgen avg i(vddc) from=$&tclk4 to=$&tclk5
meas tran iretime avg i(vddr) from=$&tclk4 to=$&tclk5
meas tran iquant avg i(vddq) from=$&tclk4 to=$&tclk5
let i_clkgen_ua = -1e6*iclkgen
let i_retime_ua = -1e6*iretime
let i_quantizer_ua = -1e6*iquant
echo "i_clkgen_ua = $&i_clkgen_ua"
echo "i_retime_ua = $&i_retime_ua"
echo "i_quantizer_ua = $&i_quantizer_ua"
.endc
.end
