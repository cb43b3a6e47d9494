v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=36.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1a lab=INP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1b lab=YP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R2 W=1.41 L=36.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l2a lab=INN}
C {devices/lab_pin.sym} 0 330 0 0 {name=l2b lab=YN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2c lab=VSS}
T {input branch, b = 1 + d} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3 W=1.41 L=91.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3a lab=X1P}
C {devices/lab_pin.sym} 200 30 0 0 {name=l3b lab=YP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R4 W=1.41 L=91.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l4a lab=X1N}
C {devices/lab_pin.sym} 200 330 0 0 {name=l4b lab=YN}
C {devices/lab_pin.sym} 180 300 0 0 {name=l4c lab=VSS}
T {int1 branch, a1 over int1 output scale} 140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R5 W=1.41 L=104.31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5a lab=X2P}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5b lab=YP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R6 W=1.41 L=104.31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l6a lab=X2N}
C {devices/lab_pin.sym} 400 330 0 0 {name=l6b lab=YN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6c lab=VSS}
T {int2 branch, a2 over int2 output scale} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R7 W=1.41 L=19.70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7a lab=VCM}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7b lab=YP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R8 W=1.41 L=19.70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l8a lab=VCM}
C {devices/lab_pin.sym} 600 330 0 0 {name=l8b lab=YN}
C {devices/lab_pin.sym} 580 300 0 0 {name=l8c lab=VSS}
T {shunt branch, sets alpha = 0.2 and 2.43 kOhm} 540 -120 0 0 0.2 0.2 {}
T {node 2.43 kOhm per side, so the ELD units of 2/3 I_u give d} -60 -170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p0 lab=INP}
C {devices/iopin.sym} -300 -80 0 0 {name=p1 lab=INN}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=X1P}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=X1N}
C {devices/iopin.sym} -300 -20 0 0 {name=p4 lab=X2P}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=X2N}
C {devices/iopin.sym} -300 20 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=YP}
C {devices/iopin.sym} -300 60 0 0 {name=p8 lab=YN}
C {devices/iopin.sym} -300 80 0 0 {name=p9 lab=VSS}
