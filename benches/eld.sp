eld: excess loop delay from the CLK pin to the main DAC's differential current at 50 %
.include ../spice/dac.spice
.include ../spice/quantizer.spice

* bias, reference and the stages of the path as in the modulator
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref
xclk vdd 0 clk clkb clkd clkgen
xq vdd 0 clkb yp yn vcm iladp oladn d1 d2 d3 d4 d5 d6 d7 quantizer
xrt vdd 0 clkd d1 d2 d3 d4 d5 d6 d7 t1 t2 t3 t4 t5 t6 t7 retime
xdac vdd 0 t1 t2 t3 t4 t5 t6 t7 vgp vgn odac iret main_dac
xeld vdd 0 t1 t2 t3 t4 t5 t6 t7 yp yn oeldn ieldp eld_dac

* the op-amps' and the second integrator's bias inputs, as NMOS diodes
xmb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 osink osink 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vsupply vdd 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 1k

* virtual grounds held at VCM - 0.2 V; the ammeters read the DAC's output currents
bground vg_drive 0 v=v(vcm)-0.2
vmeterp vg_drive vgp 0
vmetern vg_drive vgn 0

* quantizer input toggles between y = +0.5 and -0.5 mid-cycle, 2.43 kOhm per side like the summer;
* toggle=-1 starts it high
.param toggle=1
bnodep yp_drive 0 v=v(vcm)+0.05*v(toggle)
bnoden yn_drive 0 v=v(vcm)-0.05*v(toggle)
vtoggle toggle 0 pulse({-toggle} {toggle} 26n 1n 1n 49n 100n)
rnodep yp_drive yp 2.43k
rnoden yn_drive yn 2.43k

* 20 MHz clock with 0.2 ns edges through 50 ohm, measured at its seventh rising edge, where y
* steps from +0.5 to -0.5. The circuit sits at its operating point until the clock starts, so the
* clock starts at once: the eleventh edge read 4.2086 ns at tt after a 1 us, a 100 ns and no
* start alike. The delay still creeps up by half its remaining distance every 100 ns, and the
* seventh edge reads 3 ps short of the eleventh at tt and slow. The model reads the fifth edge
* with the toggle started high, where y steps the other way and the delay is 0.12 ns shorter at
* tt and 0.29 ns at slow.
.param t_clock=0 t_edge={t_clock + 0.29u}
vclock clk_source 0 pulse(0 {vdd} {t_clock} 0.2n 0.2n 24.8n 50n)
rclock clk_source clk 50

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

* The next edge sees y step back, so eld_next_ns is the delay of the other direction of the
* code. The run ends 15 ns after it, twice the delay's limit.
.tran 0.1n {t_edge + 75n}
.meas tran delay trig v(clk) val={vdd/2} td={t_edge} rise=1 targ par('(i(vmeterp)-i(vmetern))*1e6') val=0 td={t_edge} cross=1
.meas tran eld_ns param='delay*1e9'
.meas tran next trig v(clk) val={vdd/2} td={t_edge + 50n} rise=1 targ par('(i(vmeterp)-i(vmetern))*1e6') val=0 td={t_edge + 50n} cross=1
.meas tran eld_next_ns param='next*1e9'
.end
