operating point of the integrators and the ladder with their DC loads, and the margins of their current sources
.include ../spice/integrator.spice

* supply, bias and reference current
vdd vdd 0 {vdd}
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
vref vref_source 0 0.5
rref vref_source vref 1k
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref

* consumers of the bias and reference outputs
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oeldn oeldn oeldn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_iret iret iret vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_ieldp ieldp ieldp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* the quantizer's ladder on ILADP and OLADN, as the quantizer connects it
xladder vdd 0 vcm iladp oladn r0 rp1 rp2 rp3 rn1 rn2 rn3 ladder

* input driver at VCM, summing node at VDD/2
vdrive drive 0 {vdd/2}
rdrivep drive inp 100
rdriven drive inn 100
vsum sum 0 {vdd/2}
vreset reset_source 0 0
rreset reset_source rst 1k

* the two integrators as the modulator connects them, resonator feeding -g x2
xint1 vdd 0 rst inp inn vg1p vg1n x1p x1n x2n x2p cmref ib1 int1
xint2 vdd 0 rst x1p x1n vg2p vg2n x2p x2n cmref ib2 osink int2

* main DAC common-mode sink, 1.5 I_u per side mirrored from ODAC
xdacd odac odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xdacp vg1p odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
xdacn vg1n odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1

* summing network
xsum sum sum x1p x1n x2p x2n sum ysp ysn 0 summer

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op
let vg1_cm = (v(vg1p) + v(vg1n))/2
let vg2_cm = (v(vg2p) + v(vg2n))/2
let x1_cm = (v(x1p) + v(x1n))/2
let x2_cm = (v(x2p) + v(x2n))/2
print vg1_cm vg2_cm x1_cm x2_cm v(vcm)

* V_DS - V_DSAT of each tail device, the main pairs and the CMFB pairs
let tail_margin_int1_mv = 1000*(abs(@m.xint1.xcore.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xcore.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let tail_margin_int2_mv = 1000*(abs(@m.xint2.xcore.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint2.xcore.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cmfb_tail_margin_int1_mv = 1000*(abs(@m.xint1.xcore.xota.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xcore.xota.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cmfb_tail_margin_int2_mv = 1000*(abs(@m.xint2.xcore.xota.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint2.xcore.xota.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
print tail_margin_int1_mv tail_margin_int2_mv cmfb_tail_margin_int1_mv cmfb_tail_margin_int2_mv

* V_DS - V_DSAT of the iref cascodes that draw from the ladder's top and feed its bottom
let ladder_top_margin_mv = 1000*(abs(@m.xiref.xmn3c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xiref.xmn3c.msky130_fd_pr__nfet_01v8[vdsat]))
let ladder_bottom_margin_mv = 1000*(abs(@m.xiref.xmp4c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xiref.xmp4c.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let ladder_cascode_margin_mv = ladder_top_margin_mv
if ladder_bottom_margin_mv lt ladder_top_margin_mv
  let ladder_cascode_margin_mv = ladder_bottom_margin_mv
end

* R0 is strapped to VCM, so a difference between the top and bottom currents shows as the string's
* midpoint moving off VCM, by 1.5 steps times the difference
let ladder_centre_mv = 1000*((v(rp3) + v(rn3))/2 - v(vcm))
print ladder_top_margin_mv ladder_bottom_margin_mv ladder_cascode_margin_mv ladder_centre_mv
.endc
.end
