v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=CLKB}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=CLKD}
T {comparator clock} -400 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_16.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=CLKB}
T {sharp edges into seven comparators, the dummies need them} -60 30 0 0 0.2 0.2 {}
T {delayed clock for the retime flops} -400 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 250 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 250 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 40 250 0 0 {name=l4 lab=DRVB}
T {drives the delay resistor} -60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l5 lab=DRVB}
C {devices/lab_pin.sym} 200 280 0 0 {name=l6 lab=RMID}
C {devices/lab_pin.sym} 180 250 0 0 {name=l7 lab=VSS}
T {two 10 kOhm units: the RC delay moves less over corners than gates do} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l8 lab=RMID}
C {devices/lab_pin.sym} 400 280 0 0 {name=l9 lab=DRC}
C {devices/lab_pin.sym} 380 250 0 0 {name=l10 lab=VSS}
T {second unit of the delay resistor} 430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=C1 model=cap_mim_m3_1 W=9.0 L=9.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=l11 lab=DRC}
C {devices/lab_pin.sym} 600 280 0 0 {name=l12 lab=VSS}
T {with R1 and R2 sets most of the 3.3 ns delay} 630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=MSQP L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 820 160 0 1 {name=l101 lab=VDD}
T {squares the slow RC edge; sizes of the kit inv_1 it replaces} 840 126 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MSQN L=0.15 W=0.65 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 250 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 820 280 0 1 {name=l103 lab=VSS}
N 820 190 820 205 {}
N 820 205 820 220 {}
N 780 160 760 160 {}
N 760 160 760 205 {}
N 760 205 760 250 {}
N 760 250 780 250 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 265 0 0 {name=CSQ model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 295 0 0 {name=l104 lab=VSS}
T {about 5 fF (9 fC a swing), so that the step control follows the edge at the default chgtol} 920 290 0 0 0.2 0.2 {}
N 820 205 900 205 {}
N 900 205 900 235 {}
N 900 205 1160 205 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MDNP L=0.15 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l106 lab=VDD}
T {first stage of the CLKD buffer, sized as the kit clkbuf_2 it replaces} 1240 126 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MDNN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l108 lab=VSS}
N 1220 190 1220 205 {}
N 1220 205 1220 220 {}
N 1180 160 1160 160 {}
N 1160 160 1160 205 {}
N 1160 205 1160 250 {}
N 1160 250 1180 250 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 265 0 0 {name=CDN model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 295 0 0 {name=l109 lab=VSS}
T {5 fF, as CSQ} 1320 290 0 0 0.2 0.2 {}
N 1220 205 1300 205 {}
N 1300 205 1300 235 {}
N 1300 205 1560 205 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 160 0 0 {name=MDP L=0.15 W=2.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l111 lab=VDD}
T {drives seven flop clocks and the wire; the kit clkbuf_2 output stage} 1640 126 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MDN L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l113 lab=VSS}
N 1620 190 1620 205 {}
N 1620 205 1620 220 {}
N 1580 160 1560 160 {}
N 1560 160 1560 205 {}
N 1560 205 1560 250 {}
N 1560 250 1580 250 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 265 0 0 {name=CD model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 295 0 0 {name=l114 lab=VSS}
T {as CSQ: the flop gates on CLKD hold little charge each} 1720 290 0 0 0.2 0.2 {}
N 1620 205 1700 205 {}
N 1700 205 1700 235 {}
N 1700 205 1800 205 {}
C {devices/lab_pin.sym} 1800 205 0 1 {name=l115 lab=CLKD}
N 600 220 600 205 {}
N 600 205 760 205 {}
