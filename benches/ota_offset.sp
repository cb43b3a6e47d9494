First op-amp's input offset, in unity-gain feedback at the first integrator's input common mode

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* differential output back to the inputs with the sign reversed, around the 0.21 V below VCM where the
* integrator's virtual grounds sit; the input common mode is held apart from the outputs, because feeding
* it back too would let the loop rest with the input pair off and both outputs at VDD
vcmin vcm cmin 0.21
einp inp cmin outn outp 0.5
einn inn cmin outp outn 0.5
xota vdd 0 inp inn outp outn cmref ib1 ota

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
op

* offset is the differential input at which the differential output is zero, within 1/A of it
let offset_mv = 1000*(v(inp) - v(inn))
let output_cm_mv = 1000*((v(outp) + v(outn))/2 - v(cmref))

* a dead op-amp leaves its outputs off CMREF, and a 20 mV offset is far outside the design
if abs(output_cm_mv) gt 50 or abs(offset_mv) gt 20
  echo "error: op-amp not in its linear range, output common mode $&output_cm_mv mV from CMREF"
else
  echo "offset_mv = $&offset_mv"
end
.endc
.end
