rc: each integrator's input resistor, capacitor and the resonator resistor at this corner

* Every resistor carries 0.1 V from a source to a virtual ground held at 0.7 V, and each
* capacitor's current is read at its virtual ground while its output end moves, so the other
* branches at that node carry no signal. Reset switches are off and the int2 sinks are off.
vdd vdd 0 {vdd}
vrst rst 0 0
vground ground 0 0.7

* first integrator
vin1p in1p 0 0.8
vin1n in1n 0 0.8
vres1p res1p 0 0.8
vres1n res1n 0 0.7
vvg1p ground vg1p 0
vvg1n ground vg1n 0
vout1p out1p 0 dc 0.9 ac 1
vout1n out1n 0 dc 0.9 ac 1
xint1 vdd 0 rst in1p in1n vg1p vg1n out1p out1n res1p res1n integ1

* second integrator
vin2p in2p 0 0.8
vin2n in2n 0 0.8
vvg2p ground vg2p 0
vvg2n ground vg2n 0
vout2p out2p 0 dc 0.9 ac 1
vout2n out2n 0 dc 0.9 ac 1
xint2 vdd 0 rst in2p in2n vg2p vg2n out2p out2n 0 integ2

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op
let r1_kohm = 0.1/(-i(vin1p) - i(vin1n))*2/1e3
let rg_kohm = 0.1/(-i(vres1p))/1e3
let r2_kohm = 0.1/(-i(vin2p) - i(vin2n))*2/1e3
echo "r1_kohm = $&r1_kohm"
echo "rg_kohm = $&rg_kohm"
echo "r2_kohm = $&r2_kohm"

* C1P runs from VG1P to OUT1N and C1N from VG1N to OUT1P
ac lin 1 1meg 1meg
let c1_pf = (abs(i(vvg1p)) + abs(i(vvg1n)))/2/(2*pi*1e6)*1e12
let c2_pf = (abs(i(vvg2p)) + abs(i(vvg2n)))/2/(2*pi*1e6)*1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc
.end
