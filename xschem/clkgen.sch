v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=CLKB}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=CLKD}
T {comparator clock} -400 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_16.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=CLKB}
T {sharp edges into seven comparators, the dummies need them} -60 30 0 0 0.2 0.2 {}
T {delayed clock for the retime flops} -400 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 250 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 250 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 40 250 0 0 {name=l4 lab=DRVB}
T {drives the delay resistor} -60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l5 lab=DRVB}
C {devices/lab_pin.sym} 200 280 0 0 {name=l6 lab=RMID}
C {devices/lab_pin.sym} 180 250 0 0 {name=l7 lab=VSS}
T {two 10 kOhm units: the RC delay moves less over corners than gates do} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l8 lab=RMID}
C {devices/lab_pin.sym} 400 280 0 0 {name=l9 lab=DRC}
C {devices/lab_pin.sym} 380 250 0 0 {name=l10 lab=VSS}
T {second unit of the delay resistor} 430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=C1 model=cap_mim_m3_1 W=9.0 L=9.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=l11 lab=DRC}
C {devices/lab_pin.sym} 600 280 0 0 {name=l12 lab=VSS}
T {with R1 and R2 sets most of the 3.3 ns delay} 630 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 250 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 250 0 0 {name=l13 lab=DRC}
C {devices/lab_pin.sym} 840 250 0 0 {name=l14 lab=SQ}
T {squares the slow RC edge} 740 280 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 1000 250 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 250 0 0 {name=l15 lab=SQ}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l16 lab=CLKD}
T {drives seven flop clocks and the wire} 940 280 0 0 0.2 0.2 {}
