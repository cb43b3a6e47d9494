powerup: supply at 90 % to the main DAC's full-scale differential current within 1 % of its final value
.include ../spice/dac.spice
.include ../spice/integrator.spice

.param t_release=2u

* The blocks around the DACs as the modulator connects them, T at full scale from real
* drivers and the input at +full scale, so that the first integrator stays near balance.
* The DAC reference inputs are ports, so that one copy gets the fast charge and one not.
.subckt harness vdd vref rst ib3 ib4 odac isink idac iret idiff iret_meter ield x1
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn isink ieldp iladp iref

xt1 0 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
xt2 0 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
xt3 0 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
xt4 0 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1
xt5 0 0 0 vdd vdd t5 sky130_fd_sc_hd__inv_1
xt6 0 0 0 vdd vdd t6 sky130_fd_sc_hd__inv_1
xt7 0 0 0 vdd vdd t7 sky130_fd_sc_hd__inv_1

* the ammeters read the DACs' output currents
xdac vdd 0 t1 t2 t3 t4 t5 t6 t7 dacp dacn idac iret main_dac
vmeterp dacp vg1p 0
vmetern dacn vg1n 0
xeld vdd 0 t1 t2 t3 t4 t5 t6 t7 eldp eldn oeldn ieldp eld_dac
vmeteryp eldp yp 0
vmeteryn eldn yn 0

* input driver follows VCM, 100 ohm per side
binp inp_drive 0 v=v(vcm)+0.5
binn inn_drive 0 v=v(vcm)-0.5
rinp inp_drive inp 100
rinn inn_drive inn 100

xint1 vdd 0 rst inp inn vg1p vg1n x1p x1n x2n x2p cmref ib1 int1
xint2 vdd 0 rst x1p x1n vg2p vg2n x2p x2n cmref ib2 osink int2
xsum inp inn x1p x1n x2p x2n vcm yp yn 0 summer
xladder vdd 0 vcm iladp oladn r0 rp1 rp2 rp3 rn1 rn2 rn3 ladder
cw_vg1p vg1p 0 20f
cw_vg1n vg1n 0 20f
cw_yp yp 0 30f
cw_yn yn 0 30f

* Readings in uA, through a 16 ns filter (a third of a clock period) so that the
* sub-nanosecond kick of the integrator's reset switches opening is not read as bias.
* With every unit on the P side, the N side carries the return sources alone.
bidiff idiff_raw 0 v=1e6*(i(vmetern)-i(vmeterp))
ridiff idiff_raw idiff 16k
cidiff idiff 0 1p
biret iret_raw 0 v=1e6*i(vmetern)
riret iret_raw iret_meter 16k
ciret iret_meter 0 1p
bield ield_raw 0 v=1e6*(i(vmeteryn)-i(vmeteryp))
rield ield_raw ield 16k
cield ield 0 1p
bx1 x1 0 v=v(x1p)-v(x1n)
.ends harness

* with the fast charge, reset released at t_release
vsupply vdd_source 0 pwl(0 0 200n {vdd})
rsupply vdd_source vdd 0.5
vreference vref_source 0 0.5
rreference vref_source vref 1k
vreset rst_source 0 pwl(0 0 200n {vdd} {t_release} {vdd} {t_release+1n} 0)
rreset rst_source rst 1k
xboosted vdd vref rst ib3 ib4 odac isink idac iret idiff iret_meter ield x1 harness
xboost vdd 0 rst ib4 ib3 odac idac isink iret dac_boost

* without it, reset released at 7 us as before; the reference outputs drive the DAC directly
vsupply_plain plain_source 0 pwl(0 0 200n {vdd})
rsupply_plain plain_source vdd_plain 0.5
vreference_plain vref_plain_source 0 0.5
rreference_plain vref_plain_source vref_plain 1k
vreset_plain rst_plain_source 0 pwl(0 0 200n {vdd} 7u {vdd} 7.001u 0)
rreset_plain rst_plain_source rst_plain 1k
xplain vdd_plain vref_plain rst_plain ib3_plain ib4_plain odac_plain isink_plain odac_plain isink_plain
+ idiff_plain iret_plain ield_plain x1_plain harness

.option method=gear klu
.control
save vdd vdd_plain rst idiff iret_meter ield x1 idiff_plain
tran 5n 10u

* supply at 90 % of its final value
meas tran supply_v find v(vdd) at=10u
let supply_90 = 0.9*supply_v
meas tran supply_90_s when v(vdd)=$&supply_90 rise=1

* each current settles when it enters 1 % of its value at 10 us and stays there
meas tran final_ua find v(idiff) at=10u
let error = abs(v(idiff)/final_ua - 1)
meas tran settled_s when error=0.01 cross=last
meas tran return_final_ua find v(iret_meter) at=10u
let return_error = abs(v(iret_meter)/return_final_ua - 1)
meas tran return_settled_s when return_error=0.01 cross=last
meas tran eld_final_ua find v(ield) at=10u
let eld_error = abs(v(ield)/eld_final_ua - 1)
meas tran eld_settled_s when eld_error=0.01 cross=last

* the copy without the fast charge, for the start-up it replaces and what it leaves behind
meas tran plain_supply_v find v(vdd_plain) at=10u
let plain_supply_90 = 0.9*plain_supply_v
meas tran plain_supply_90_s when v(vdd_plain)=$&plain_supply_90 rise=1
meas tran plain_final_ua find v(idiff_plain) at=10u
let plain_error = abs(v(idiff_plain)/plain_final_ua - 1)
meas tran plain_settled_s when plain_error=0.01 cross=last
meas tran x1_v find v(x1) at=10u
let rst_half = supply_v/2
meas tran release_s when v(rst)=$&rst_half fall=1

let supply_90_us = 1e6*supply_90_s
let settled_us = 1e6*settled_s
let release_us = 1e6*release_s
let return_ready_us = 1e6*return_settled_s - supply_90_us
let eld_ready_us = 1e6*eld_settled_s - supply_90_us
let plain_ready_us = 1e6*(plain_settled_s - plain_supply_90_s)
let residue_pct = 100*(final_ua/plain_final_ua - 1)
let x1_mv = 1000*x1_v

* A swapped ammeter or a DAC that carries nothing leaves ready_us unprinted, so the row fails.
if final_ua > 1
  let ready_us = settled_us - supply_90_us
  print supply_90_us settled_us final_ua ready_us release_us
else
  echo "no full-scale current at 10 us: final_ua = $&final_ua"
end
print return_final_ua return_ready_us eld_final_ua eld_ready_us plain_final_ua plain_ready_us residue_pct x1_mv
.endc
.end
