v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=IBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBN diode, 10 uA unit, long L to match the loads} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MB2 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l5 lab=BP}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=IBN}
C {devices/lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {10 uA into the PMOS unit} 650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MB3 L=4 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 lab=BP}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l11 lab=BP}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l12 lab=VDD}
T {PMOS unit, lvt for headroom at 1.62 V} 1210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MB4 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l13 lab=BT}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l14 lab=IBN}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l16 lab=VSS}
T {10 uA into the tail unit} 1770 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=MB5 L=8 W=60 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l18 lab=BT}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l19 lab=BT}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l20 lab=VDD}
T {tail unit, L=8 for tail output resistance} 2330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MT L=8 W=360 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l22 lab=BT}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l24 lab=VDD}
T {tail, 60 uA; L=8 keeps the CM path through C2 and R2 below unity} 2890 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M1 L=1 W=240 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=N1P}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=TAIL}
T {small pair, its offset is divided by the first integrator} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 220 0 0 {name=M2 L=1 W=240 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 190 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 540 220 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 580 250 0 1 {name=l31 lab=N1N}
C {devices/lab_pin.sym} 580 220 0 1 {name=l32 lab=TAIL}
T {small pair, its offset is divided by the first integrator} 650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 220 0 0 {name=M3 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 190 0 1 {name=l33 lab=N1P}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l34 lab=IBN}
C {devices/lab_pin.sym} 1140 250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1140 220 0 1 {name=l36 lab=VSS}
T {fixed third of the load, 10 uA} 1210 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M4 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l37 lab=N1N}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l38 lab=IBN}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l40 lab=VSS}
T {fixed third of the load, 10 uA} 1770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=M5 L=2 W=4 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 190 0 1 {name=l41 lab=N1P}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l42 lab=CMC}
C {devices/lab_pin.sym} 2260 250 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2260 220 0 1 {name=l44 lab=VSS}
T {CMFB part of the load, 2 x MC3, small for a fast CMC node} 2330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=M6 L=2 W=4 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l45 lab=N1N}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l46 lab=CMC}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l48 lab=VSS}
T {CMFB part of the load, 2 x MC3, small for a fast CMC node} 2890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M7 L=0.3 W=30 nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=N1P}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
T {second stage; wide so that N1 leaves the pair saturated at ff, 85 C, 1.62 V} 90 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=M8 L=0.3 W=30 nf=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 410 0 1 {name=l53 lab=OUTN}
C {devices/lab_pin.sym} 540 440 0 0 {name=l54 lab=N1N}
C {devices/lab_pin.sym} 580 470 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 580 440 0 1 {name=l56 lab=VSS}
T {second stage; wide so that N1 leaves the pair saturated at ff, 85 C, 1.62 V} 650 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 440 0 0 {name=M9 L=4 W=140 nf=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l58 lab=BP}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l59 lab=OUTP}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l60 lab=VDD}
T {70 uA, within the 250 uA budget} 1210 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 440 0 0 {name=M10 L=4 W=140 nf=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l62 lab=BP}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l64 lab=VDD}
T {70 uA, within the 250 uA budget} 1770 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 440 0 0 {name=RZP W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 410 0 1 {name=l65 lab=N1P}
C {devices/lab_pin.sym} 2240 470 0 1 {name=l66 lab=ZP}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l67 lab=VSS}
T {1.25 kOhm, puts the Miller zero in the left half plane} 2330 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 440 0 0 {name=CCP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 410 0 1 {name=l68 lab=ZP}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l69 lab=OUTP}
T {0.46 pF Miller, sets GBW} 2890 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RZN W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l70 lab=N1N}
C {devices/lab_pin.sym} 0 690 0 1 {name=l71 lab=ZN}
C {devices/lab_pin.sym} -20 660 0 0 {name=l72 lab=VSS}
T {1.25 kOhm, puts the Miller zero in the left half plane} 90 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 660 0 0 {name=CCN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 630 0 1 {name=l73 lab=ZN}
C {devices/lab_pin.sym} 560 690 0 1 {name=l74 lab=OUTN}
T {0.46 pF Miller, sets GBW} 650 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 660 0 0 {name=RSP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l76 lab=SP1}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l77 lab=VSS}
T {CM sense, 100 kOhm per side keeps the output load light} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 660 0 0 {name=RSP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 630 0 1 {name=l78 lab=SP1}
C {devices/lab_pin.sym} 1680 690 0 1 {name=l79 lab=SP2}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 660 0 0 {name=RSP3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 630 0 1 {name=l81 lab=SP2}
C {devices/lab_pin.sym} 2240 690 0 1 {name=l82 lab=SP3}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 660 0 0 {name=RSP4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 630 0 1 {name=l84 lab=SP3}
C {devices/lab_pin.sym} 2800 690 0 1 {name=l85 lab=SP4}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RSP5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 1 {name=l87 lab=SP4}
C {devices/lab_pin.sym} 0 910 0 1 {name=l88 lab=SP5}
C {devices/lab_pin.sym} -20 880 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 880 0 0 {name=RSP6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 850 0 1 {name=l90 lab=SP5}
C {devices/lab_pin.sym} 560 910 0 1 {name=l91 lab=SP6}
C {devices/lab_pin.sym} 540 880 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 880 0 0 {name=RSP7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l93 lab=SP6}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l94 lab=SP7}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 880 0 0 {name=RSP8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l96 lab=SP7}
C {devices/lab_pin.sym} 1680 910 0 1 {name=l97 lab=SP8}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 880 0 0 {name=RSP9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 850 0 1 {name=l99 lab=SP8}
C {devices/lab_pin.sym} 2240 910 0 1 {name=l100 lab=SP9}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 880 0 0 {name=RSP10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 850 0 1 {name=l102 lab=SP9}
C {devices/lab_pin.sym} 2800 910 0 1 {name=l103 lab=CMS}
C {devices/lab_pin.sym} 2780 880 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CSP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l106 lab=CMS}
T {0.2 pF across the sense string against the MC1 gate pole} 90 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1100 0 0 {name=RSN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l108 lab=SN1}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l109 lab=VSS}
T {CM sense, 100 kOhm per side keeps the output load light} 650 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1100 0 0 {name=RSN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l110 lab=SN1}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l111 lab=SN2}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1100 0 0 {name=RSN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l113 lab=SN2}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l114 lab=SN3}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 1100 0 0 {name=RSN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1070 0 1 {name=l116 lab=SN3}
C {devices/lab_pin.sym} 2240 1130 0 1 {name=l117 lab=SN4}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 1100 0 0 {name=RSN5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1070 0 1 {name=l119 lab=SN4}
C {devices/lab_pin.sym} 2800 1130 0 1 {name=l120 lab=SN5}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=RSN6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l122 lab=SN5}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l123 lab=SN6}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 1320 0 0 {name=RSN7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1290 0 1 {name=l125 lab=SN6}
C {devices/lab_pin.sym} 560 1350 0 1 {name=l126 lab=SN7}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 1320 0 0 {name=RSN8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1290 0 1 {name=l128 lab=SN7}
C {devices/lab_pin.sym} 1120 1350 0 1 {name=l129 lab=SN8}
C {devices/lab_pin.sym} 1100 1320 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1320 0 0 {name=RSN9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1290 0 1 {name=l131 lab=SN8}
C {devices/lab_pin.sym} 1680 1350 0 1 {name=l132 lab=SN9}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 1320 0 0 {name=RSN10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1290 0 1 {name=l134 lab=SN9}
C {devices/lab_pin.sym} 2240 1350 0 1 {name=l135 lab=CMS}
C {devices/lab_pin.sym} 2220 1320 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1320 0 0 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1290 0 1 {name=l137 lab=OUTN}
C {devices/lab_pin.sym} 2800 1350 0 1 {name=l138 lab=CMS}
T {0.2 pF across the sense string against the MC1 gate pole} 2890 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=MC0 L=4 W=40 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l140 lab=BP}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l141 lab=CTAIL}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l142 lab=VDD}
T {CMFB tail, 20 uA} 90 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1540 0 0 {name=MC1 L=0.35 W=40 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1510 0 1 {name=l143 lab=CTAIL}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l144 lab=CMS}
C {devices/lab_pin.sym} 580 1570 0 1 {name=l145 lab=CMC}
C {devices/lab_pin.sym} 580 1540 0 1 {name=l146 lab=CTAIL}
T {wide and short for low Vsg, keeps MC0 saturated at VCM = 0.81 V} 650 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1540 0 0 {name=MC2 L=0.35 W=40 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1510 0 1 {name=l147 lab=CTAIL}
C {devices/lab_pin.sym} 1100 1540 0 0 {name=l148 lab=VCM}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=l149 lab=CMD}
C {devices/lab_pin.sym} 1140 1540 0 1 {name=l150 lab=CTAIL}
T {wide and short for low Vsg, keeps MC0 saturated at VCM = 0.81 V} 1210 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=MC3 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l151 lab=CMC}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l152 lab=CMC}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l154 lab=VSS}
T {CMFB diode, 10 uA} 1770 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1540 0 0 {name=MC4 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1510 0 1 {name=l155 lab=CMD}
C {devices/lab_pin.sym} 2220 1540 0 0 {name=l156 lab=CMD}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2260 1540 0 1 {name=l158 lab=VSS}
T {CMFB diode, 10 uA} 2330 1500 0 0 0.2 0.2 {}
