v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -640 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 120 -470 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} 120 -330 0 0 {name=p5 lab=IBN}
C {devices/ipin.sym} 1350 -400 0 0 {name=p6 lab=ODAC}
C {devices/iopin.sym} 1500 -260 0 1 {name=p7 lab=IREF}
C {devices/iopin.sym} 2350 -260 0 0 {name=p8 lab=ISINK}
C {devices/iopin.sym} 2500 -430 0 1 {name=p9 lab=IRET}
T {DAC bias fast charge} -60 -960 0 0 0.4 0.4 {}
T {RST high: the reference currents feed 1:12 mirrors, and each node shares its boost with 11 copies of its own diode. RST low: the currents pass straight through, the mirror inputs are held off and the boost outputs float, so no off switch on a bias node has a rail across it.} -60 -910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=MRP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
T {reset inverter} 130 -664 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -580 0 0 {name=MRN L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
T {minimum size} 130 -544 0 0 0.2 0.2 {}
N 120 -670 120 -640 {}
N 120 -640 120 -610 {}
N 120 -640 180 -640 {}
C {devices/lab_pin.sym} 180 -640 0 1 {name=l1 sig_type=std_logic lab=RSTB}
N 80 -700 80 -640 {}
N 80 -640 80 -580 {}
N -60 -640 80 -640 {}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -580 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=MS9 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l5 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l6 sig_type=std_logic lab=VDD}
T {spare 10 uA doubles the iref amplifier tail, so it slews twice as fast; PMOS conducts at 1 V at ss} 80 -350 0 0 0.2 0.2 {}
N 120 -430 120 -470 {}
N 120 -370 120 -330 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MPINUP L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
T {holds PIN off} 530 -664 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -700 0 0 {name=MPI L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
T {input, 16 um2 for 0.5 %} 690 -664 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -700 0 0 {name=MPO L=4 W=48 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
T {12 inputs: 86 uA} 890 -664 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l7 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -700 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -700 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 520 -670 520 -640 {}
N 520 -640 640 -640 {}
N 640 -640 680 -640 {}
N 680 -640 840 -640 {}
N 640 -700 640 -640 {}
N 680 -670 680 -640 {}
N 840 -700 840 -640 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -530 0 0 {name=MS1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -530 0 0 {name=l11 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 680 -530 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {carries I_u} 640 -480 0 0 0.2 0.2 {}
N 680 -640 680 -560 {}
N 680 -500 680 -460 {}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l13 sig_type=std_logic lab=ISINK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -330 0 0 {name=MS2 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l14 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {net I_u into IREF; PMOS, so it is held hard off} 940 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 1 {name=MXA L=6 W=112.75 nf=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
T {11 copies of the array reference} 678 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 1 {name=MXB L=6 W=112.75 nf=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
T {6+6 um stack, 10.25 um fingers: I_u within 0.3 %} 582 36 0 0 0.2 0.2 {}
N 880 -670 880 -360 {}
N 880 -360 880 -130 {}
N 880 -360 980 -360 {}
N 880 -70 880 -30 {}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -160 0 0 {name=MS3N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=MS3P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
N 980 -190 1050 -190 {}
N 1050 -190 1120 -190 {}
N 980 -130 1050 -130 {}
N 1050 -130 1120 -130 {}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l18 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l19 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {gates only; lvt conducts at 0.8 V at ss} 940 -110 0 0 0.2 0.2 {}
N 920 -100 920 -50 {}
N 920 -50 920 0 {}
N 920 -50 1050 -50 {}
N 1050 -50 1050 -130 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -330 0 0 {name=MS4N L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -330 0 0 {name=MS4P L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
N 1280 -360 1350 -360 {}
N 1350 -360 1420 -360 {}
N 1280 -300 1350 -300 {}
N 1350 -300 1420 -300 {}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l22 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1380 -330 0 0 {name=l23 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {I_u in normal operation; 4 um for the iref cascode's headroom} 1240 -280 0 0 0.2 0.2 {}
N 980 -300 980 -260 {}
N 980 -260 1050 -260 {}
N 1050 -260 1350 -260 {}
N 1050 -260 1050 -190 {}
N 1350 -300 1350 -260 {}
N 1350 -260 1500 -260 {}
N 1350 -360 1350 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNINDN L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
T {holds NIN off} 1530 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 300 0 0 {name=MNI L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
T {input, 16 um2} 1690 336 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 300 0 0 {name=MNO L=4 W=48 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
T {12 inputs: 86 uA} 1890 336 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l26 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1520 270 1520 240 {}
N 1520 240 1640 240 {}
N 1640 240 1680 240 {}
N 1680 240 1840 240 {}
N 1640 300 1640 240 {}
N 1680 270 1680 240 {}
N 1840 300 1840 240 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 170 0 0 {name=MS5 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l30 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {carries I_u} 1640 220 0 0 0.2 0.2 {}
N 1680 200 1680 240 {}
N 1680 140 1680 100 {}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l32 sig_type=std_logic lab=ODAC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -700 0 1 {name=MYA L=6 W=198 nf=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
T {11 copies of the return diode} 1696 -664 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 1 {name=MYB L=6 W=198 nf=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
T {6+6 um stack, 18 um fingers: I_u within 2 %} 1612 -564 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 1880 -670 1880 -630 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -330 0 0 {name=MS6 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -330 0 0 {name=l35 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1980 -330 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {net I_u out of IRET; NMOS, held hard off} 1940 -280 0 0 0.2 0.2 {}
N 1880 -570 1880 -300 {}
N 1880 -300 1880 -130 {}
N 1880 -130 1880 270 {}
N 1880 -300 1980 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -530 0 0 {name=MS7N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -530 0 0 {name=MS7P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
N 1980 -560 2050 -560 {}
N 2050 -560 2120 -560 {}
N 1980 -500 2050 -500 {}
N 2050 -500 2120 -500 {}
C {devices/lab_pin.sym} 1940 -530 0 0 {name=l37 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2080 -530 0 0 {name=l38 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1980 -530 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {gates only} 1940 -480 0 0 0.2 0.2 {}
N 1920 -700 1920 -650 {}
N 1920 -650 1920 -600 {}
N 1920 -650 2050 -650 {}
N 2050 -650 2050 -560 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 -330 0 0 {name=MS8N L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -330 0 0 {name=MS8P L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
N 2280 -360 2350 -360 {}
N 2350 -360 2420 -360 {}
N 2280 -300 2350 -300 {}
N 2350 -300 2420 -300 {}
C {devices/lab_pin.sym} 2240 -330 0 0 {name=l41 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2380 -330 0 0 {name=l42 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2280 -330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {I_u in normal operation; 4 um keeps the iref sink cascode saturated} 2240 -280 0 0 0.2 0.2 {}
N 2050 -500 2050 -430 {}
N 1980 -360 1980 -430 {}
N 1980 -430 2050 -430 {}
N 2050 -430 2350 -430 {}
N 2350 -430 2350 -360 {}
N 2350 -430 2500 -430 {}
N 2350 -300 2350 -260 {}
N 120 -730 120 -800 {}
N 520 -730 520 -800 {}
N 680 -730 680 -800 {}
N 880 -730 880 -800 {}
N 1880 -730 1880 -800 {}
N -60 -800 120 -800 {}
N 120 -800 520 -800 {}
N 520 -800 680 -800 {}
N 680 -800 880 -800 {}
N 880 -800 1880 -800 {}
N 880 30 880 400 {}
N 1520 330 1520 400 {}
N 1680 330 1680 400 {}
N 1880 330 1880 400 {}
N -60 400 880 400 {}
N 880 400 1520 400 {}
N 1520 400 1680 400 {}
N 1680 400 1880 400 {}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l45 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l46 sig_type=std_logic lab=PBO}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l47 sig_type=std_logic lab=NGX}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l48 sig_type=std_logic lab=NIN}
C {devices/lab_pin.sym} 1880 -130 0 0 {name=l49 sig_type=std_logic lab=NBO}
C {devices/lab_pin.sym} 1920 -650 0 0 {name=l50 sig_type=std_logic lab=PGX}
