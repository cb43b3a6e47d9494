v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -550 20 -640 {}
N 20 -520 40 -520 {}
N 40 -520 40 -640 {}
N 320 -550 320 -640 {}
N 320 -520 340 -520 {}
N 340 -520 340 -640 {}
N 520 -550 520 -640 {}
N 520 -520 540 -520 {}
N 540 -520 540 -640 {}
N -240 -640 20 -640 {}
N 20 -640 40 -640 {}
N 40 -640 320 -640 {}
N 320 -640 340 -640 {}
N 340 -640 520 -640 {}
N 520 -640 540 -640 {}
N -240 -460 -40 -460 {}
N -20 -520 -40 -520 {}
N -40 -520 -40 -460 {}
N -40 -460 20 -460 {}
N 20 -490 20 -460 {}
N 20 -460 260 -460 {}
N 260 -460 260 -520 {}
N 260 -520 280 -520 {}
N 260 -460 460 -460 {}
N 460 -460 460 -520 {}
N 460 -520 480 -520 {}
N 320 -490 320 -420 {}
N 520 -490 520 -420 {}
N 120 -420 120 -390 {}
N 120 -330 120 -300 {}
N 100 -360 80 -360 {}
N 220 -420 220 -390 {}
N 220 -330 220 -300 {}
N 200 -360 180 -360 {}
N 320 -420 320 -390 {}
N 320 -330 320 -300 {}
N 300 -360 280 -360 {}
N 420 -420 420 -390 {}
N 420 -330 420 -300 {}
N 400 -360 380 -360 {}
N 520 -420 520 -390 {}
N 520 -330 520 -300 {}
N 500 -360 480 -360 {}
N 120 -300 120 -270 {}
N 120 -210 120 -180 {}
N 100 -240 80 -240 {}
N 220 -300 220 -270 {}
N 220 -210 220 -180 {}
N 200 -240 180 -240 {}
N 320 -300 320 -270 {}
N 320 -210 320 -180 {}
N 300 -240 280 -240 {}
N 420 -300 420 -270 {}
N 420 -210 420 -180 {}
N 400 -240 380 -240 {}
N 520 -300 520 -270 {}
N 520 -210 520 -180 {}
N 500 -240 480 -240 {}
N 120 -180 120 -150 {}
N 120 -90 120 -60 {}
N 100 -120 80 -120 {}
N 220 -180 220 -150 {}
N 220 -90 220 -60 {}
N 200 -120 180 -120 {}
N 320 -180 320 -150 {}
N 320 -90 320 -60 {}
N 300 -120 280 -120 {}
N 420 -180 420 -150 {}
N 420 -90 420 -60 {}
N 400 -120 380 -120 {}
N 520 -180 520 -150 {}
N 520 -90 520 -60 {}
N 500 -120 480 -120 {}
N 120 -60 120 -30 {}
N 120 30 120 60 {}
N 100 0 80 0 {}
N 220 -60 220 -30 {}
N 220 30 220 60 {}
N 200 0 180 0 {}
N 320 -60 320 -30 {}
N 320 30 320 60 {}
N 300 0 280 0 {}
N 420 -60 420 -30 {}
N 420 30 420 60 {}
N 400 0 380 0 {}
N 520 -60 520 -30 {}
N 520 30 520 60 {}
N 500 0 480 0 {}
N 120 60 120 90 {}
N 120 150 120 180 {}
N 100 120 80 120 {}
N 220 60 220 90 {}
N 220 150 220 180 {}
N 200 120 180 120 {}
N 320 60 320 90 {}
N 320 150 320 180 {}
N 300 120 280 120 {}
N 420 60 420 90 {}
N 420 150 420 180 {}
N 400 120 380 120 {}
N 520 60 520 90 {}
N 520 150 520 180 {}
N 500 120 480 120 {}
N 120 180 120 210 {}
N 120 270 120 300 {}
N 100 240 80 240 {}
N 220 180 220 210 {}
N 220 270 220 300 {}
N 200 240 180 240 {}
N 320 180 320 210 {}
N 320 270 320 300 {}
N 300 240 280 240 {}
N 420 180 420 210 {}
N 420 270 420 300 {}
N 400 240 380 240 {}
N 520 180 520 210 {}
N 520 270 520 300 {}
N 500 240 480 240 {}
N 120 -420 220 -420 {}
N 220 -420 320 -420 {}
N 320 -420 420 -420 {}
N 420 -420 520 -420 {}
N 520 -420 720 -420 {}
N 120 -300 220 -300 {}
N 220 -300 320 -300 {}
N 320 -300 420 -300 {}
N 420 -300 520 -300 {}
N 520 -300 720 -300 {}
N 120 -180 220 -180 {}
N 220 -180 320 -180 {}
N 320 -180 420 -180 {}
N 420 -180 520 -180 {}
N 520 -180 720 -180 {}
N 120 -60 220 -60 {}
N 220 -60 320 -60 {}
N 320 -60 420 -60 {}
N 420 -60 520 -60 {}
N 520 -60 600 -60 {}
N 600 -60 720 -60 {}
N 120 60 220 60 {}
N 220 60 320 60 {}
N 320 60 420 60 {}
N 420 60 520 60 {}
N 520 60 720 60 {}
N 120 180 220 180 {}
N 220 180 320 180 {}
N 320 180 420 180 {}
N 420 180 520 180 {}
N 520 180 720 180 {}
N 120 300 220 300 {}
N 220 300 320 300 {}
N 320 300 420 300 {}
N 420 300 520 300 {}
N 520 300 720 300 {}
N 600 0 600 20 {}
N 600 20 760 20 {}
N 20 550 20 640 {}
N 20 520 40 520 {}
N 40 520 40 640 {}
N 320 550 320 640 {}
N 320 520 340 520 {}
N 340 520 340 640 {}
N 520 550 520 640 {}
N 520 520 540 520 {}
N 540 520 540 640 {}
N -240 640 20 640 {}
N 20 640 40 640 {}
N 40 640 320 640 {}
N 320 640 340 640 {}
N 340 640 520 640 {}
N 520 640 540 640 {}
N -240 460 -40 460 {}
N -20 520 -40 520 {}
N -40 520 -40 460 {}
N -40 460 20 460 {}
N 20 490 20 460 {}
N 20 460 260 460 {}
N 260 460 260 520 {}
N 260 520 280 520 {}
N 260 460 460 460 {}
N 460 460 460 520 {}
N 460 520 480 520 {}
N 320 490 320 300 {}
N 520 490 520 300 {}
C {devices/iopin.sym} -240 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 640 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 760 20 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -240 -460 0 1 {name=p4 lab=ILP}
C {devices/iopin.sym} -240 460 0 1 {name=p5 lab=ILN}
C {devices/opin.sym} 720 -60 0 0 {name=p6 lab=R0}
C {devices/opin.sym} 720 -180 0 0 {name=p7 lab=RP1}
C {devices/opin.sym} 720 -300 0 0 {name=p8 lab=RP2}
C {devices/opin.sym} 720 -420 0 0 {name=p9 lab=RP3}
C {devices/opin.sym} 720 60 0 0 {name=p10 lab=RN1}
C {devices/opin.sym} 720 180 0 0 {name=p11 lab=RN2}
C {devices/opin.sym} 720 300 0 0 {name=p12 lab=RN3}
T {Ladder: 2 I_u through six equal steps, centre tap on VCM} -240 -760 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=M1 L=4 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -520 0 0 {name=M2 L=4 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -520 0 0 {name=M3 L=4 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, W/L = 4: VSG is 0.74 V typical and up to 0.92 V at ss and -40 C,} 600 -600 0 0 0.2 0.2 {}
T {so the iref cascode on ILP keeps 0.29 V or more} 600 -575 0 0 0.2 0.2 {}
T {M1 is the diode, M2 and M3 the 2 I_u output} 600 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -360 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 -360 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -360 0 0 {name=R3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -360 0 0 {name=R4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -360 0 0 {name=R5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l5 lab=VSS}
T {five units of 10 kOhm (L = 42.2), a 2 kOhm step of 28.6 mV} -230 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -240 0 0 {name=R6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 -240 0 0 {name=R7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -240 0 0 {name=R8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -240 0 0 {name=R9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -240 0 0 {name=R10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l10 lab=VSS}
T {five units of 10 kOhm (L = 42.2), a 2 kOhm step of 28.6 mV} -230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 -120 0 0 {name=R11 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 -120 0 0 {name=R12 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -120 0 0 {name=R13 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -120 0 0 {name=R14 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 -120 0 0 {name=R15 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l15 lab=VSS}
T {five units of 10 kOhm (L = 42.2), a 2 kOhm step of 28.6 mV} -230 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R16 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=R17 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R18 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R19 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R20 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l20 lab=VSS}
T {five units of 10 kOhm (L = 42.2), a 2 kOhm step of 28.6 mV} -230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 120 0 0 {name=R21 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 120 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 120 0 0 {name=R22 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 120 0 0 {name=R23 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 120 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 120 0 0 {name=R24 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 120 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 120 0 0 {name=R25 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 120 0 0 {name=l25 lab=VSS}
T {five units of 10 kOhm (L = 42.2), a 2 kOhm step of 28.6 mV} -230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 240 0 0 {name=R26 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 240 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 240 0 0 {name=R27 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 240 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 240 0 0 {name=R28 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 240 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 240 0 0 {name=R29 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 240 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 240 0 0 {name=R30 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 240 0 0 {name=l30 lab=VSS}
T {five units of 10 kOhm (L = 42.2), a 2 kOhm step of 28.6 mV} -230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 600 -30 0 0 {name=R31 W=0.5 L=5 model=res_generic_m1 mult=1}
T {metal1 strap, 1.25 Ohm} 620 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M4 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M5 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 520 0 0 {name=M6 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
T {W/L = 2: VGS is 0.70 V typical and up to 0.76 V at ss and -40 C,} 600 540 0 0 0.2 0.2 {}
T {so the iref cascode on ILN keeps 0.38 V or more} 600 565 0 0 0.2 0.2 {}
T {M4 is the diode, M5 and M6 the 2 I_u output} 600 590 0 0 0.2 0.2 {}
