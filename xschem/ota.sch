v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -600 100 -600 {}
N 100 -600 120 -600 {}
N 120 -600 340 -600 {}
N 340 -600 360 -600 {}
N 360 -600 980 -600 {}
N 980 -600 1000 -600 {}
N 1000 -600 1600 -600 {}
N 1600 -600 1620 -600 {}
N 1620 -600 2200 -600 {}
N 2200 -600 2220 -600 {}
N 2220 -600 3000 -600 {}
N 3000 -600 3020 -600 {}
N 3020 -600 3240 -600 {}
N -200 560 -120 560 {}
N -120 560 -100 560 {}
N -100 560 100 560 {}
N 100 560 120 560 {}
N 120 560 340 560 {}
N 340 560 360 560 {}
N 360 560 980 560 {}
N 980 560 1000 560 {}
N 1000 560 1240 560 {}
N 1240 560 1260 560 {}
N 1260 560 1400 560 {}
N 1400 560 1420 560 {}
N 1420 560 1780 560 {}
N 1780 560 1800 560 {}
N 1800 560 1940 560 {}
N 1940 560 1960 560 {}
N 1960 560 2200 560 {}
N 2200 560 2220 560 {}
N 2220 560 2900 560 {}
N 2900 560 2920 560 {}
N 2920 560 3080 560 {}
N 3080 560 3100 560 {}
N 3100 560 3240 560 {}
N -100 430 -100 560 {}
N -100 400 -120 400 {}
N -120 400 -120 560 {}
N 100 430 100 560 {}
N 100 400 120 400 {}
N 120 400 120 560 {}
N 340 430 340 560 {}
N 340 400 360 400 {}
N 360 400 360 560 {}
N 100 -530 100 -600 {}
N 100 -500 120 -500 {}
N 120 -500 120 -600 {}
N 340 -530 340 -600 {}
N 340 -500 360 -500 {}
N 360 -500 360 -600 {}
N -200 320 -100 320 {}
N -100 320 0 320 {}
N 0 320 0 400 {}
N -100 320 -100 370 {}
N -60 400 0 400 {}
N 0 400 60 400 {}
N 60 -500 60 -440 {}
N 60 -440 100 -440 {}
N 100 -470 100 -440 {}
N 100 -440 100 370 {}
N 300 -500 300 -440 {}
N 300 -440 340 -440 {}
N 340 -470 340 -440 {}
N 340 -440 340 370 {}
N 1000 -430 800 -430 {}
N 800 -430 680 -430 {}
N 800 -370 800 -350 {}
N 800 -290 800 -270 {}
N 800 -210 800 -190 {}
N 800 -130 800 -110 {}
N 800 -50 800 -30 {}
N 800 30 800 50 {}
N 800 110 800 130 {}
N 800 190 800 210 {}
N 800 270 800 290 {}
N 680 -430 680 -70 {}
N 680 -10 680 400 {}
N 680 400 800 400 {}
N 800 350 800 400 {}
N 600 -430 680 -430 {}
N 2200 -430 2400 -430 {}
N 2400 -430 2520 -430 {}
N 2400 -370 2400 -350 {}
N 2400 -290 2400 -270 {}
N 2400 -210 2400 -190 {}
N 2400 -130 2400 -110 {}
N 2400 -50 2400 -30 {}
N 2400 30 2400 50 {}
N 2400 110 2400 130 {}
N 2400 190 2400 210 {}
N 2400 270 2400 290 {}
N 2520 -430 2520 -70 {}
N 2520 -10 2520 400 {}
N 2520 400 2400 400 {}
N 2400 350 2400 400 {}
N 2520 -430 2600 -430 {}
N 1000 -530 1000 -600 {}
N 1000 -500 980 -500 {}
N 980 -500 980 -600 {}
N 1000 430 1000 560 {}
N 1000 400 980 400 {}
N 980 400 980 560 {}
N 1000 -470 1000 -430 {}
N 1000 -430 1000 -30 {}
N 1000 -30 1000 370 {}
N 1000 -30 1120 -30 {}
N 1120 30 1120 90 {}
N 1240 430 1240 560 {}
N 1240 400 1260 400 {}
N 1260 400 1260 560 {}
N 1400 430 1400 560 {}
N 1400 400 1420 400 {}
N 1420 400 1420 560 {}
N 1040 400 1060 400 {}
N 1060 400 1060 260 {}
N 1060 260 1120 260 {}
N 1120 260 1240 260 {}
N 1240 260 1400 260 {}
N 1120 150 1120 260 {}
N 1240 370 1240 260 {}
N 1400 -230 1400 260 {}
N 1400 260 1400 370 {}
N 1400 -290 1400 -340 {}
N 1400 -260 1420 -260 {}
N 1420 -260 1420 -340 {}
N 1360 -260 1280 -260 {}
N 2200 -530 2200 -600 {}
N 2200 -500 2220 -500 {}
N 2220 -500 2220 -600 {}
N 2200 430 2200 560 {}
N 2200 400 2220 400 {}
N 2220 400 2220 560 {}
N 2200 -470 2200 -430 {}
N 2200 -430 2200 -30 {}
N 2200 -30 2200 370 {}
N 2200 -30 2080 -30 {}
N 2080 30 2080 90 {}
N 1960 430 1960 560 {}
N 1960 400 1940 400 {}
N 1940 400 1940 560 {}
N 1800 430 1800 560 {}
N 1800 400 1780 400 {}
N 1780 400 1780 560 {}
N 2160 400 2140 400 {}
N 2140 400 2140 260 {}
N 2140 260 2080 260 {}
N 2080 260 1960 260 {}
N 1960 260 1800 260 {}
N 2080 150 2080 260 {}
N 1960 370 1960 260 {}
N 1800 -230 1800 260 {}
N 1800 260 1800 370 {}
N 1800 -290 1800 -340 {}
N 1800 -260 1780 -260 {}
N 1780 -260 1780 -340 {}
N 1840 -260 1920 -260 {}
N 1600 -530 1600 -600 {}
N 1600 -500 1620 -500 {}
N 1620 -500 1620 -600 {}
N 1600 -470 1600 -340 {}
N 1400 -340 1420 -340 {}
N 1420 -340 1600 -340 {}
N 1600 -340 1780 -340 {}
N 1780 -340 1800 -340 {}
N 3000 -530 3000 -600 {}
N 3000 -500 3020 -500 {}
N 3020 -500 3020 -600 {}
N 3000 -470 3000 -340 {}
N 2900 -340 2920 -340 {}
N 2920 -340 3000 -340 {}
N 3000 -340 3080 -340 {}
N 3080 -340 3100 -340 {}
N 2900 -290 2900 -340 {}
N 3100 -290 3100 -340 {}
N 2900 -260 2920 -260 {}
N 2920 -260 2920 -340 {}
N 3100 -260 3080 -260 {}
N 3080 -260 3080 -340 {}
N 2860 -260 2800 -260 {}
N 3140 -260 3220 -260 {}
N 2900 430 2900 560 {}
N 2900 400 2920 400 {}
N 2920 400 2920 560 {}
N 3100 430 3100 560 {}
N 3100 400 3080 400 {}
N 3080 400 3080 560 {}
N 2860 400 2860 320 {}
N 2860 320 2900 320 {}
N 2900 -230 2900 320 {}
N 2900 320 2900 370 {}
N 3140 400 3140 320 {}
N 3140 320 3100 320 {}
N 3100 -230 3100 320 {}
N 3100 320 3100 370 {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 560 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 1280 -260 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 1920 -260 0 1 {name=p4 lab=INN}
C {devices/opin.sym} 600 -430 0 1 {name=p5 lab=OUTP}
C {devices/opin.sym} 2600 -430 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 3220 -260 0 1 {name=p7 lab=VCM}
C {devices/ipin.sym} -200 320 0 0 {name=p8 lab=IBN}
C {sky130_fd_pr/nfet_01v8.sym} -80 400 0 1 {name=MB1 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 400 0 0 {name=MB2 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -500 0 0 {name=MB3 L=4 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MB4 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -500 0 0 {name=MB5 L=8 W=60 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -500 0 0 {name=MT L=8 W=480 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -260 0 0 {name=M1 L=1 W=560 nf=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -260 0 1 {name=M2 L=1 W=560 nf=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=M3 L=4 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 1 {name=M4 L=4 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 400 0 0 {name=M5 L=2 W=4 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 400 0 1 {name=M6 L=2 W=4 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 400 0 1 {name=M7 L=0.3 W=36 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 400 0 0 {name=M8 L=0.3 W=36 nf=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -500 0 1 {name=M9 L=4 W=280 nf=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -500 0 0 {name=M10 L=4 W=280 nf=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1120 120 2 1 {name=RZP W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 2 0 {name=CCP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2080 120 2 0 {name=RZN W=1.41 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 2 0 {name=CCN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=RSP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 -320 0 0 {name=RSP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 -240 0 0 {name=RSP3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 -160 0 0 {name=RSP4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 -80 0 0 {name=RSP5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RSP6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 80 0 0 {name=RSP7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 160 0 0 {name=RSP8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 240 0 0 {name=RSP9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 800 320 0 0 {name=RSP10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -40 0 0 {name=CSP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2400 -400 0 1 {name=RSN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 -320 0 1 {name=RSN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 -240 0 1 {name=RSN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 -160 0 1 {name=RSN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 -80 0 1 {name=RSN5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 1 {name=RSN6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 80 0 1 {name=RSN7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 160 0 1 {name=RSN8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 240 0 1 {name=RSN9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2400 320 0 1 {name=RSN10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -40 0 0 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -500 0 0 {name=MC0 L=8 W=120 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -260 0 0 {name=MC1 L=0.35 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -260 0 1 {name=MC2 L=0.35 W=80 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 400 0 0 {name=MC3 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 400 0 1 {name=MC4 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 400 0 0 {name=l1 lab=IBN}
C {devices/lab_pin.sym} 60 -440 0 0 {name=l2 lab=BP}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l3 lab=BT}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 780 80 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 780 160 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 780 240 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 780 320 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 800 400 0 1 {name=l14 lab=CMS}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 2420 -320 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2420 240 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 2400 400 0 0 {name=l25 lab=CMS}
C {devices/lab_pin.sym} 1040 -500 0 1 {name=l26 lab=BP}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l28 lab=CMC}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l29 lab=IBN}
C {devices/lab_pin.sym} 2160 -500 0 0 {name=l30 lab=BP}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2000 400 0 1 {name=l32 lab=CMC}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l33 lab=IBN}
C {devices/lab_pin.sym} 1560 -500 0 0 {name=l34 lab=BT}
C {devices/lab_pin.sym} 1600 -340 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l36 lab=N1P}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l37 lab=N1N}
C {devices/lab_pin.sym} 2960 -500 0 0 {name=l38 lab=BT}
C {devices/lab_pin.sym} 3000 -340 0 1 {name=l39 lab=CTAIL}
C {devices/lab_pin.sym} 2800 -260 0 0 {name=l40 lab=CMS}
C {devices/lab_pin.sym} 2860 320 0 0 {name=l41 lab=CMC}
C {devices/lab_pin.sym} 3140 320 0 1 {name=l42 lab=CMD}
T {First op-amp: two-stage Miller, lvt PMOS pair, resistive CM sense into a PMOS CMFB pair} 0 -760 0 0 0.5 0.5 {}
T {IBN diode, 10 uA unit,} -50 460 0 1 0.2 0.2 {}
T {long L to match the loads} -50 485 0 1 0.2 0.2 {}
T {10 uA into the} 130 470 0 0 0.2 0.2 {}
T {PMOS unit} 130 495 0 0 0.2 0.2 {}
T {10 uA into the} 370 470 0 0 0.2 0.2 {}
T {tail unit} 370 495 0 0 0.2 0.2 {}
T {PMOS unit, lvt for} 130 -400 0 0 0.2 0.2 {}
T {headroom at 1.62 V} 130 -375 0 0 0.2 0.2 {}
T {tail unit, L=8 for} 370 -400 0 0 0.2 0.2 {}
T {tail output resistance} 370 -375 0 0 0.2 0.2 {}
T {CM sense, 10 units of} 660 -300 0 1 0.2 0.2 {}
T {10 kOhm, 100 kOhm per side} 660 -275 0 1 0.2 0.2 {}
T {keeps the output load light} 660 -250 0 1 0.2 0.2 {}
T {0.2 pF across the} 660 100 0 1 0.2 0.2 {}
T {sense string against} 660 125 0 1 0.2 0.2 {}
T {the MC1 gate pole} 660 150 0 1 0.2 0.2 {}
T {CM sense, 10 units of} 2540 -380 0 0 0.2 0.2 {}
T {10 kOhm, 100 kOhm per side} 2540 -355 0 0 0.2 0.2 {}
T {keeps the output load light} 2540 -330 0 0 0.2 0.2 {}
T {0.2 pF across the} 2540 100 0 0 0.2 0.2 {}
T {sense string against} 2540 125 0 0 0.2 0.2 {}
T {the MC1 gate pole} 2540 150 0 0 0.2 0.2 {}
T {140 uA, sets the} 1060 -440 0 0 0.2 0.2 {}
T {output pole} 1060 -415 0 0 0.2 0.2 {}
T {second stage; wide so that} 960 470 0 1 0.2 0.2 {}
T {N1 leaves the pair saturated} 960 495 0 1 0.2 0.2 {}
T {at ff, 85 C, 1.62 V} 960 520 0 1 0.2 0.2 {}
T {0.46 pF Miller,} 1140 -110 0 0 0.2 0.2 {}
T {sets GBW} 1140 -85 0 0 0.2 0.2 {}
T {1.25 kOhm, puts the} 1140 170 0 0 0.2 0.2 {}
T {Miller zero in the} 1140 195 0 0 0.2 0.2 {}
T {left half plane} 1140 220 0 0 0.2 0.2 {}
T {CMFB part of the load,} 1250 470 0 0 0.2 0.2 {}
T {2 x MC3, small for a} 1250 495 0 0 0.2 0.2 {}
T {fast CMC node} 1250 520 0 0 0.2 0.2 {}
T {fixed half of the load,} 1410 470 0 0 0.2 0.2 {}
T {20 uA, 32 um2 for offset} 1410 495 0 0 0.2 0.2 {}
T {560 um2 each for} 1420 -200 0 0 0.2 0.2 {}
T {0.75 mV offset sigma} 1420 -175 0 0 0.2 0.2 {}
T {140 uA, sets the} 2140 -440 0 1 0.2 0.2 {}
T {output pole} 2140 -415 0 1 0.2 0.2 {}
T {second stage; wide so that} 2240 470 0 0 0.2 0.2 {}
T {N1 leaves the pair saturated} 2240 495 0 0 0.2 0.2 {}
T {at ff, 85 C, 1.62 V} 2240 520 0 0 0.2 0.2 {}
T {0.46 pF Miller,} 2060 -110 0 1 0.2 0.2 {}
T {sets GBW} 2060 -85 0 1 0.2 0.2 {}
T {1.25 kOhm, puts the} 2060 170 0 1 0.2 0.2 {}
T {Miller zero in the} 2060 195 0 1 0.2 0.2 {}
T {left half plane} 2060 220 0 1 0.2 0.2 {}
T {CMFB part of the load,} 1950 470 0 1 0.2 0.2 {}
T {2 x MC3, small for a} 1950 495 0 1 0.2 0.2 {}
T {fast CMC node} 1950 520 0 1 0.2 0.2 {}
T {fixed half of the load,} 1790 470 0 1 0.2 0.2 {}
T {20 uA, 32 um2 for offset} 1790 495 0 1 0.2 0.2 {}
T {560 um2 each for} 1780 -200 0 1 0.2 0.2 {}
T {0.75 mV offset sigma} 1780 -175 0 1 0.2 0.2 {}
T {tail, 80 uA for about} 1630 -450 0 0 0.2 0.2 {}
T {0.6 mS per input device} 1630 -425 0 0 0.2 0.2 {}
T {CMFB tail, 20 uA, on BT: 0.16 V of V_DSAT} 3030 -450 0 0 0.2 0.2 {}
T {at ss, -40 C where BP gives 0.19 V, so} 3030 -425 0 0 0.2 0.2 {}
T {100 mV of margin holds with low R and C} 3030 -400 0 0 0.2 0.2 {}
T {W=80 at L=0.35: VSG of 0.50 V} 2850 -200 0 1 0.2 0.2 {}
T {at ss, -40 C keeps CTAIL} 2850 -175 0 1 0.2 0.2 {}
T {low enough for MC0} 2850 -150 0 1 0.2 0.2 {}
T {W=80 at L=0.35: VSG of 0.50 V} 3150 -200 0 0 0.2 0.2 {}
T {at ss, -40 C keeps CTAIL} 3150 -175 0 0 0.2 0.2 {}
T {low enough for MC0} 3150 -150 0 0 0.2 0.2 {}
T {CMFB diode, 10 uA} 2840 470 0 1 0.2 0.2 {}
T {CMFB diode, 10 uA} 3160 470 0 0 0.2 0.2 {}
