* Second-order 3-bit continuous-time delta-sigma modulator, analog macro
.include integrator.spice
.include dac.spice
.include quantizer.spice

* T1 is the lowest threshold's bit: T = 0000000 is the lowest code, 1111111 the highest.
.subckt dsm VDD VSS INP INN VCM VREF CLK RST T1 T2 T3 T4 T5 T6 T7

* bias, VCM and reference currents
xbias VDD VSS VCM cmref ib1 ib2 ib3 ib4 bias
xiref VDD VSS VREF ib3 odac oeldn osink oladn isink ieldp iladp iref

* While RST is high the DAC bias nodes charge from 1:12 mirrors of the reference currents and
* the spare bias current speeds up the iref amplifier. Every assertion of RST first upsets those
* nodes, so RST must stay high for 2 us each time, counted from the supply ramp at power-up.
xboost VDD VSS RST ib4 ib3 odac idac isink iret dac_boost

* loop filter; x1 = X1P - X1N, x2 = X2P - X2N, and the resonator feeds -g x2 back
xint1 VDD VSS RST INP INN vg1p vg1n x1p x1n x2n x2p cmref ib1 int1
xint2 VDD VSS RST x1p x1n vg2p vg2n x2p x2n cmref ib2 osink int2

* summing node y = x1 + x2 + b u - d v at alpha = 0.2
xsum INP INN x1p x1n x2p x2n VCM yp yn VSS summer

* feedback: a one in Tk sinks a unit from the P side
xdac VDD VSS T1 T2 T3 T4 T5 T6 T7 vg1p vg1n idac iret main_dac
xeld VDD VSS T1 T2 T3 T4 T5 T6 T7 yp yn oeldn ieldp eld_dac

* quantizer and retiming
xclk VDD VSS CLK clkb clkd clkgen
xq VDD VSS clkb yp yn VCM iladp oladn d1 d2 d3 d4 d5 d6 d7 quantizer
xrt VDD VSS clkd d1 d2 d3 d4 d5 d6 d7 T1 T2 T3 T4 T5 T6 T7 retime

* estimated wire loads
cw_vg1p vg1p VSS 20f
cw_vg1n vg1n VSS 20f
cw_yp yp VSS 30f
cw_yn yn VSS 30f
cw_x1p x1p VSS 25f
cw_x1n x1n VSS 25f
cw_x2p x2p VSS 25f
cw_x2n x2n VSS 25f
.ends
