v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -980 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=IREF}
C {devices/iopin.sym} -400 -940 0 0 {name=p3 lab=U1}
C {devices/iopin.sym} -400 -920 0 0 {name=p4 lab=U2}
C {devices/iopin.sym} -400 -900 0 0 {name=p5 lab=U3}
C {devices/iopin.sym} -400 -880 0 0 {name=p6 lab=U4}
C {devices/iopin.sym} -400 -860 0 0 {name=p7 lab=U5}
C {devices/iopin.sym} -400 -840 0 0 {name=p8 lab=U6}
C {devices/iopin.sym} -400 -820 0 0 {name=p9 lab=U7}
T {main DAC unit array} -400 -1100 0 0 0.4 0.4 {}
T {five resistor units drop 5/7 VREF, so the reference drain sits at the unit drain voltage} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=RS1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {level shift, 1 of 5} 40 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l4 lab=RS1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l5 lab=RS2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=VSS}
T {level shift, 1 of 5} 40 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 lab=RS2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 lab=RS3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=VSS}
T {level shift, 1 of 5} 40 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l10 lab=RS3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l11 lab=RS4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=VSS}
T {level shift, 1 of 5} 40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l13 lab=RS4}
C {devices/lab_pin.sym} 0 430 0 0 {name=l14 lab=DREF}
C {devices/lab_pin.sym} -20 400 0 0 {name=l15 lab=VSS}
T {level shift, 1 of 5} 40 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MR1 L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l16 lab=DREF}
C {devices/lab_pin.sym} 220 130 0 0 {name=l17 lab=SREF}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 220 100 0 0 {name=l19 lab=VSS}
T {same as a unit} 245 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MR2 L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l20 lab=SREF}
C {devices/lab_pin.sym} 220 250 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 180 220 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 220 220 0 0 {name=l23 lab=VSS}
T {same as a unit} 245 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MU1A L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l24 lab=U1}
C {devices/lab_pin.sym} 480 130 0 0 {name=l25 lab=US1}
C {devices/lab_pin.sym} 440 100 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 480 100 0 0 {name=l27 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 505 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 220 0 0 {name=MU1B L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 190 0 0 {name=l28 lab=US1}
C {devices/lab_pin.sym} 480 250 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 440 220 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 480 220 0 0 {name=l31 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 505 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MU2A L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l32 lab=U2}
C {devices/lab_pin.sym} 740 130 0 0 {name=l33 lab=US2}
C {devices/lab_pin.sym} 700 100 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 740 100 0 0 {name=l35 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 765 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MU2B L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l36 lab=US2}
C {devices/lab_pin.sym} 740 250 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 700 220 0 0 {name=l38 lab=IREF}
C {devices/lab_pin.sym} 740 220 0 0 {name=l39 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 765 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MU3A L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l40 lab=U3}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l41 lab=US3}
C {devices/lab_pin.sym} 960 100 0 0 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l43 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1025 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 220 0 0 {name=MU3B L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l44 lab=US3}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 960 220 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l47 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1025 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MU4A L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l48 lab=U4}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l49 lab=US4}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l50 lab=IREF}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l51 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1285 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=MU4B L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l52 lab=US4}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l54 lab=IREF}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l55 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1285 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MU5A L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l56 lab=U5}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l57 lab=US5}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l58 lab=IREF}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l59 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1545 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MU5B L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l60 lab=US5}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l62 lab=IREF}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l63 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1545 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=MU6A L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l64 lab=U6}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l65 lab=US6}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l66 lab=IREF}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l67 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1805 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 220 0 0 {name=MU6B L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 190 0 0 {name=l68 lab=US6}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l70 lab=IREF}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l71 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 1805 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=MU7A L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l72 lab=U7}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l73 lab=US7}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l74 lab=IREF}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l75 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 2065 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 220 0 0 {name=MU7B L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 190 0 0 {name=l76 lab=US7}
C {devices/lab_pin.sym} 2040 250 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l78 lab=IREF}
C {devices/lab_pin.sym} 2040 220 0 0 {name=l79 lab=VSS}
T {L 12+12 for 0.11 % sigma, VDSAT under 0.22 V} 2065 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 100 0 0 {name=MD1 L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 m=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 70 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 2260 100 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2300 100 0 0 {name=l83 lab=VSS}
T {dummy ring, 5 of the 20 unit halves} 2325 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 100 0 0 {name=MD2 L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 m=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 70 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2560 130 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2560 100 0 0 {name=l87 lab=VSS}
T {dummy ring, 5 of the 20 unit halves} 2585 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MD3 L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 m=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l91 lab=VSS}
T {dummy ring, 5 of the 20 unit halves} 2845 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 100 0 0 {name=MD4 L=12 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 m=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 70 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 3080 130 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 3040 100 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l95 lab=VSS}
T {dummy ring, 5 of the 20 unit halves} 3105 75 0 0 0.2 0.2 {}
