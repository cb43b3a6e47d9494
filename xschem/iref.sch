v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=IBN}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=ODAC}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=OELDN}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=OSINK}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=OLADN}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=IRET}
C {devices/opin.sym} -400 -20 0 0 {name=p10 lab=IELDP}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=ILADP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA0 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBN diode, 10 uA} 90 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MA1 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l5 lab=APB}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=IBN}
C {devices/lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {quarter copy, 2.5 uA} 650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MA2 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 lab=APB}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l11 lab=APB}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l12 lab=VDD}
T {amplifier bias, 2.5 uA} 1210 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MA3 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l14 lab=APB}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l15 lab=ATAIL}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l16 lab=VDD}
T {amplifier tail, 2.5 uA} 1770 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=MA4 L=4 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l17 lab=ATAIL}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l18 lab=VREF}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l19 lab=AD}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l20 lab=VDD}
T {lvt for a 0.5 V input, 40 um2 for 0.5 % of VREF; bulk at VDD lifts ATAIL} 2330 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MA5 L=4 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l21 lab=ATAIL}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l23 lab=AO}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l24 lab=VDD}
T {lvt for a 0.5 V input, 40 um2 for 0.5 % of VREF; bulk at VDD lifts ATAIL} 2890 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MA6 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=AD}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=AD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {load, long L for gain} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=MA7 L=8 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 190 0 1 {name=l29 lab=AO}
C {devices/lab_pin.sym} 540 220 0 0 {name=l30 lab=AD}
C {devices/lab_pin.sym} 580 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 580 220 0 1 {name=l32 lab=VSS}
T {load, long L for gain} 650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 220 0 0 {name=CAO model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l33 lab=AO}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l34 lab=VSS}
T {3.2 pF dominant pole, about 1.4 MHz loop} 1210 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MN L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l35 lab=PC}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l36 lab=AO}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l37 lab=NS}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l38 lab=VSS}
T {driver, its Vgs puts AO near AD at every corner} 1770 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 220 0 0 {name=RS1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 190 0 1 {name=l39 lab=NS}
C {devices/lab_pin.sym} 2240 250 0 1 {name=l40 lab=RS_1}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l41 lab=VSS}
T {degeneration, lowers the loop gain} 2330 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 220 0 0 {name=RS2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 190 0 1 {name=l42 lab=RS_1}
C {devices/lab_pin.sym} 2800 250 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MPD L=3 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 20 470 0 1 {name=l47 lab=PD}
C {devices/lab_pin.sym} 20 440 0 1 {name=l48 lab=VDD}
T {mirror diode, lvt for headroom at 1.62 V} 90 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 440 0 0 {name=MPDC L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 410 0 1 {name=l49 lab=PD}
C {devices/lab_pin.sym} 540 440 0 0 {name=l50 lab=PC}
C {devices/lab_pin.sym} 580 470 0 1 {name=l51 lab=PG}
C {devices/lab_pin.sym} 580 440 0 1 {name=l52 lab=VDD}
T {cascode} 650 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 440 0 0 {name=RC1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l53 lab=PG}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l54 lab=RC_1}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l55 lab=VSS}
T {cascode bias, I_u x 40 kOhm = 0.29 V} 1210 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 440 0 0 {name=RC2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 410 0 1 {name=l56 lab=RC_1}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l57 lab=RC_2}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 440 0 0 {name=RC3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 410 0 1 {name=l59 lab=RC_2}
C {devices/lab_pin.sym} 2240 470 0 1 {name=l60 lab=RC_3}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 440 0 0 {name=RC4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 410 0 1 {name=l62 lab=RC_3}
C {devices/lab_pin.sym} 2800 470 0 1 {name=l63 lab=PC}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=M0 L=3 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 660 0 0 {name=l66 lab=PG}
C {devices/lab_pin.sym} 20 690 0 1 {name=l67 lab=M0S}
C {devices/lab_pin.sym} 20 660 0 1 {name=l68 lab=VDD}
T {I_u copy, 36 um2} 90 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 660 0 0 {name=M0C L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 630 0 1 {name=l69 lab=M0S}
C {devices/lab_pin.sym} 540 660 0 0 {name=l70 lab=PC}
C {devices/lab_pin.sym} 580 690 0 1 {name=l71 lab=X}
C {devices/lab_pin.sym} 580 660 0 1 {name=l72 lab=VDD}
T {cascode} 650 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 660 0 0 {name=MP1 L=3 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l74 lab=PG}
C {devices/lab_pin.sym} 1140 690 0 1 {name=l75 lab=MP1S}
C {devices/lab_pin.sym} 1140 660 0 1 {name=l76 lab=VDD}
T {I_u copy, 36 um2} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 660 0 0 {name=MP1C L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l77 lab=MP1S}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l78 lab=PC}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l79 lab=ODAC}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l80 lab=VDD}
T {cascode} 1770 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 660 0 0 {name=MP2 L=3 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l82 lab=PG}
C {devices/lab_pin.sym} 2260 690 0 1 {name=l83 lab=MP2S}
C {devices/lab_pin.sym} 2260 660 0 1 {name=l84 lab=VDD}
T {I_u copy, 36 um2} 2330 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 660 0 0 {name=MP2C L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l85 lab=MP2S}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l86 lab=PC}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l87 lab=OELDN}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l88 lab=VDD}
T {cascode} 2890 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MP3 L=3 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -20 880 0 0 {name=l90 lab=PG}
C {devices/lab_pin.sym} 20 910 0 1 {name=l91 lab=MP3S}
C {devices/lab_pin.sym} 20 880 0 1 {name=l92 lab=VDD}
T {I_u copy, 36 um2} 90 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 880 0 0 {name=MP3C L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 850 0 1 {name=l93 lab=MP3S}
C {devices/lab_pin.sym} 540 880 0 0 {name=l94 lab=PC}
C {devices/lab_pin.sym} 580 910 0 1 {name=l95 lab=OSINK}
C {devices/lab_pin.sym} 580 880 0 1 {name=l96 lab=VDD}
T {cascode} 650 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 880 0 0 {name=MP4 L=3 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 850 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l98 lab=PG}
C {devices/lab_pin.sym} 1140 910 0 1 {name=l99 lab=MP4S}
C {devices/lab_pin.sym} 1140 880 0 1 {name=l100 lab=VDD}
T {I_u copy, 36 um2} 1210 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 880 0 0 {name=MP4C L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l101 lab=MP4S}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l102 lab=PC}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l103 lab=OLADN}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l104 lab=VDD}
T {cascode} 1770 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 880 0 0 {name=MP5 L=3 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 850 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l106 lab=PG}
C {devices/lab_pin.sym} 2260 910 0 1 {name=l107 lab=MP5S}
C {devices/lab_pin.sym} 2260 880 0 1 {name=l108 lab=VDD}
T {I_u copy, 36 um2} 2330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 880 0 0 {name=MP5C L=1 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 850 0 1 {name=l109 lab=MP5S}
C {devices/lab_pin.sym} 2780 880 0 0 {name=l110 lab=PC}
C {devices/lab_pin.sym} 2820 910 0 1 {name=l111 lab=NC}
C {devices/lab_pin.sym} 2820 880 0 1 {name=l112 lab=VDD}
T {cascode} 2890 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RREF1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l113 lab=X}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l114 lab=RREF_1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l115 lab=VSS}
T {R_ref = 70 kOhm, the R1 unit} 90 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1100 0 0 {name=RREF2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l116 lab=RREF_1}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l117 lab=RREF_2}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 1100 0 0 {name=RREF3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l119 lab=RREF_2}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l120 lab=RREF_3}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1100 0 0 {name=RREF4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l122 lab=RREF_3}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l123 lab=RREF_4}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 1100 0 0 {name=RREF5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1070 0 1 {name=l125 lab=RREF_4}
C {devices/lab_pin.sym} 2240 1130 0 1 {name=l126 lab=RREF_5}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 1100 0 0 {name=RREF6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1070 0 1 {name=l128 lab=RREF_5}
C {devices/lab_pin.sym} 2800 1130 0 1 {name=l129 lab=RREF_6}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=RREF7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l131 lab=RREF_6}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 1320 0 0 {name=RN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1290 0 1 {name=l134 lab=NC}
C {devices/lab_pin.sym} 560 1350 0 1 {name=l135 lab=RN_1}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l136 lab=VSS}
T {cascode bias, 0.29 V} 650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1320 0 0 {name=RN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1290 0 1 {name=l137 lab=RN_1}
C {devices/lab_pin.sym} 1120 1350 0 1 {name=l138 lab=RN_2}
C {devices/lab_pin.sym} 1100 1320 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1320 0 0 {name=RN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1290 0 1 {name=l140 lab=RN_2}
C {devices/lab_pin.sym} 1680 1350 0 1 {name=l141 lab=RN_3}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 1320 0 0 {name=RN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1290 0 1 {name=l143 lab=RN_3}
C {devices/lab_pin.sym} 2240 1350 0 1 {name=l144 lab=NG}
C {devices/lab_pin.sym} 2220 1320 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1320 0 0 {name=MNDC L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1290 0 1 {name=l146 lab=NG}
C {devices/lab_pin.sym} 2780 1320 0 0 {name=l147 lab=NC}
C {devices/lab_pin.sym} 2820 1350 0 1 {name=l148 lab=ND}
C {devices/lab_pin.sym} 2820 1320 0 1 {name=l149 lab=VSS}
T {cascode} 2890 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MND L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l150 lab=ND}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l151 lab=NG}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l153 lab=VSS}
T {sink diode, I_u} 90 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1540 0 0 {name=MN1 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1510 0 1 {name=l154 lab=MN1S}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l155 lab=NG}
C {devices/lab_pin.sym} 580 1570 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 580 1540 0 1 {name=l157 lab=VSS}
T {I_u sink} 650 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1540 0 0 {name=MN1C L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1510 0 1 {name=l158 lab=IRET}
C {devices/lab_pin.sym} 1100 1540 0 0 {name=l159 lab=NC}
C {devices/lab_pin.sym} 1140 1570 0 1 {name=l160 lab=MN1S}
C {devices/lab_pin.sym} 1140 1540 0 1 {name=l161 lab=VSS}
T {cascode} 1210 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=MN2 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l162 lab=MN2S}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l163 lab=NG}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l165 lab=VSS}
T {I_u sink} 1770 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1540 0 0 {name=MN2C L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1510 0 1 {name=l166 lab=IELDP}
C {devices/lab_pin.sym} 2220 1540 0 0 {name=l167 lab=NC}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l168 lab=MN2S}
C {devices/lab_pin.sym} 2260 1540 0 1 {name=l169 lab=VSS}
T {cascode} 2330 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1540 0 0 {name=MN3 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1510 0 1 {name=l170 lab=MN3S}
C {devices/lab_pin.sym} 2780 1540 0 0 {name=l171 lab=NG}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 2820 1540 0 1 {name=l173 lab=VSS}
T {I_u sink} 2890 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MN3C L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 m=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l174 lab=ILADP}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l175 lab=NC}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l176 lab=MN3S}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l177 lab=VSS}
T {cascode} 90 1720 0 0 0.2 0.2 {}
