v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=IB1}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=IB2}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=IB3}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=IB4}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=NA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {weak inversion at 5 uA, so gm tracks 1/R} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN2 L=2 W=120 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l5 lab=PB}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=NA}
C {devices/lab_pin.sym} 580 30 0 1 {name=l7 lab=RS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {K = 12 times MN1} 650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MP1 L=4 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l11 lab=NA}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l12 lab=VDD}
T {core mirror, 5 uA} 1210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MP2 L=4 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l15 lab=PB}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l16 lab=VDD}
T {core mirror, 5 uA} 1770 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=RB1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l17 lab=RS}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l18 lab=RB_1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l19 lab=VSS}
T {20 kOhm sets 5 uA in the core} 2330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RB2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l20 lab=RB_1}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MO1 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 lab=PB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l25 lab=IB1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l26 lab=VDD}
T {twice the core, 10 uA out} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 220 0 0 {name=MO2 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 190 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 540 220 0 0 {name=l28 lab=PB}
C {devices/lab_pin.sym} 580 250 0 1 {name=l29 lab=IB2}
C {devices/lab_pin.sym} 580 220 0 1 {name=l30 lab=VDD}
T {twice the core, 10 uA out} 650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 220 0 0 {name=MO3 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 190 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l32 lab=PB}
C {devices/lab_pin.sym} 1140 250 0 1 {name=l33 lab=IB3}
C {devices/lab_pin.sym} 1140 220 0 1 {name=l34 lab=VDD}
T {twice the core, 10 uA out} 1210 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MO4 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l36 lab=PB}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l37 lab=IB4}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l38 lab=VDD}
T {twice the core, 10 uA out} 1770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 220 0 0 {name=MS1 L=20 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 190 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 2260 250 0 1 {name=l41 lab=SU}
C {devices/lab_pin.sym} 2260 220 0 1 {name=l42 lab=VDD}
T {weak pull-up, well under 1 uA} 2330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=MS2 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l43 lab=SU}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l44 lab=NA}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l46 lab=VSS}
T {holds SU low once the core runs} 2890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MS3 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l47 lab=PB}
C {devices/lab_pin.sym} -20 440 0 0 {name=l48 lab=SU}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l50 lab=VSS}
T {start-up kick into the PMOS gates} 90 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 440 0 0 {name=RVT1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 410 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 560 470 0 1 {name=l52 lab=RVT_1}
C {devices/lab_pin.sym} 540 440 0 0 {name=l53 lab=VSS}
T {VCM divider, 20 kOhm} 650 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 440 0 0 {name=RVT2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l54 lab=RVT_1}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l55 lab=VCM}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 440 0 0 {name=RVB1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 410 0 1 {name=l57 lab=VCM}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l58 lab=RVB_1}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l59 lab=VSS}
T {VCM divider, 20 kOhm} 1770 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 440 0 0 {name=RVB2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 410 0 1 {name=l60 lab=RVB_1}
C {devices/lab_pin.sym} 2240 470 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 440 0 0 {name=CVB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 410 0 1 {name=l63 lab=VCM}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l64 lab=VSS}
T {1 pF to each rail keeps VCM at VDD/2 at high frequency} 2890 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CVT model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 0 690 0 1 {name=l66 lab=VCM}
T {1 pF to each rail keeps VCM at VDD/2 at high frequency} 90 620 0 0 0.2 0.2 {}
