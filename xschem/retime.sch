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
C {sky130_stdcells/dfxtp_1.sym} 0 100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 90 0 0 {name=l1 lab=CLKD}
C {devices/lab_pin.sym} -90 110 0 0 {name=l2 lab=D1}
C {devices/lab_pin.sym} 90 90 0 0 {name=l3 lab=T1}
T {smallest kit flop, T drives two DAC switch drivers} -60 130 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 190 0 0 {name=l4 lab=CLKD}
C {devices/lab_pin.sym} -90 210 0 0 {name=l5 lab=D2}
C {devices/lab_pin.sym} 90 190 0 0 {name=l6 lab=T2}
T {as x1} -60 230 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 300 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 290 0 0 {name=l7 lab=CLKD}
C {devices/lab_pin.sym} -90 310 0 0 {name=l8 lab=D3}
C {devices/lab_pin.sym} 90 290 0 0 {name=l9 lab=T3}
T {as x1} -60 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 400 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 390 0 0 {name=l10 lab=CLKD}
C {devices/lab_pin.sym} -90 410 0 0 {name=l11 lab=D4}
C {devices/lab_pin.sym} 90 390 0 0 {name=l12 lab=T4}
T {as x1} -60 430 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 500 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 490 0 0 {name=l13 lab=CLKD}
C {devices/lab_pin.sym} -90 510 0 0 {name=l14 lab=D5}
C {devices/lab_pin.sym} 90 490 0 0 {name=l15 lab=T5}
T {as x1} -60 530 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 600 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 590 0 0 {name=l16 lab=CLKD}
C {devices/lab_pin.sym} -90 610 0 0 {name=l17 lab=D6}
C {devices/lab_pin.sym} 90 590 0 0 {name=l18 lab=T6}
T {as x1} -60 630 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 700 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 690 0 0 {name=l19 lab=CLKD}
C {devices/lab_pin.sym} -90 710 0 0 {name=l20 lab=D7}
C {devices/lab_pin.sym} 90 690 0 0 {name=l21 lab=T7}
T {as x1} -60 730 0 0 0.2 0.2 {}
