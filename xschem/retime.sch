v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLKD}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=D1}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=D2}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=D3}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=D4}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=D5}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=D6}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=D7}
C {devices/opin.sym} -400 -180 0 0 {name=p11 lab=T1}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=T2}
C {devices/opin.sym} -400 -140 0 0 {name=p13 lab=T3}
C {devices/opin.sym} -400 -120 0 0 {name=p14 lab=T4}
C {devices/opin.sym} -400 -100 0 0 {name=p15 lab=T5}
C {devices/opin.sym} -400 -80 0 0 {name=p16 lab=T6}
C {devices/opin.sym} -400 -60 0 0 {name=p17 lab=T7}
C {xschem/dff.sym} 0 100 0 0 {name=x1}
C {devices/lab_pin.sym} 0 40 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 160 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -90 90 0 0 {name=l3 lab=CLKD}
C {devices/lab_pin.sym} -90 110 0 0 {name=l4 lab=D1}
C {devices/lab_pin.sym} 90 90 0 1 {name=l5 lab=T1}
T {own flop: 5 fF on its storage nodes and CLKN keep the default chgtol exact; T drives two DAC switch drivers} 110 110 0 0 0.2 0.2 {}
C {xschem/dff.sym} 0 260 0 0 {name=x2}
C {devices/lab_pin.sym} 0 200 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 0 320 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -90 250 0 0 {name=l8 lab=CLKD}
C {devices/lab_pin.sym} -90 270 0 0 {name=l9 lab=D2}
C {devices/lab_pin.sym} 90 250 0 1 {name=l10 lab=T2}
T {as x1} 110 270 0 0 0.2 0.2 {}
C {xschem/dff.sym} 0 420 0 0 {name=x3}
C {devices/lab_pin.sym} 0 360 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 0 480 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -90 410 0 0 {name=l13 lab=CLKD}
C {devices/lab_pin.sym} -90 430 0 0 {name=l14 lab=D3}
C {devices/lab_pin.sym} 90 410 0 1 {name=l15 lab=T3}
T {as x1} 110 430 0 0 0.2 0.2 {}
C {xschem/dff.sym} 0 580 0 0 {name=x4}
C {devices/lab_pin.sym} 0 520 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 0 640 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -90 570 0 0 {name=l18 lab=CLKD}
C {devices/lab_pin.sym} -90 590 0 0 {name=l19 lab=D4}
C {devices/lab_pin.sym} 90 570 0 1 {name=l20 lab=T4}
T {as x1} 110 590 0 0 0.2 0.2 {}
C {xschem/dff.sym} 0 740 0 0 {name=x5}
C {devices/lab_pin.sym} 0 680 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 0 800 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -90 730 0 0 {name=l23 lab=CLKD}
C {devices/lab_pin.sym} -90 750 0 0 {name=l24 lab=D5}
C {devices/lab_pin.sym} 90 730 0 1 {name=l25 lab=T5}
T {as x1} 110 750 0 0 0.2 0.2 {}
C {xschem/dff.sym} 0 900 0 0 {name=x6}
C {devices/lab_pin.sym} 0 840 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 0 960 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -90 890 0 0 {name=l28 lab=CLKD}
C {devices/lab_pin.sym} -90 910 0 0 {name=l29 lab=D6}
C {devices/lab_pin.sym} 90 890 0 1 {name=l30 lab=T6}
T {as x1} 110 910 0 0 0.2 0.2 {}
C {xschem/dff.sym} 0 1060 0 0 {name=x7}
C {devices/lab_pin.sym} 0 1000 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 0 1120 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -90 1050 0 0 {name=l33 lab=CLKD}
C {devices/lab_pin.sym} -90 1070 0 0 {name=l34 lab=D7}
C {devices/lab_pin.sym} 90 1050 0 1 {name=l35 lab=T7}
T {as x1} 110 1070 0 0 0.2 0.2 {}
