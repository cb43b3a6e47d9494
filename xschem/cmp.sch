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
C {devices/opin.sym} -400 -240 0 0 {name=p8 lab=Q}
C {devices/opin.sym} -400 -220 0 0 {name=p9 lab=QB}
T {StrongARM core} -400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=XN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=XP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {lvt, regenerates with M5 at slow} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=XP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=XN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {matches M1} 450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=XP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {small: a whole half cycle to precharge} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=XN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {reset of XN} 1250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M5 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l17 lab=XP}
C {devices/lab_pin.sym} -20 150 0 0 {name=l18 lab=XN}
C {devices/lab_pin.sym} 20 180 0 0 {name=l19 lab=DP}
C {devices/lab_pin.sym} 20 150 0 0 {name=l20 lab=VSS}
T {lvt and short for fast regeneration at 1.62 V, -40 C} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=M6 L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l21 lab=XN}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 lab=XP}
C {devices/lab_pin.sym} 420 180 0 0 {name=l23 lab=DN}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=VSS}
T {matches M5} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M7 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 150 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 820 180 0 0 {name=l27 lab=DP}
C {devices/lab_pin.sym} 820 150 0 0 {name=l28 lab=VDD}
T {resets DP so no charge is left from the last decision} 850 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=M8 L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l31 lab=DN}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l32 lab=VDD}
T {reset of DN} 1250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=DP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=INP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=TAILS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {L = 1.3 keeps the pair linear at the outer taps; W L = 4.6 um2 gives 3.7 mV offset sigma} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 lab=DN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l39 lab=TAILS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
T {matches M9} 450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=DP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=REFN}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=TAILR}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
T {same as M9, so both pairs weigh equally} 850 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M12 L=1.3 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 lab=DN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=REFP}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l47 lab=TAILR}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 lab=VSS}
T {matches M11} 1250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M13 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l49 lab=TAILS}
C {devices/lab_pin.sym} -20 450 0 0 {name=l50 lab=CLK}
C {devices/lab_pin.sym} 20 480 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 0 {name=l52 lab=VSS}
T {plain switch, in triode when on} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M14 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l53 lab=TAILR}
C {devices/lab_pin.sym} 780 450 0 0 {name=l54 lab=CLK}
C {devices/lab_pin.sym} 820 480 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 450 0 0 {name=l56 lab=VSS}
T {own tail, so neither pair takes current from the other} 850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M31 L=12 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l57 lab=TAILS}
C {devices/lab_pin.sym} -20 550 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 20 580 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 550 0 0 {name=l60 lab=VSS}
T {about 3 uA in reset keeps TAILS near Vg - Vt, so the kick tracks the dummies over corners} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M32 L=12 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 0 {name=l61 lab=TAILR}
C {devices/lab_pin.sym} 780 550 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 820 580 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 820 550 0 0 {name=l64 lab=VSS}
T {as M31} 850 540 0 0 0.2 0.2 {}
T {kickback cancelling dummies} -400 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M15 L=1.3 W=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l65 lab=CLK}
C {devices/lab_pin.sym} -20 700 0 0 {name=l66 lab=INP}
C {devices/lab_pin.sym} 20 730 0 0 {name=l67 lab=CLK}
C {devices/lab_pin.sym} 20 700 0 0 {name=l68 lab=VSS}
T {a third of M9: its channel leaves as CLK rises and returns most of the charge M9 pulls from the input} 50 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M16 L=1.3 W=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l69 lab=CLK}
C {devices/lab_pin.sym} 380 700 0 0 {name=l70 lab=INN}
C {devices/lab_pin.sym} 420 730 0 0 {name=l71 lab=CLK}
C {devices/lab_pin.sym} 420 700 0 0 {name=l72 lab=VSS}
T {as M15} 450 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M17 L=1.3 W=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l73 lab=CLK}
C {devices/lab_pin.sym} 780 700 0 0 {name=l74 lab=REFP}
C {devices/lab_pin.sym} 820 730 0 0 {name=l75 lab=CLK}
C {devices/lab_pin.sym} 820 700 0 0 {name=l76 lab=VSS}
T {as M15} 850 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M18 L=1.3 W=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l77 lab=CLK}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l78 lab=REFN}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l79 lab=CLK}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l80 lab=VSS}
T {as M15} 1250 690 0 0 0.2 0.2 {}
T {isolating inverters} -400 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 850 0 0 {name=l82 lab=XP}
C {devices/lab_pin.sym} 20 880 0 0 {name=l83 lab=XPB}
C {devices/lab_pin.sym} 20 850 0 0 {name=l84 lab=VDD}
T {small, to load XP lightly} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M20 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l85 lab=XPB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l86 lab=XP}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l88 lab=VSS}
T {minimum width} 50 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 850 0 0 {name=M21 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 380 850 0 0 {name=l90 lab=XN}
C {devices/lab_pin.sym} 420 880 0 0 {name=l91 lab=XNB}
C {devices/lab_pin.sym} 420 850 0 0 {name=l92 lab=VDD}
T {matches M19} 450 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l93 lab=XNB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l94 lab=XN}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l96 lab=VSS}
T {matches M20} 450 990 0 0 0.2 0.2 {}
T {NOR latch holds the decision through reset} -400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=XNB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=NQ}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
T {two in series, so four times the NMOS width} 50 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=M24 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l101 lab=NQ}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l102 lab=QB}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l103 lab=Q}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l104 lab=VDD}
T {as M23} 50 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=M25 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l105 lab=Q}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l106 lab=XNB}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l108 lab=VSS}
T {minimum width} 450 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1350 0 0 {name=M26 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l112 lab=VSS}
T {minimum width} 850 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M27 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l114 lab=XPB}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l115 lab=NQB}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l116 lab=VDD}
T {as M23} 50 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=M28 L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l117 lab=NQB}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l118 lab=Q}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l119 lab=QB}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l120 lab=VDD}
T {as M23} 50 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1650 0 0 {name=M29 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l121 lab=QB}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l122 lab=XPB}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l124 lab=VSS}
T {minimum width} 450 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1650 0 0 {name=M30 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l125 lab=QB}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l126 lab=Q}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l128 lab=VSS}
T {minimum width} 850 1640 0 0 0.2 0.2 {}
