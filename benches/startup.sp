bias start-up from a slow and a fast supply ramp

* slow ramp of 100 us through 10 ohm
vramp_slow source_slow 0 pwl(0 0 100u {vdd})
rsource_slow source_slow vdd_slow 10
xslow vdd_slow 0 vcm_slow cmref_slow ib1_slow ib2_slow ib3_slow ib4_slow bias
vsense_slow ib1_slow ib1_diode_slow 0
xd1_slow ib1_diode_slow ib1_diode_slow 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd2_slow ib2_slow ib2_slow 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd3_slow ib3_slow ib3_slow 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd4_slow ib4_slow ib4_slow 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* fast ramp of 1 us through 10 ohm
vramp_fast source_fast 0 pwl(0 0 1u {vdd})
rsource_fast source_fast vdd_fast 10
xfast vdd_fast 0 vcm_fast cmref_fast ib1_fast ib2_fast ib3_fast ib4_fast bias
vsense_fast ib1_fast ib1_diode_fast 0
xd1_fast ib1_diode_fast ib1_diode_fast 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd2_fast ib2_fast ib2_fast 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd3_fast ib3_fast ib3_fast 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd4_fast ib4_fast ib4_fast 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
tran 20n 130u
let i_slow = i(vsense_slow)
let i_fast = i(vsense_fast)
meas tran final_slow_a find i_slow at=129u
meas tran final_fast_a find i_fast at=129u
let th_slow = 0.95*final_slow_a
let th_fast = 0.95*final_fast_a
meas tran t95_slow when i_slow=$&th_slow rise=last
meas tran t95_fast when i_fast=$&th_fast rise=last

* slow ramp: time after the ramp's end (negative when the bias is up before the supply);
* fast ramp: time from the ramp's start, so the figure always includes a real start-up
let settle_slow_us = 1e6*(t95_slow - 100u)
let settle_fast_us = 1e6*t95_fast
let settle_us = settle_fast_us
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
meas tran vdd_at_95_v find v(vdd_slow) at=$&t95_slow
let ib1_ua = 1e6*final_slow_a
print ib1_ua settle_slow_us settle_fast_us settle_us
.endc
.end
