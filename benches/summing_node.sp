summing_node: node gains from the input and both integrator outputs, and each ELD unit's step at the node
.include ../spice/quantizer.spice

* bias and reference as in the modulator
vsupply vdd 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 1k
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref

* the summer with the ELD DAC, the comparators in reset and the node's wire load, as in the modulator
xsum inp inn x1p x1n x2p x2n vcm yp yn 0 summer
xeld vdd 0 t1 t2 t3 t4 t5 t6 t7 yp yn oeldn ieldp eld_dac
xq vdd 0 clkb yp yn vcm iladp oladn d1 d2 d3 d4 d5 d6 d7 quantizer
vclock clkb 0 0
cw_yp yp 0 30f
cw_yn yn 0 30f

* consumers of the bias and reference outputs that the DACs and op-amps would be
xd_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_odac odac odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_osink osink osink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_iret iret iret vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* input (100 ohm driver as in the loop benches) and integrator outputs (10 ohm, a closed-loop
* op-amp) around VCM; du, dx1 and dx2 set their differential levels in volts
vdu du 0 0
vdx1 dx1 0 0
vdx2 dx2 0 0
binp inp_drive 0 v=v(vcm) + 0.5*v(du)
binn inn_drive 0 v=v(vcm) - 0.5*v(du)
bx1p x1p_drive 0 v=v(vcm) + 0.5*v(dx1)
bx1n x1n_drive 0 v=v(vcm) - 0.5*v(dx1)
bx2p x2p_drive 0 v=v(vcm) + 0.5*v(dx2)
bx2n x2n_drive 0 v=v(vcm) - 0.5*v(dx2)
rinp inp_drive inp 100
rinn inn_drive inn 100
rx1p x1p_drive x1p 10
rx1n x1n_drive x1n 10
rx2p x2p_drive x2p 10
rx2n x2n_drive x2n 10

* thermometer code, all low to start
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0

* Each gain is read between steps of +-0.1 V at the driver, against the pin's own differential
* voltage, so the driver's resistance drops out. The ELD units are read against the all-low code.

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op
let high = v(vdd)
set high = $&high

alter vdu dc = 0.1
op
let node = v(yp) - v(yn)
let pin = v(inp) - v(inn)
set upper = $&node
set upper_pin = $&pin
alter vdu dc = -0.1
op
let gain = (v(yp) - v(yn) - $upper)/(v(inp) - v(inn) - $upper_pin)
echo gain_input = $&gain
alter vdu dc = 0

alter vdx1 dc = 0.1
op
let node = v(yp) - v(yn)
let pin = v(x1p) - v(x1n)
set upper = $&node
set upper_pin = $&pin
alter vdx1 dc = -0.1
op
let gain = (v(yp) - v(yn) - $upper)/(v(x1p) - v(x1n) - $upper_pin)
echo gain_int1 = $&gain
alter vdx1 dc = 0

alter vdx2 dc = 0.1
op
let node = v(yp) - v(yn)
let pin = v(x2p) - v(x2n)
set upper = $&node
set upper_pin = $&pin
alter vdx2 dc = -0.1
op
let gain = (v(yp) - v(yn) - $upper)/(v(x2p) - v(x2n) - $upper_pin)
echo gain_int2 = $&gain
alter vdx2 dc = 0

op
let node = v(yp) - v(yn)
set base = $&node
foreach k 1 2 3 4 5 6 7
  alter vt$k dc = $high
  op
  let step_mv = (v(yp) - v(yn) - $base)*1e3
  echo eld_step_$k{_mv} = $&step_mv
  alter vt$k dc = 0
end
.endc
.end
