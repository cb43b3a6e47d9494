v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: constant-gm generator with start-up, output mirrors, VCM and CMFB reference dividers} -1550 -760 0 0 0.5 0.5 {}
T {VCM divider} -1410 -600 0 0 0.4 0.4 {}
T {CMFB reference divider} -740 -600 0 0 0.4 0.4 {}
T {start-up} -60 -600 0 0 0.4 0.4 {}
T {constant-gm generator} 340 -600 0 0 0.4 0.4 {}
T {output mirrors} 860 -600 0 0 0.4 0.4 {}
T {VCM divider,} -1330 -80 0 0 0.2 0.2 {}
T {20 kOhm} -1330 -55 0 0 0.2 0.2 {}
T {1 pF to each rail keeps VCM} -1110 240 0 0 0.2 0.2 {}
T {at VDD/2 at high frequency} -1110 265 0 0 0.2 0.2 {}
T {CMFB reference, 39 kOhm a side,} -440 240 0 0 0.2 0.2 {}
T {gate load only} -440 265 0 0 0.2 0.2 {}
T {weak pull-up,} 60 -340 0 0 0.2 0.2 {}
T {well under 1 uA} 60 -315 0 0 0.2 0.2 {}
T {holds SU low once} -120 -60 0 0 0.2 0.2 {}
T {the core runs} -120 -35 0 0 0.2 0.2 {}
T {start-up kick into} 230 -250 0 0 0.2 0.2 {}
T {the PMOS gates} 230 -225 0 0 0.2 0.2 {}
T {core mirror, 5 uA} 440 -460 0 0 0.2 0.2 {}
T {weak inversion at 5 uA,} 240 0 0 0 0.2 0.2 {}
T {so gm tracks 1/R} 240 25 0 0 0.2 0.2 {}
T {K = 12 times MN1} 700 -40 0 0 0.2 0.2 {}
T {20 kOhm sets 5 uA} 700 100 0 0 0.2 0.2 {}
T {in the core} 700 125 0 0 0.2 0.2 {}
T {twice the core, 10 uA out} 900 -240 0 0 0.2 0.2 {}
L 4 -1760 -860 2000 -860 {}
L 4 2000 -860 2000 720 {}
L 4 2000 720 -1760 720 {}
L 4 -1760 720 -1760 -860 {}
N -1550 -480 -1350 -480 {}
N -1550 480 -1390 480 {}
N -1390 -320 -1390 -160 {}
N -1390 -160 -1390 160 {}
N -1390 160 -1390 320 {}
N -1390 320 -1390 480 {}
N -1390 480 -1350 480 {}
N -1370 -320 -1390 -320 {}
N -1370 -160 -1390 -160 {}
N -1370 160 -1390 160 {}
N -1370 320 -1390 320 {}
N -1350 -480 -1350 -350 {}
N -1350 -480 -1130 -480 {}
N -1350 -290 -1350 -240 {}
N -1350 -240 -1350 -190 {}
N -1350 -130 -1350 0 {}
N -1350 0 -1350 130 {}
N -1350 0 -1130 0 {}
N -1350 190 -1350 240 {}
N -1350 240 -1350 290 {}
N -1350 350 -1350 480 {}
N -1350 480 -1130 480 {}
N -1130 -480 -1130 -190 {}
N -1130 -480 -680 -480 {}
N -1130 -130 -1130 0 {}
N -1130 0 -1130 130 {}
N -1130 190 -1130 480 {}
N -1130 480 -720 480 {}
N -720 -420 -720 -310 {}
N -720 -310 -720 -200 {}
N -720 -200 -720 -90 {}
N -720 -90 -720 90 {}
N -720 90 -720 200 {}
N -720 200 -720 310 {}
N -720 310 -720 420 {}
N -720 420 -720 480 {}
N -720 480 -680 480 {}
N -700 -420 -720 -420 {}
N -700 -310 -720 -310 {}
N -700 -200 -720 -200 {}
N -700 -90 -720 -90 {}
N -700 90 -720 90 {}
N -700 200 -720 200 {}
N -700 310 -720 310 {}
N -700 420 -720 420 {}
N -680 -480 -680 -450 {}
N -680 -480 -460 -480 {}
N -680 -390 -680 -360 {}
N -680 -360 -680 -340 {}
N -680 -280 -680 -250 {}
N -680 -250 -680 -230 {}
N -680 -170 -680 -140 {}
N -680 -140 -680 -120 {}
N -680 -60 -680 0 {}
N -680 0 -680 60 {}
N -680 0 -460 0 {}
N -680 120 -680 150 {}
N -680 150 -680 170 {}
N -680 230 -680 260 {}
N -680 260 -680 280 {}
N -680 340 -680 370 {}
N -680 370 -680 390 {}
N -680 450 -680 480 {}
N -680 480 -460 480 {}
N -460 -480 -460 -190 {}
N -460 -480 20 -480 {}
N -460 -130 -460 0 {}
N -460 0 -460 130 {}
N -460 190 -460 480 {}
N -460 480 -140 480 {}
N -140 -400 -140 480 {}
N -140 480 20 480 {}
N -20 -400 -140 -400 {}
N 0 -160 0 -100 {}
N 0 -100 20 -100 {}
N 20 -480 20 -430 {}
N 20 -480 40 -480 {}
N 20 -400 40 -400 {}
N 20 -370 20 -280 {}
N 20 -280 20 -190 {}
N 20 -280 90 -280 {}
N 20 -160 0 -160 {}
N 20 -130 20 -100 {}
N 20 -100 20 480 {}
N 20 480 200 480 {}
N 40 -480 360 -480 {}
N 40 -400 40 -480 {}
N 90 -280 160 -280 {}
N 200 -340 200 -310 {}
N 200 -280 220 -280 {}
N 200 -250 200 -220 {}
N 200 -220 200 480 {}
N 200 480 380 480 {}
N 220 -280 220 -220 {}
N 220 -220 200 -220 {}
N 360 -480 380 -480 {}
N 360 -400 360 -480 {}
N 360 -100 360 -40 {}
N 360 -40 380 -40 {}
N 380 -480 380 -430 {}
N 380 -480 660 -480 {}
N 380 -400 360 -400 {}
N 380 -370 380 -250 {}
N 380 -250 380 -200 {}
N 380 -200 380 -160 {}
N 380 -160 60 -160 {}
N 380 -160 380 -130 {}
N 380 -100 360 -100 {}
N 380 -70 380 -40 {}
N 380 -40 380 480 {}
N 380 480 660 480 {}
N 420 -400 540 -400 {}
N 420 -100 500 -100 {}
N 500 -200 380 -200 {}
N 500 -100 500 -200 {}
N 500 -100 620 -100 {}
N 540 -400 540 -340 {}
N 540 -400 620 -400 {}
N 540 -340 200 -340 {}
N 540 -340 660 -340 {}
N 660 -480 660 -430 {}
N 660 -480 680 -480 {}
N 660 -400 680 -400 {}
N 660 -370 660 -340 {}
N 660 -340 660 -280 {}
N 660 -280 660 -130 {}
N 660 -280 760 -280 {}
N 660 -100 680 -100 {}
N 660 -70 660 -20 {}
N 660 -20 660 30 {}
N 660 90 660 130 {}
N 660 130 660 170 {}
N 660 230 660 480 {}
N 660 480 680 480 {}
N 680 -480 940 -480 {}
N 680 -400 680 -480 {}
N 680 -100 680 60 {}
N 680 60 680 200 {}
N 680 200 680 480 {}
N 760 -280 860 -280 {}
N 860 -400 900 -400 {}
N 860 -280 860 -400 {}
N 860 -280 1140 -280 {}
N 940 -480 940 -430 {}
N 940 -480 960 -480 {}
N 940 -400 960 -400 {}
N 940 -370 940 -330 {}
N 940 -330 1000 -330 {}
N 960 -480 1220 -480 {}
N 960 -400 960 -480 {}
N 1140 -400 1180 -400 {}
N 1140 -280 1140 -400 {}
N 1140 -280 1420 -280 {}
N 1220 -480 1220 -430 {}
N 1220 -480 1240 -480 {}
N 1220 -400 1240 -400 {}
N 1220 -370 1220 -330 {}
N 1220 -330 1280 -330 {}
N 1240 -480 1500 -480 {}
N 1240 -400 1240 -480 {}
N 1420 -400 1460 -400 {}
N 1420 -280 1420 -400 {}
N 1420 -280 1700 -280 {}
N 1500 -480 1500 -430 {}
N 1500 -480 1520 -480 {}
N 1500 -400 1520 -400 {}
N 1500 -370 1500 -330 {}
N 1500 -330 1560 -330 {}
N 1520 -480 1780 -480 {}
N 1520 -400 1520 -480 {}
N 1700 -400 1740 -400 {}
N 1700 -280 1700 -400 {}
N 1780 -480 1780 -430 {}
N 1780 -480 1800 -480 {}
N 1780 -400 1800 -400 {}
N 1780 -370 1780 -330 {}
N 1780 -330 1840 -330 {}
N 1800 -400 1800 -480 {}
C {devices/iopin.sym} -1550 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1550 480 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} -1130 0 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -460 0 0 0 {name=p4 lab=CMREF}
C {devices/opin.sym} 1000 -330 0 0 {name=p5 lab=IB1}
C {devices/opin.sym} 1280 -330 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} 1560 -330 0 0 {name=p7 lab=IB3}
C {devices/opin.sym} 1840 -330 0 0 {name=p8 lab=IB4}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 1 {name=MN1 L=2 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=MN2 L=2 W=120 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 1 {name=MP1 L=4 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -400 0 0 {name=MP2 L=4 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 660 60 0 1 {name=RB1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 200 0 1 {name=RB2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -400 0 0 {name=MO1 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MO2 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -400 0 0 {name=MO3 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -400 0 0 {name=MO4 L=4 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MS1 L=20 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -160 0 1 {name=MS2 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -280 0 0 {name=MS3 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1350 -320 0 0 {name=RVT1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1350 -160 0 0 {name=RVT2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1350 160 0 0 {name=RVB1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1350 320 0 0 {name=RVB2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1130 160 0 0 {name=CVB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1130 -160 0 0 {name=CVT model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -680 -420 0 0 {name=RCT1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -680 -310 0 0 {name=RCT2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -680 -200 0 0 {name=RCT3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -680 -90 0 0 {name=RCT4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -680 90 0 0 {name=RCB1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -680 200 0 0 {name=RCB2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -680 310 0 0 {name=RCB3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -680 420 0 0 {name=RCB4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 160 0 0 {name=CCB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 -160 0 0 {name=CCT model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} -1350 -240 0 1 {name=l1 lab=RVT_1}
C {devices/lab_wire.sym} -1350 240 0 1 {name=l2 lab=RVB_1}
C {devices/lab_wire.sym} -680 -360 0 1 {name=l3 lab=RCT_1}
C {devices/lab_wire.sym} -680 -250 0 1 {name=l4 lab=RCT_2}
C {devices/lab_wire.sym} -680 -140 0 1 {name=l5 lab=RCT_3}
C {devices/lab_wire.sym} -680 150 0 1 {name=l6 lab=RCB_1}
C {devices/lab_wire.sym} -680 260 0 1 {name=l7 lab=RCB_2}
C {devices/lab_wire.sym} -680 370 0 1 {name=l8 lab=RCB_3}
C {devices/lab_wire.sym} 90 -280 0 0 {name=l9 lab=SU}
C {devices/lab_wire.sym} 380 -250 0 1 {name=l10 lab=NA}
C {devices/lab_wire.sym} 660 -20 0 0 {name=l11 lab=RS}
C {devices/lab_wire.sym} 660 130 0 0 {name=l12 lab=RB_1}
C {devices/lab_wire.sym} 760 -280 0 0 {name=l13 lab=PB}
C {devices/title.sym} -1550 640 0 0 {name=l0 author=""}
