DAC operating point: unit and return currents, saturation margins, common-mode balance

* The margins probe devices by their schematic names, which the extracted array does not keep:
* run this design bench with signoff sim --schematic. No row uses it.

* supplies, one per cell for its current
vdd vdd 0 {vdd}
vddm vddmain 0 {vdd}
vdde vddeld 0 {vdd}

* The iref cell is replaced by VREF across seven resistor units, copied by bench
* sources with 100 MOhm, so I_u tracks the resistor corner as on chip.
vref vref 0 0.5
xr1 vref rr1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr2 rr1 rr2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr3 rr2 rr3 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr4 rr3 rr4 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr5 rr4 rr5 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr6 rr5 rr6 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr7 rr6 0 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
fref 0 iref vref -1
rref iref 0 100meg
fret iret 0 vref -1
rret iret 0 100meg
felpn 0 ibn vref -1
relpn ibn 0 100meg
felpp ibp 0 vref -1
relpp ibp 0 100meg

* code 4, units 1 to 4 steered to IOUTP
vhi hi 0 {vdd}
rt1 hi t1 1k
rt2 hi t2 1k
rt3 hi t3 1k
rt4 hi t4 1k
rt5 0 t5 1k
rt6 0 t6 1k
rt7 0 t7 1k

* main DAC with an ammeter on each unit
xarray 0 iref u1 u2 u3 u4 u5 u6 u7 dac_array
vu1 u1 s1 0
vu2 u2 s2 0
vu3 u3 s3 0
vu4 u4 s4 0
vu5 u5 s5 0
vu6 u6 s6 0
vu7 u7 s7 0
xswitch vddmain 0 t1 t2 t3 t4 t5 t6 t7 s1 s2 s3 s4 s5 s6 s7 outp outn iret dac_switch

* virtual grounds at VCM - 0.2 V
vp outp 0 {vdd/2-0.2}
vn outn 0 {vdd/2-0.2}

* ELD DAC, summing node at VCM
xeld vddeld 0 t1 t2 t3 t4 t5 t6 t7 yp yn ibn ibp eld_dac
vyp yp 0 {vdd/2}
vyn yn 0 {vdd/2}

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op

* reference and units
let iu = -i(vref)*1e6
echo "iu_ua = $&iu"
let unit1 = -i(vu1)*1e6
echo "unit1_ua = $&unit1"
let unit2 = -i(vu2)*1e6
echo "unit2_ua = $&unit2"
let unit3 = -i(vu3)*1e6
echo "unit3_ua = $&unit3"
let unit4 = -i(vu4)*1e6
echo "unit4_ua = $&unit4"
let unit5 = -i(vu5)*1e6
echo "unit5_ua = $&unit5"
let unit6 = -i(vu6)*1e6
echo "unit6_ua = $&unit6"
let unit7 = -i(vu7)*1e6
echo "unit7_ua = $&unit7"
let units = vector(7)
let units[0] = unit1
let units[1] = unit2
let units[2] = unit3
let units[3] = unit4
let units[4] = unit5
let units[5] = unit6
let units[6] = unit7
let gain_error = (mean(units)/(iu) - 1)*100
echo "unit_gain_error_pct = $&gain_error"

* return sources from the currents at the outputs
let sink_p = unit1 + unit2 + unit3 + unit4
let sink_n = unit5 + unit6 + unit7
let return_p = sink_p + i(vp)*1e6
let return_n = sink_n + i(vn)*1e6
echo "return_p_ua = $&return_p"
echo "return_n_ua = $&return_n"
let return_ratio_p = return_p/(2*iu)
let return_ratio_n = return_n/(2*iu)
echo "return_p_per_2iu = $&return_ratio_p"
echo "return_n_per_2iu = $&return_ratio_n"

* common-mode sink per side, 1.5 I_u by design
let net_p = -i(vp)*1e6
let net_n = -i(vn)*1e6
let cm_net = (net_p + net_n)/2
let cm_error = (cm_net/(1.5*iu) - 1)*100
echo "net_sink_p_ua = $&net_p"
echo "net_sink_n_ua = $&net_n"
echo "cm_sink_ua = $&cm_net"
echo "cm_sink_error_pct = $&cm_error"

