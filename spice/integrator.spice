* Active-RC integrators of the loop filter

* The op-amp inputs are brought out as AIP and AIN so that a testbench can break
* the loop there; int1 and int2 tie them to the virtual grounds.
.subckt int1_core VDD VSS RST INP INN VGP VGN AIP AIN OUTP OUTN RSP RSN VCM IBN
xpassive VDD VSS RST INP INN VGP VGN OUTP OUTN RSP RSN integ1
xota VDD VSS AIP AIN OUTP OUTN VCM IBN ota
* estimated wire loads, local routing between the op-amp and the passives
cw_vgp VGP VSS 10f
cw_vgn VGN VSS 10f
cw_outp OUTP VSS 15f
cw_outn OUTN VSS 15f
.ends int1_core

.subckt int1 VDD VSS RST INP INN VGP VGN OUTP OUTN RSP RSN VCM IBN
xcore VDD VSS RST INP INN VGP VGN VGP VGN OUTP OUTN RSP RSN VCM IBN int1_core
.ends int1

.subckt int2_core VDD VSS RST INP INN VGP VGN AIP AIN OUTP OUTN VCM IBN ISINK
xpassive VDD VSS RST INP INN VGP VGN OUTP OUTN ISINK integ2
xota VDD VSS AIP AIN OUTP OUTN VCM IBN ota2
* estimated wire loads, local routing between the op-amp and the passives
cw_vgp VGP VSS 10f
cw_vgn VGN VSS 10f
cw_outp OUTP VSS 15f
cw_outn OUTN VSS 15f
.ends int2_core

.subckt int2 VDD VSS RST INP INN VGP VGN OUTP OUTN VCM IBN ISINK
xcore VDD VSS RST INP INN VGP VGN VGP VGN OUTP OUTN VCM IBN ISINK int2_core
.ends int2
