iref loop gain by current injection at the reference resistor and at the amplifier output

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xd_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* 0.5 V reference through 1 kOhm
vref vref_source 0 0.5
rref vref_source vref 1k

xdut vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref

* consumers: NMOS diodes on the sources, PMOS diodes on the sinks
vsense_dac odac odac_diode 0
xd_odac odac_diode odac_diode 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oeldn oeldn oeldn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_osink osink osink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oladn oladn oladn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_iret iret iret vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_ieldp ieldp ieldp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_iladp iladp iladp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

iinject_x 0 xdut.x dc 0 ac 0
iinject_ao 0 xdut.ao dc 0 ac 0

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op
let iu_ua = 1e6*i(vsense_dac)
let vref_error_mv = 1000*(v(xdut.x) - v(vref))
print iu_ua vref_error_mv

* the amplifier and the driver are nearly unilateral, so the product of the
* two node-to-node transfers is the loop gain
alter @iinject_x[acmag] = 1u
ac dec 40 10 1g
let forward = v(xdut.ao)/v(xdut.x)
alter @iinject_x[acmag] = 0
alter @iinject_ao[acmag] = 1u
ac dec 40 10 1g
let loop = -ac1.forward*v(xdut.x)/v(xdut.ao)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=last
meas ac unity_phase_deg find loop_deg when loop_db=0 fall=last
meas ac loop_gain_db find loop_db at=10
let ugf_mhz = unity_hz/1e6
let pm_deg = 180 + unity_phase_deg
if pm_deg > 180
  echo "loop gain is not minimum phase at its crossover"
  let pm_deg = 0
end
print ugf_mhz pm_deg
.endc
.end
