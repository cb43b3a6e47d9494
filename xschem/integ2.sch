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
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=ISINK}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RIP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=RIP_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R2 = 80 kOhm, eight units} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RIP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l4 lab=RIP_1}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=RIP_2}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=RIP3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l7 lab=RIP_2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l8 lab=RIP_3}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RIP4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l10 lab=RIP_3}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l11 lab=RIP_4}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=RIP5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l13 lab=RIP_4}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l14 lab=RIP_5}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RIP6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l16 lab=RIP_5}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l17 lab=RIP_6}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RIP7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l19 lab=RIP_6}
C {devices/lab_pin.sym} 0 250 0 1 {name=l20 lab=RIP_7}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 220 0 0 {name=RIP8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 190 0 1 {name=l22 lab=RIP_7}
C {devices/lab_pin.sym} 560 250 0 1 {name=l23 lab=VGP}
C {devices/lab_pin.sym} 540 220 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 220 0 0 {name=RIN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l25 lab=INN}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l26 lab=RIN_1}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l27 lab=VSS}
T {R2 = 80 kOhm, eight units} 1210 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 220 0 0 {name=RIN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 190 0 1 {name=l28 lab=RIN_1}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l29 lab=RIN_2}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 220 0 0 {name=RIN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 190 0 1 {name=l31 lab=RIN_2}
C {devices/lab_pin.sym} 2240 250 0 1 {name=l32 lab=RIN_3}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 220 0 0 {name=RIN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 190 0 1 {name=l34 lab=RIN_3}
C {devices/lab_pin.sym} 2800 250 0 1 {name=l35 lab=RIN_4}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=RIN5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l37 lab=RIN_4}
C {devices/lab_pin.sym} 0 470 0 1 {name=l38 lab=RIN_5}
C {devices/lab_pin.sym} -20 440 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 440 0 0 {name=RIN6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 410 0 1 {name=l40 lab=RIN_5}
C {devices/lab_pin.sym} 560 470 0 1 {name=l41 lab=RIN_6}
C {devices/lab_pin.sym} 540 440 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 440 0 0 {name=RIN7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l43 lab=RIN_6}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l44 lab=RIN_7}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 440 0 0 {name=RIN8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 410 0 1 {name=l46 lab=RIN_7}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l47 lab=VGN}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 440 0 0 {name=C2P model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 410 0 1 {name=l49 lab=VGP}
C {devices/lab_pin.sym} 2240 470 0 1 {name=l50 lab=OUTN}
T {C2 = 0.555 pF, from c2 and the output scales} 2330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 440 0 0 {name=C2N model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 410 0 1 {name=l51 lab=VGN}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l52 lab=OUTP}
T {C2 = 0.555 pF, from c2 and the output scales} 2890 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MS0 L=4 W=40 nf=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l53 lab=ISINK}
C {devices/lab_pin.sym} -20 660 0 0 {name=l54 lab=ISINK}
C {devices/lab_pin.sym} 20 690 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l56 lab=VSS}
T {ISINK diode, 20 fingers of 2 um} 90 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 660 0 0 {name=MS1 L=4 W=14 nf=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 630 0 1 {name=l57 lab=VGP}
C {devices/lab_pin.sym} 540 660 0 0 {name=l58 lab=ISINK}
C {devices/lab_pin.sym} 580 690 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 580 660 0 1 {name=l60 lab=VSS}
T {7 of 20 fingers: 2.5 uA = 0.2 V / R2} 650 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 660 0 0 {name=MS2 L=4 W=14 nf=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l61 lab=VGN}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l62 lab=ISINK}
C {devices/lab_pin.sym} 1140 690 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l64 lab=VSS}
T {7 of 20 fingers: 2.5 uA = 0.2 V / R2} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MI1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l65 lab=RSTB}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l66 lab=RST}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l68 lab=VSS}
T {RST inverter, minimum} 1770 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 660 0 0 {name=MI2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l70 lab=RST}
C {devices/lab_pin.sym} 2260 690 0 1 {name=l71 lab=RSTB}
C {devices/lab_pin.sym} 2260 660 0 1 {name=l72 lab=VDD}
T {RST inverter, minimum} 2330 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 660 0 0 {name=MRO1 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l74 lab=RST}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l76 lab=VSS}
T {output reset, lvt so that it conducts at VCM = 0.81 V} 2890 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MRO2 L=0.35 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} -20 880 0 0 {name=l78 lab=RSTB}
C {devices/lab_pin.sym} 20 910 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 20 880 0 1 {name=l80 lab=VDD}
T {output reset, lvt PMOS half} 90 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 880 0 0 {name=MRV1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 850 0 1 {name=l81 lab=VGP}
C {devices/lab_pin.sym} 540 880 0 0 {name=l82 lab=RST}
C {devices/lab_pin.sym} 580 910 0 1 {name=l83 lab=VGN}
C {devices/lab_pin.sym} 580 880 0 1 {name=l84 lab=VSS}
T {virtual ground reset} 650 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 880 0 0 {name=MRV2 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 850 0 1 {name=l85 lab=VGN}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l86 lab=RSTB}
C {devices/lab_pin.sym} 1140 910 0 1 {name=l87 lab=VGP}
C {devices/lab_pin.sym} 1140 880 0 1 {name=l88 lab=VDD}
T {virtual ground reset, lvt PMOS half} 1210 840 0 0 0.2 0.2 {}
