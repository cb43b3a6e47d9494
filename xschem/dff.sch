v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
T {Retime flip-flop, rising edge} -400 -480 0 0 0.3 0.3 {}
T {Each storage node and CLKN carries a MIM capacitor of about 5 fF, so that it holds more than ngspice's default chgtol of 10 fC and the step control follows every edge.} -400 -440 0 0 0.2 0.2 {}
T {local inverted clock} -360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -90 0 0 {name=MCP L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {drives four gates only} -260 -124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MCN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -280 -60 -280 -45 {}
N -280 -45 -280 -30 {}
N -320 -90 -340 -90 {}
N -340 -90 -340 -45 {}
N -340 -45 -340 0 {}
N -340 0 -320 0 {}
C {devices/lab_pin.sym} -340 -45 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -280 -45 0 1 {name=l6 sig_type=std_logic lab=CLKN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=CCN model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 30 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {about 5 fF, as the storage nodes: the four gates alone hold too little charge} -180 -10 0 0 0.2 0.2 {}
N -280 -45 -200 -45 {}
N -200 -45 -200 -30 {}
T {master, transparent while CLK is low} 0 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MI1P1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {D load about as the kit flop's} 140 -184 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -90 0 0 {name=MI1P2 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MI1N2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MI1N1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 90 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 120 -60 120 -45 {}
N 120 -45 120 -30 {}
C {devices/lab_pin.sym} 80 -90 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 sig_type=std_logic lab=CLKN}
N 80 -150 60 -150 {}
N 60 -150 60 -45 {}
N 60 -45 60 60 {}
N 60 60 80 60 {}
C {devices/ipin.sym} 0 -45 0 0 {name=p4 lab=D}
N 0 -45 60 -45 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MF1P1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {keeper, minimum size} 340 -184 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -90 0 0 {name=MF1P2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MF1N2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MF1N1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 90 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 320 -60 320 -45 {}
N 320 -45 320 -30 {}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l21 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=CLK}
N 280 -150 260 -150 {}
N 260 -150 260 60 {}
N 260 60 280 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -90 0 0 {name=MMP L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {drives MB and the slave's input} 540 -124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MMN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 520 -60 520 -45 {}
N 520 -45 520 -30 {}
N 480 -90 460 -90 {}
N 460 -90 460 -45 {}
N 460 -45 460 0 {}
N 460 0 480 0 {}
C {devices/lab_pin.sym} 400 120 0 1 {name=l27 sig_type=std_logic lab=MA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=CMA model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 180 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1.6 x 1.6 um, about 5 fF} 420 140 0 0 0.2 0.2 {}
N 400 -45 400 120 {}
N 120 -45 320 -45 {}
N 320 -45 400 -45 {}
N 400 -45 460 -45 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l29 sig_type=std_logic lab=MB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 150 0 0 {name=CMB model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 180 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1.6 x 1.6 um, about 5 fF} 640 140 0 0 0.2 0.2 {}
N 620 -45 620 120 {}
N 520 -45 560 -45 {}
N 560 -45 620 -45 {}
N 620 -45 720 -45 {}
N 560 -45 560 230 {}
N 560 230 260 230 {}
N 260 230 260 60 {}
T {slave, transparent while CLK is high} 700 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -150 0 0 {name=MI2P1 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {wide: sets the clock-to-output delay} 800 -184 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -90 0 0 {name=MI2P2 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MI2N2 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 60 0 0 {name=MI2N1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 90 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 780 -60 780 -45 {}
N 780 -45 780 -30 {}
C {devices/lab_pin.sym} 740 -90 0 0 {name=l37 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 740 0 0 0 {name=l38 sig_type=std_logic lab=CLK}
N 740 -150 720 -150 {}
N 720 -150 720 -45 {}
N 720 -45 720 60 {}
N 720 60 740 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -150 0 0 {name=MF2P1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {keeper, minimum size} 1000 -184 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -90 0 0 {name=MF2P2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MF2N2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=MF2N1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 60 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -180 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 90 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 980 -60 980 -45 {}
N 980 -45 980 -30 {}
C {devices/lab_pin.sym} 940 -90 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 940 0 0 0 {name=l46 sig_type=std_logic lab=CLKN}
N 940 -150 920 -150 {}
N 920 -150 920 60 {}
N 920 60 940 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -90 0 0 {name=MKP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -90 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {keeper loop, minimum size} 1200 -124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MKN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -120 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1180 -60 1180 -45 {}
N 1180 -45 1180 -30 {}
N 1140 -90 1120 -90 {}
N 1120 -90 1120 -45 {}
N 1120 -45 1120 0 {}
N 1120 0 1140 0 {}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l51 sig_type=std_logic lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 150 0 0 {name=CSA model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {1.6 x 1.6 um, about 5 fF} 1080 140 0 0 0.2 0.2 {}
N 1060 -45 1060 120 {}
N 780 -45 980 -45 {}
N 980 -45 1060 -45 {}
N 1060 -45 1120 -45 {}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l53 sig_type=std_logic lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 150 0 0 {name=CSB model=cap_mim_m3_1 W=1.6 L=1.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {1.6 x 1.6 um, about 5 fF} 1300 140 0 0 0.2 0.2 {}
N 1280 -45 1280 120 {}
N 1180 -45 1220 -45 {}
N 1220 -45 1280 -45 {}
N 1220 -45 1220 230 {}
N 1220 230 920 230 {}
N 920 230 920 60 {}
T {output} 1340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -90 0 0 {name=MOP L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -90 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {drives two DAC switch drivers, a logic input and the wire} 1460 -124 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=MON L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {half the PMOS width} 1460 14 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1440 -60 1440 -45 {}
N 1440 -45 1440 -30 {}
N 1400 -90 1380 -90 {}
N 1380 -90 1380 -45 {}
N 1380 -45 1380 0 {}
N 1380 0 1400 0 {}
N 1060 -45 1060 -250 {}
N 1060 -250 1340 -250 {}
N 1340 -250 1340 -45 {}
N 1340 -45 1380 -45 {}
N 1440 -45 1500 -45 {}
C {devices/opin.sym} 1500 -45 0 0 {name=p5 lab=Q}
