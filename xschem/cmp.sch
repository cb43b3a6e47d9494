v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=REFP}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=REFN}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=BN}
C {devices/opin.sym} -400 -220 0 0 {name=p9 lab=Q}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=QB}
T {static preamplifier: the summing node and the ladder see no clocked device} -400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -650 0 0 {name=R1 W=1.41 L=84.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l3 lab=VSS}
T {20 kOhm: 0.46 V below VDD at 23 uA, gain 2.3 at tt} 50 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -650 0 0 {name=R2 W=1.41 L=84.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 400 -620 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l6 lab=VSS}
T {matches R1} 450 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M11 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l7 lab=PA}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l8 lab=INP}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l9 lab=TS}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l10 lab=VSS}
T {W L = 4.6 um2 for the offset; always on, so its gate charge stays put} 50 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M12 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l13 lab=TS}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l14 lab=VSS}
T {matches M11} 450 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M13 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l15 lab=PA}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l16 lab=REFN}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l17 lab=TR}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l18 lab=VSS}
T {same as M11, so both pairs weigh equally} 850 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M14 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l20 lab=REFP}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l21 lab=TR}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l22 lab=VSS}
T {matches M13} 1250 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=M15 L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l23 lab=TS}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l24 lab=BN}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l26 lab=VSS}
T {23 uA from the ladder diode (I_u at W/L = 2); a fixed tail holds gm whatever the common mode} 50 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=M16 L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l27 lab=TR}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l28 lab=BN}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l30 lab=VSS}
T {matches M15} 850 -360 0 0 0.2 0.2 {}
T {StrongARM latch} -400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l32 lab=XN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l33 lab=XP}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l34 lab=VDD}
T {lvt, regenerates with M5 at slow} 50 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M2 L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l36 lab=XP}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l37 lab=XN}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l38 lab=VDD}
T {matches M1} 450 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M3 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l40 lab=CLK}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l41 lab=XP}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l42 lab=VDD}
T {small: a whole half cycle to precharge} 850 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M4 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l44 lab=CLK}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l45 lab=XN}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l46 lab=VDD}
T {reset of XN} 1250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=M5 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l47 lab=XP}
C {devices/lab_pin.sym} -20 50 0 0 {name=l48 lab=XN}
C {devices/lab_pin.sym} 20 80 0 0 {name=l49 lab=DP}
C {devices/lab_pin.sym} 20 50 0 0 {name=l50 lab=VSS}
T {lvt and short for fast regeneration at 1.62 V, -40 C} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=M6 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 0 {name=l51 lab=XN}
C {devices/lab_pin.sym} 380 50 0 0 {name=l52 lab=XP}
C {devices/lab_pin.sym} 420 80 0 0 {name=l53 lab=DN}
C {devices/lab_pin.sym} 420 50 0 0 {name=l54 lab=VSS}
T {matches M5} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=M7 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 780 50 0 0 {name=l56 lab=CLK}
C {devices/lab_pin.sym} 820 80 0 0 {name=l57 lab=DP}
C {devices/lab_pin.sym} 820 50 0 0 {name=l58 lab=VDD}
T {resets DP so no charge is left from the last decision} 850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 50 0 0 {name=M8 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l60 lab=CLK}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l61 lab=DN}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l62 lab=VDD}
T {reset of DN} 1250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M9 L=0.5 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l63 lab=DP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l64 lab=PB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l65 lab=TAILS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l66 lab=VSS}
T {3 um2: its offset divides by the preamplifier gain of 2.1 to 2.3} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M10 L=0.5 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l67 lab=DN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l68 lab=PA}
C {devices/lab_pin.sym} 420 230 0 0 {name=l69 lab=TAILS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l70 lab=VSS}
T {matches M9} 450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M17 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l71 lab=TAILS}
C {devices/lab_pin.sym} -20 350 0 0 {name=l72 lab=CLK}
C {devices/lab_pin.sym} 20 380 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 0 {name=l74 lab=VSS}
T {plain switch, in triode when on} 50 340 0 0 0.2 0.2 {}
T {isolating inverters} -400 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} -20 850 0 0 {name=l76 lab=XP}
C {devices/lab_pin.sym} 20 880 0 0 {name=l77 lab=XPB}
C {devices/lab_pin.sym} 20 850 0 0 {name=l78 lab=VDD}
T {small, to load XP lightly} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M20 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l79 lab=XPB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l80 lab=XP}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l82 lab=VSS}
T {minimum width} 50 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 850 0 0 {name=M21 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 380 850 0 0 {name=l84 lab=XN}
C {devices/lab_pin.sym} 420 880 0 0 {name=l85 lab=XNB}
C {devices/lab_pin.sym} 420 850 0 0 {name=l86 lab=VDD}
T {matches M19} 450 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l87 lab=XNB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l88 lab=XN}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l90 lab=VSS}
T {matches M20} 450 990 0 0 0.2 0.2 {}
T {NOR latch holds the decision through reset} -400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l92 lab=XNB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l93 lab=NQ}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l94 lab=VDD}
T {two in series, so four times the NMOS width} 50 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=M24 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l95 lab=NQ}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l96 lab=QB}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l97 lab=Q}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l98 lab=VDD}
T {as M23} 50 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=M25 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l99 lab=Q}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l100 lab=XNB}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l102 lab=VSS}
T {minimum width} 450 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1350 0 0 {name=M26 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l103 lab=Q}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l104 lab=QB}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l106 lab=VSS}
T {minimum width} 850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M27 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l108 lab=XPB}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l109 lab=NQB}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l110 lab=VDD}
T {as M23} 50 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=M28 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l111 lab=NQB}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l112 lab=Q}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l113 lab=QB}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l114 lab=VDD}
T {as M23} 50 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1650 0 0 {name=M29 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l115 lab=QB}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l116 lab=XPB}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l118 lab=VSS}
T {minimum width} 450 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1650 0 0 {name=M30 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l119 lab=QB}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l120 lab=Q}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l122 lab=VSS}
T {minimum width} 850 1640 0 0 0.2 0.2 {}
