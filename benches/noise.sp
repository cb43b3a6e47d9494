noise: in-band input-referred noise of the first integrator in the loop, DAC held at four ones
.include ../spice/integrator.spice
.include ../spice/dac.spice

* supply, bias and reference current
vsupply vdd 0 {vdd}
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
vreference vref_source 0 0.5
rreference vref_source vref 1k noisy=0
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref

* consumers of the bias and reference outputs
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oeldn oeldn oeldn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_osink osink osink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oladn oladn oladn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ieldp ieldp ieldp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_iladp iladp iladp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* first integrator, resonator inputs on the second integrator's outputs held at VCM
vreset reset_source 0 0
rreset reset_source rst 1k noisy=0
vx2 x2 0 {vdd/2}
xint1 vdd 0 rst inp inn vgp vgn outp outn x2 x2 cmref ib1 int1

* main DAC at four ones
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
xdac vdd 0 t1 t2 t3 t4 t5 t6 t7 vgp vgn odac iret main_dac

* summing network and the second integrator's input resistors, 80 kOhm, as load
vsum sum 0 {vdd/2}
vnext next 0 {vdd/2-0.2}
xsum sum sum outp outn sum sum sum ysp ysn 0 summer
xr2p1 outp r2p_1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p2 r2p_1 r2p_2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p3 r2p_2 r2p_3 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p4 r2p_3 r2p_4 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p5 r2p_4 r2p_5 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p6 r2p_5 r2p_6 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p7 r2p_6 r2p_7 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p8 r2p_7 next 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n1 outn r2n_1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n2 r2n_1 r2n_2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n3 r2n_2 r2n_3 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n4 r2n_3 r2n_4 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n5 r2n_4 r2n_5 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n6 r2n_5 r2n_6 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n7 r2n_6 r2n_7 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n8 r2n_7 next 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1

* Differential input around VDD/2 through 100 ohm per side. The driver's resistors are noiseless
* because their noise is the source's, not the modulator's.
vcommon common 0 {vdd/2}
vsignal signal 0 dc 0 ac 1
bdrivep drivep 0 v=v(common)+0.5*(v(signal)+v(servo))
bdriven driven 0 v=v(common)-0.5*(v(signal)+v(servo))
rdrivep drivep inp 100 noisy=0
rdriven driven inn 100 noisy=0

* Four ones leave one unit of differential current that only the input can carry, as it does on
* average in the running loop. A very slow servo sets that input and keeps the outputs centred;
* its loop gain is below 1e-5 from 20 Hz up.
gservo servo 0 outp outn 1n
cservo servo 0 1
rservo servo 0 1t noisy=0

* temperature for the resistor check
btemperature temperature 0 v=temper

* KLU stops .noise with an error, so the sparse solver is asked for
.options sparse

.control
op
let out_diff = abs(v(outp) - v(outn))
let input_resistance = (v(inp) - v(vgp))*100/(v(drivep) - v(inp)) + (v(inn) - v(vgn))*100/(v(driven) - v(inn))
let kelvin = v(temperature) + 273.15

* 97 points a decade put the last point within 7 Hz of 625 kHz
noise v(outp, outn) vsignal dec 97 20 625k 1

* ngspice integrates the input-referred density with the gain at the top of each step, which
* reads about 1 % high on this integrator, so the total is the trapezoid of the density
setplot noise1
let last = length(inoise_spectrum) - 1
let cumulative = integ(inoise_spectrum^2)
let band = cumulative[last]

setplot noise2

* No noisy twin is added. ngspice 45 ignores the isnoisy=0 in the plain library's res_high_po
* ("unrecognized parameter"), and the combined models that the header includes have none, so the
* kit's resistors already make 4kT/R here and a twin would count them twice. Instead the input
* resistors must read 4kTR over the band from their simulated resistance, or the figures are withheld.
let input_resistors = 0
foreach resistor xrip1 xrip2 xrin1 xrin2
  let input_resistors = input_resistors + inoise_total_r.xint1.xcore.xpassive.{$resistor}.rbody^2 + inoise_total_r.xint1.xcore.xpassive.{$resistor}.rhead^2
end
let expected = 4*1.380649e-23*op1.kelvin*op1.input_resistance*(noise1.frequency[noise1.last] - 20)
let resistor_ratio = noise1.band*input_resistors/inoise_total^2/expected

* input and resonator resistors of the first integrator
let resistors = input_resistors
foreach resistor xrgp1 xrgp2 xrgp3 xrgp4 xrgp5 xrgp6 xrgp7 xrgp8 xrgp9 xrgp10 xrgn1 xrgn2 xrgn3 xrgn4 xrgn5 xrgn6 xrgn7 xrgn8 xrgn9 xrgn10
  let resistors = resistors + inoise_total_r.xint1.xcore.xpassive.{$resistor}.rbody^2 + inoise_total_r.xint1.xcore.xpassive.{$resistor}.rhead^2
end

* the op-amp, its CMFB and compensation resistors included
let opamp = 0
foreach device xmb1 xmb2 xmb4 xm3 xm4 xm5 xm6 xm7 xm8 xmc3 xmc4
  let opamp = opamp + inoise_total.m.xint1.xcore.xota.{$device}.msky130_fd_pr__nfet_01v8^2
end
foreach device xmb3 xmb5 xmt xm1 xm2 xm9 xm10 xmc0 xmc1 xmc2
  let opamp = opamp + inoise_total.m.xint1.xcore.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach resistor xrzp xrzn xrsp1 xrsp2 xrsp3 xrsp4 xrsp5 xrsp6 xrsp7 xrsp8 xrsp9 xrsp10 xrsn1 xrsn2 xrsn3 xrsn4 xrsn5 xrsn6 xrsn7 xrsn8 xrsn9 xrsn10
  let opamp = opamp + inoise_total_r.xint1.xcore.xota.{$resistor}.rbody^2 + inoise_total_r.xint1.xcore.xota.{$resistor}.rhead^2
end

* The rest is nearly all the DAC's units, switches and return sources and the reference current
* that feeds them. The parts keep their shares of ngspice's total and are scaled to the trapezoid.
let scale = noise1.band/inoise_total^2
let noise_uv = 1e6*sqrt(noise1.band)
let noise_resistors_uv = 1e6*sqrt(scale*resistors)
let noise_opamp_uv = 1e6*sqrt(scale*opamp)
let noise_dac_uv = 1e6*sqrt(scale*(inoise_total^2 - resistors - opamp))

if op1.out_diff gt 10m
  echo "error: the servo left the outputs $&op1.out_diff V apart"
else
  if abs(resistor_ratio - 1) gt 0.05
    echo "error: the input resistors read $&resistor_ratio times 4kTR, so the kit's resistors are not noisy as assumed"
  else
    echo "noise_uv = $&noise_uv"
    echo "noise_resistors_uv = $&noise_resistors_uv"
    echo "noise_opamp_uv = $&noise_opamp_uv"
    echo "noise_dac_uv = $&noise_dac_uv"
  end
end
.endc
.end
