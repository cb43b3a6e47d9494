* 3-bit flash quantizer: resistor ladder and seven comparators

.subckt quantizer VDD VSS CLKB YP YN VCM ILP ILN D1 D2 D3 D4 D5 D6 D7
xladder VDD VSS VCM ILP ILN R0 RP1 RP2 RP3 RN1 RN2 RN3 ladder

* comparator k trips at (k-4) x 57.14 mV across YP-YN; ILN biases the preamplifier tails
xcmp1 VDD VSS CLKB YP YN RN3 RP3 ILN D1 QB1 cmp
xcmp2 VDD VSS CLKB YP YN RN2 RP2 ILN D2 QB2 cmp
xcmp3 VDD VSS CLKB YP YN RN1 RP1 ILN D3 QB3 cmp
xcmp4 VDD VSS CLKB YP YN R0 R0 ILN D4 QB4 cmp
xcmp5 VDD VSS CLKB YP YN RP1 RN1 ILN D5 QB5 cmp
xcmp6 VDD VSS CLKB YP YN RP2 RN2 ILN D6 QB6 cmp
xcmp7 VDD VSS CLKB YP YN RP3 RN3 ILN D7 QB7 cmp

* estimated wire loads, not devices
cwire_clkb CLKB VSS 30f
cwire_yp YP VSS 15f
cwire_yn YN VSS 15f
cwire_rp3 RP3 VSS 8f
cwire_rp2 RP2 VSS 8f
cwire_rp1 RP1 VSS 8f
cwire_r0 R0 VSS 8f
cwire_rn1 RN1 VSS 8f
cwire_rn2 RN2 VSS 8f
cwire_rn3 RN3 VSS 8f
.ends