* Saturation margins. A stack is judged by its drain-side device, whose margin is the stack's own.
let unit_margin = vector(7)
let unit_margin[0] = @m.xarray.xmu1a.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmu1a.msky130_fd_pr__nfet_01v8[vdsat]
let unit_margin[1] = @m.xarray.xmu2a.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmu2a.msky130_fd_pr__nfet_01v8[vdsat]
let unit_margin[2] = @m.xarray.xmu3a.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmu3a.msky130_fd_pr__nfet_01v8[vdsat]
let unit_margin[3] = @m.xarray.xmu4a.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmu4a.msky130_fd_pr__nfet_01v8[vdsat]
let unit_margin[4] = @m.xarray.xmu5a.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmu5a.msky130_fd_pr__nfet_01v8[vdsat]
let unit_margin[5] = @m.xarray.xmu6a.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmu6a.msky130_fd_pr__nfet_01v8[vdsat]
let unit_margin[6] = @m.xarray.xmu7a.msky130_fd_pr__nfet_01v8[vds] - @m.xarray.xmu7a.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin = vector(7)
let switch_margin[0] = @m.xswitch.xmsp1.msky130_fd_pr__nfet_01v8[vds] - @m.xswitch.xmsp1.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin[1] = @m.xswitch.xmsp2.msky130_fd_pr__nfet_01v8[vds] - @m.xswitch.xmsp2.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin[2] = @m.xswitch.xmsp3.msky130_fd_pr__nfet_01v8[vds] - @m.xswitch.xmsp3.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin[3] = @m.xswitch.xmsp4.msky130_fd_pr__nfet_01v8[vds] - @m.xswitch.xmsp4.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin[4] = @m.xswitch.xmsn5.msky130_fd_pr__nfet_01v8[vds] - @m.xswitch.xmsn5.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin[5] = @m.xswitch.xmsn6.msky130_fd_pr__nfet_01v8[vds] - @m.xswitch.xmsn6.msky130_fd_pr__nfet_01v8[vdsat]
let switch_margin[6] = @m.xswitch.xmsn7.msky130_fd_pr__nfet_01v8[vds] - @m.xswitch.xmsn7.msky130_fd_pr__nfet_01v8[vdsat]
let return_margin = vector(4)
let return_margin[0] = abs(@m.xswitch.xmrp1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xswitch.xmrp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let return_margin[1] = abs(@m.xswitch.xmrp2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xswitch.xmrp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let return_margin[2] = abs(@m.xswitch.xmrn1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xswitch.xmrn1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let return_margin[3] = abs(@m.xswitch.xmrn2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xswitch.xmrn2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let unit_margin_min = vecmin(unit_margin)*1e3
let switch_margin_min = vecmin(switch_margin)*1e3
let return_margin_min = vecmin(return_margin)*1e3
echo "unit_margin_mv = $&unit_margin_min"
echo "switch_margin_mv = $&switch_margin_min"
echo "return_margin_mv = $&return_margin_min"
let unit_drain = v(u1)*1e3
let switch_rail = v(xswitch.vswh)*1e3
let iret_node = v(iret)*1e3
let iref_node = v(iref)*1e3
echo "unit_drain_mv = $&unit_drain"
echo "switch_rail_mv = $&switch_rail"
echo "iret_node_mv = $&iret_node"
echo "iref_node_mv = $&iref_node"

* ELD DAC, common-mode current into the summing node and the shift it gives across the 2.43 kOhm node
let eld_p = -i(vyp)*1e6
let eld_n = -i(vyn)*1e6
let eld_cm = (eld_p + eld_n)/2
let eld_cm_shift = -eld_cm*2.43
echo "eld_net_sink_p_ua = $&eld_p"
echo "eld_net_sink_n_ua = $&eld_n"
echo "eld_cm_sink_ua = $&eld_cm"
echo "eld_cm_shift_mv = $&eld_cm_shift"
let eld_unit_margin = @m.xeld.xmu1.msky130_fd_pr__nfet_01v8[vds] - @m.xeld.xmu1.msky130_fd_pr__nfet_01v8[vdsat]
let eld_switch_margin = @m.xeld.xmsp1.msky130_fd_pr__nfet_01v8[vds] - @m.xeld.xmsp1.msky130_fd_pr__nfet_01v8[vdsat]
let eld_return_margin = abs(@m.xeld.xmrp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xeld.xmrp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let eld_unit_margin = eld_unit_margin*1e3
let eld_switch_margin = eld_switch_margin*1e3
let eld_return_margin = eld_return_margin*1e3
echo "eld_unit_margin_mv = $&eld_unit_margin"
echo "eld_switch_margin_mv = $&eld_switch_margin"
echo "eld_return_margin_mv = $&eld_return_margin"
let ibp_node = v(ibp)*1e3
echo "ibp_node_mv = $&ibp_node"

* supply current of each block
let idd_main = -i(vddm)*1e6
let idd_eld = -i(vdde)*1e6
echo "idd_main_ua = $&idd_main"
echo "idd_eld_ua = $&idd_eld"
.endc
.end
