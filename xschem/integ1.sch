v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VGP}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VGN}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=OUTP}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=OUTN}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=RSP}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=RSN}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RIP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=RIP_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R1 = 20 kOhm, two units} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RIP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l4 lab=RIP_1}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=VGP}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=RIN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l7 lab=INN}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l8 lab=RIN_1}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l9 lab=VSS}
T {R1 = 20 kOhm, two units} 1210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RIN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l10 lab=RIN_1}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l11 lab=VGN}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=C1P model=cap_mim_m3_1 W=28.63 L=28.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l13 lab=VGP}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l14 lab=OUTN}
T {C1 = 1.657 pF, from c1 and the output scale of 1.75} 2330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1N model=cap_mim_m3_1 W=28.63 L=28.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l15 lab=VGN}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l16 lab=OUTP}
T {C1 = 1.657 pF, from c1 and the output scale of 1.75} 2890 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2860 0 0 {name=MI1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2830 0 1 {name=l245 lab=RSTB}
C {devices/lab_pin.sym} 2220 2860 0 0 {name=l246 lab=RST}
C {devices/lab_pin.sym} 2260 2890 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2260 2860 0 1 {name=l248 lab=VSS}
T {RST inverter, minimum} 2330 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2860 0 0 {name=MI2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2830 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 2780 2860 0 0 {name=l250 lab=RST}
C {devices/lab_pin.sym} 2820 2890 0 1 {name=l251 lab=RSTB}
C {devices/lab_pin.sym} 2820 2860 0 1 {name=l252 lab=VDD}
T {RST inverter, minimum} 2890 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3080 0 0 {name=MRO1 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l253 lab=OUTP}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l254 lab=RST}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l255 lab=OUTN}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l256 lab=VSS}
T {output reset, lvt so that it conducts at VCM = 0.81 V} 90 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 3080 0 0 {name=MRO2 L=0.35 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 3050 0 1 {name=l257 lab=OUTN}
C {devices/lab_pin.sym} 540 3080 0 0 {name=l258 lab=RSTB}
C {devices/lab_pin.sym} 580 3110 0 1 {name=l259 lab=OUTP}
C {devices/lab_pin.sym} 580 3080 0 1 {name=l260 lab=VDD}
T {output reset, lvt PMOS half} 650 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 3080 0 0 {name=MRV1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 3050 0 1 {name=l261 lab=VGP}
C {devices/lab_pin.sym} 1100 3080 0 0 {name=l262 lab=RST}
C {devices/lab_pin.sym} 1140 3110 0 1 {name=l263 lab=VGN}
C {devices/lab_pin.sym} 1140 3080 0 1 {name=l264 lab=VSS}
T {virtual ground reset} 1210 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 3080 0 0 {name=MRV2 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 3050 0 1 {name=l265 lab=VGN}
C {devices/lab_pin.sym} 1660 3080 0 0 {name=l266 lab=RSTB}
C {devices/lab_pin.sym} 1700 3110 0 1 {name=l267 lab=VGP}
C {devices/lab_pin.sym} 1700 3080 0 1 {name=l268 lab=VDD}
T {virtual ground reset, lvt PMOS half} 1770 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RGP1 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=lg1 lab=RSP}
C {devices/lab_pin.sym} 0 250 0 1 {name=lg2 lab=RGP_1}
C {devices/lab_pin.sym} -20 220 0 0 {name=lg3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 220 0 0 {name=RGP2 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 190 0 1 {name=lg4 lab=RGP_1}
C {devices/lab_pin.sym} 280 250 0 1 {name=lg5 lab=RGP_2}
C {devices/lab_pin.sym} 260 220 0 0 {name=lg6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 220 0 0 {name=RGP3 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 190 0 1 {name=lg7 lab=RGP_2}
C {devices/lab_pin.sym} 560 250 0 1 {name=lg8 lab=RGP_3}
C {devices/lab_pin.sym} 540 220 0 0 {name=lg9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 220 0 0 {name=RGP4 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 190 0 1 {name=lg10 lab=RGP_3}
C {devices/lab_pin.sym} 840 250 0 1 {name=lg11 lab=RGP_4}
C {devices/lab_pin.sym} 820 220 0 0 {name=lg12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 220 0 0 {name=RGP5 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 190 0 1 {name=lg13 lab=RGP_4}
C {devices/lab_pin.sym} 1120 250 0 1 {name=lg14 lab=RGP_5}
C {devices/lab_pin.sym} 1100 220 0 0 {name=lg15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 220 0 0 {name=RGP6 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 190 0 1 {name=lg16 lab=RGP_5}
C {devices/lab_pin.sym} 1400 250 0 1 {name=lg17 lab=RGP_6}
C {devices/lab_pin.sym} 1380 220 0 0 {name=lg18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 220 0 0 {name=RGP7 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 190 0 1 {name=lg19 lab=RGP_6}
C {devices/lab_pin.sym} 1680 250 0 1 {name=lg20 lab=RGP_7}
C {devices/lab_pin.sym} 1660 220 0 0 {name=lg21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1960 220 0 0 {name=RGP8 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 190 0 1 {name=lg22 lab=RGP_7}
C {devices/lab_pin.sym} 1960 250 0 1 {name=lg23 lab=RGP_8}
C {devices/lab_pin.sym} 1940 220 0 0 {name=lg24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 220 0 0 {name=RGP9 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 190 0 1 {name=lg25 lab=RGP_8}
C {devices/lab_pin.sym} 2240 250 0 1 {name=lg26 lab=RGP_9}
C {devices/lab_pin.sym} 2220 220 0 0 {name=lg27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 220 0 0 {name=RGP10 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 190 0 1 {name=lg28 lab=RGP_9}
C {devices/lab_pin.sym} 2520 250 0 1 {name=lg29 lab=VGP}
C {devices/lab_pin.sym} 2500 220 0 0 {name=lg30 lab=VSS}
T {R_g = 1972 kOhm, ten segments of 197 kOhm at W = 0.35, from g} 0 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RGN1 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=lg31 lab=RSN}
C {devices/lab_pin.sym} 0 550 0 1 {name=lg32 lab=RGN_1}
C {devices/lab_pin.sym} -20 520 0 0 {name=lg33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 520 0 0 {name=RGN2 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 490 0 1 {name=lg34 lab=RGN_1}
C {devices/lab_pin.sym} 280 550 0 1 {name=lg35 lab=RGN_2}
C {devices/lab_pin.sym} 260 520 0 0 {name=lg36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 520 0 0 {name=RGN3 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 490 0 1 {name=lg37 lab=RGN_2}
C {devices/lab_pin.sym} 560 550 0 1 {name=lg38 lab=RGN_3}
C {devices/lab_pin.sym} 540 520 0 0 {name=lg39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 520 0 0 {name=RGN4 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 490 0 1 {name=lg40 lab=RGN_3}
C {devices/lab_pin.sym} 840 550 0 1 {name=lg41 lab=RGN_4}
C {devices/lab_pin.sym} 820 520 0 0 {name=lg42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 520 0 0 {name=RGN5 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 490 0 1 {name=lg43 lab=RGN_4}
C {devices/lab_pin.sym} 1120 550 0 1 {name=lg44 lab=RGN_5}
C {devices/lab_pin.sym} 1100 520 0 0 {name=lg45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 520 0 0 {name=RGN6 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 490 0 1 {name=lg46 lab=RGN_5}
C {devices/lab_pin.sym} 1400 550 0 1 {name=lg47 lab=RGN_6}
C {devices/lab_pin.sym} 1380 520 0 0 {name=lg48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=RGN7 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 490 0 1 {name=lg49 lab=RGN_6}
C {devices/lab_pin.sym} 1680 550 0 1 {name=lg50 lab=RGN_7}
C {devices/lab_pin.sym} 1660 520 0 0 {name=lg51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1960 520 0 0 {name=RGN8 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 490 0 1 {name=lg52 lab=RGN_7}
C {devices/lab_pin.sym} 1960 550 0 1 {name=lg53 lab=RGN_8}
C {devices/lab_pin.sym} 1940 520 0 0 {name=lg54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 520 0 0 {name=RGN9 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 490 0 1 {name=lg55 lab=RGN_8}
C {devices/lab_pin.sym} 2240 550 0 1 {name=lg56 lab=RGN_9}
C {devices/lab_pin.sym} 2220 520 0 0 {name=lg57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2520 520 0 0 {name=RGN10 W=0.35 L=197.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 490 0 1 {name=lg58 lab=RGN_9}
C {devices/lab_pin.sym} 2520 550 0 1 {name=lg59 lab=VGN}
C {devices/lab_pin.sym} 2500 520 0 0 {name=lg60 lab=VSS}
T {R_g = 1972 kOhm, ten segments of 197 kOhm at W = 0.35, from g} 0 470 0 0 0.2 0.2 {}
