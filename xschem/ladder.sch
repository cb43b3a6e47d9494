v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=ILP}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=ILN}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=R0}
C {devices/opin.sym} -400 -260 0 0 {name=p7 lab=RP1}
C {devices/opin.sym} -400 -240 0 0 {name=p8 lab=RP2}
C {devices/opin.sym} -400 -220 0 0 {name=p9 lab=RP3}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=RN1}
C {devices/opin.sym} -400 -180 0 0 {name=p11 lab=RN2}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=RN3}
T {top source, x2 of the current that iref sinks from ILP} -400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ILP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ILP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {long for mirror accuracy; about 0.3 V overdrive at 7 uA} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ILP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=RP3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {unit of the x2 output} 450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ILP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=RP3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {unit of the x2 output} 850 -10 0 0 0.2 0.2 {}
T {bottom sink, x2 of the current that iref sources into ILN} -400 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M4 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l13 lab=ILN}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l14 lab=ILN}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l16 lab=VSS}
T {long for mirror accuracy; about 0.3 V overdrive at 7 uA} 50 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M5 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l17 lab=RN3}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l18 lab=ILN}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l20 lab=VSS}
T {unit of the x2 output} 450 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M6 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l21 lab=RN3}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l22 lab=ILN}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l24 lab=VSS}
T {unit of the x2 output} 850 1790 0 0 0.2 0.2 {}
T {string, each step five 10 kOhm units in parallel (2 kOhm)} -400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l25 lab=RP3}
C {devices/lab_pin.sym} 0 280 0 0 {name=l26 lab=RP2}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 lab=VSS}
T {2 kOhm step, 28.57 mV at 2 I_u} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l28 lab=RP3}
C {devices/lab_pin.sym} 200 280 0 0 {name=l29 lab=RP2}
C {devices/lab_pin.sym} 180 250 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=R3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l31 lab=RP3}
C {devices/lab_pin.sym} 400 280 0 0 {name=l32 lab=RP2}
C {devices/lab_pin.sym} 380 250 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l34 lab=RP3}
C {devices/lab_pin.sym} 600 280 0 0 {name=l35 lab=RP2}
C {devices/lab_pin.sym} 580 250 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=R5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l37 lab=RP3}
C {devices/lab_pin.sym} 800 280 0 0 {name=l38 lab=RP2}
C {devices/lab_pin.sym} 780 250 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 470 0 0 {name=R6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 440 0 0 {name=l40 lab=RP2}
C {devices/lab_pin.sym} 0 500 0 0 {name=l41 lab=RP1}
C {devices/lab_pin.sym} -20 470 0 0 {name=l42 lab=VSS}
T {2 kOhm step, 28.57 mV at 2 I_u} 30 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 470 0 0 {name=R7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 440 0 0 {name=l43 lab=RP2}
C {devices/lab_pin.sym} 200 500 0 0 {name=l44 lab=RP1}
C {devices/lab_pin.sym} 180 470 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 470 0 0 {name=R8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 440 0 0 {name=l46 lab=RP2}
C {devices/lab_pin.sym} 400 500 0 0 {name=l47 lab=RP1}
C {devices/lab_pin.sym} 380 470 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 470 0 0 {name=R9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 440 0 0 {name=l49 lab=RP2}
C {devices/lab_pin.sym} 600 500 0 0 {name=l50 lab=RP1}
C {devices/lab_pin.sym} 580 470 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 470 0 0 {name=R10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 440 0 0 {name=l52 lab=RP2}
C {devices/lab_pin.sym} 800 500 0 0 {name=l53 lab=RP1}
C {devices/lab_pin.sym} 780 470 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 690 0 0 {name=R11 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 660 0 0 {name=l55 lab=RP1}
C {devices/lab_pin.sym} 0 720 0 0 {name=l56 lab=R0}
C {devices/lab_pin.sym} -20 690 0 0 {name=l57 lab=VSS}
T {2 kOhm step, 28.57 mV at 2 I_u} 30 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 690 0 0 {name=R12 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 660 0 0 {name=l58 lab=RP1}
C {devices/lab_pin.sym} 200 720 0 0 {name=l59 lab=R0}
C {devices/lab_pin.sym} 180 690 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 690 0 0 {name=R13 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 660 0 0 {name=l61 lab=RP1}
C {devices/lab_pin.sym} 400 720 0 0 {name=l62 lab=R0}
C {devices/lab_pin.sym} 380 690 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 690 0 0 {name=R14 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 660 0 0 {name=l64 lab=RP1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l65 lab=R0}
C {devices/lab_pin.sym} 580 690 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 690 0 0 {name=R15 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 660 0 0 {name=l67 lab=RP1}
C {devices/lab_pin.sym} 800 720 0 0 {name=l68 lab=R0}
C {devices/lab_pin.sym} 780 690 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 910 0 0 {name=R16 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 880 0 0 {name=l70 lab=R0}
C {devices/lab_pin.sym} 0 940 0 0 {name=l71 lab=RN1}
C {devices/lab_pin.sym} -20 910 0 0 {name=l72 lab=VSS}
T {2 kOhm step, 28.57 mV at 2 I_u} 30 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 910 0 0 {name=R17 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 880 0 0 {name=l73 lab=R0}
C {devices/lab_pin.sym} 200 940 0 0 {name=l74 lab=RN1}
C {devices/lab_pin.sym} 180 910 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 910 0 0 {name=R18 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 880 0 0 {name=l76 lab=R0}
C {devices/lab_pin.sym} 400 940 0 0 {name=l77 lab=RN1}
C {devices/lab_pin.sym} 380 910 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 910 0 0 {name=R19 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 880 0 0 {name=l79 lab=R0}
C {devices/lab_pin.sym} 600 940 0 0 {name=l80 lab=RN1}
C {devices/lab_pin.sym} 580 910 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 910 0 0 {name=R20 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 880 0 0 {name=l82 lab=R0}
C {devices/lab_pin.sym} 800 940 0 0 {name=l83 lab=RN1}
C {devices/lab_pin.sym} 780 910 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1130 0 0 {name=R21 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1100 0 0 {name=l85 lab=RN1}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l86 lab=RN2}
C {devices/lab_pin.sym} -20 1130 0 0 {name=l87 lab=VSS}
T {2 kOhm step, 28.57 mV at 2 I_u} 30 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1130 0 0 {name=R22 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1100 0 0 {name=l88 lab=RN1}
C {devices/lab_pin.sym} 200 1160 0 0 {name=l89 lab=RN2}
C {devices/lab_pin.sym} 180 1130 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1130 0 0 {name=R23 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l91 lab=RN1}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l92 lab=RN2}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1130 0 0 {name=R24 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l94 lab=RN1}
C {devices/lab_pin.sym} 600 1160 0 0 {name=l95 lab=RN2}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1130 0 0 {name=R25 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l97 lab=RN1}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l98 lab=RN2}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1350 0 0 {name=R26 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1320 0 0 {name=l100 lab=RN2}
C {devices/lab_pin.sym} 0 1380 0 0 {name=l101 lab=RN3}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l102 lab=VSS}
T {2 kOhm step, 28.57 mV at 2 I_u} 30 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1350 0 0 {name=R27 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1320 0 0 {name=l103 lab=RN2}
C {devices/lab_pin.sym} 200 1380 0 0 {name=l104 lab=RN3}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1350 0 0 {name=R28 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l106 lab=RN2}
C {devices/lab_pin.sym} 400 1380 0 0 {name=l107 lab=RN3}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1350 0 0 {name=R29 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1320 0 0 {name=l109 lab=RN2}
C {devices/lab_pin.sym} 600 1380 0 0 {name=l110 lab=RN3}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1350 0 0 {name=R30 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l112 lab=RN2}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l113 lab=RN3}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_generic_m1.sym} 1400 900 0 0 {name=R31 W=0.5 L=5 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l115 lab=R0}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l116 lab=VCM}
T {metal1 strap from the centre tap to VCM} 1430 890 0 0 0.2 0.2 {}
