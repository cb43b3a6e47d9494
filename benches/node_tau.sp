node_tau: summing node, with the ELD DAC, time constant with the seven comparators, clock held low and held high
.include ../spice/quantizer.spice

* two copies: comparators in reset (a) and in evaluation (b)
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref
xsuma vcm vcm vcm vcm vcm vcm vcm ypa yna 0 summer
xqa vdd 0 clka ypa yna vcm iladp oladn da1 da2 da3 da4 da5 da6 da7 quantizer
xsumb vcm vcm vcm vcm vcm vcm vcm ypb ynb 0 summer
xqb vdd 0 clkb ypb ynb vcm iladp2 oladn2 db1 db2 db3 db4 db5 db6 db7 quantizer

* the ELD DAC at mid-scale on each node, and the node's wire load
xelda vdd 0 vdd vdd vdd vdd 0 0 0 ypa yna oeldn ieldp eld_dac
xeldb vdd 0 vdd vdd vdd vdd 0 0 0 ypb ynb oeldn2 ieldp2 eld_dac
cwa1 ypa 0 30f
cwa2 yna 0 30f
cwb1 ypb 0 30f
cwb2 ynb 0 30f

* the second copy's ladder currents, the loads of iref's other outputs
xiref2 vdd 0 vref ib4 odac2 oeldn2 osink2 oladn2 iret2 ieldp2 iladp2 iref
xmd1 odac odac 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3 osink osink 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd4 odac2 odac2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd6 osink2 osink2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 iret iret vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 iret2 iret2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vsupply vdd 0 {vdd}
vreference vref 0 0.5
vclocka clka 0 0
vclockb clkb 0 {vdd}

* differential AC current into each node
iacp1 0 ypa dc 0 ac 0.5
iacn1 yna 0 dc 0 ac 0.5
iacp2 0 ypb dc 0 ac 0.5
iacn2 ynb 0 dc 0 ac 0.5

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
ac dec 40 1meg 10g
let za = vdb(ypa,yna)
let zb = vdb(ypb,ynb)
let za3 = za[0] - 3
let zb3 = zb[0] - 3
meas ac fa when za=$&za3 fall=1
meas ac fb when zb=$&zb3 fall=1
let tau_reset_ns = 1e9/(2*pi*fa)
let tau_eval_ns = 1e9/(2*pi*fb)
let node_tau_ns = tau_reset_ns
if tau_eval_ns > node_tau_ns
  let node_tau_ns = tau_eval_ns
end
let node_ohm = 10^(za[0]/20)
echo "node_ohm = $&node_ohm"
echo "tau_reset_ns = $&tau_reset_ns"
echo "tau_eval_ns = $&tau_eval_ns"
echo "node_tau_ns = $&node_tau_ns"
.endc
.end
