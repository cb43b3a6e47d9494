DAC step response: main DAC into held virtual grounds, ELD DAC into the summing node

.include ../spice/dac.spice

vdd vdd 0 {vdd}

* The iref cell is replaced by VREF across seven resistor units, copied by bench
* sources with 100 MOhm, so I_u tracks the resistor corner as on chip.
vref vref 0 0.5
xr1 vref rr1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr2 rr1 rr2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr3 rr2 rr3 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr4 rr3 rr4 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr5 rr4 rr5 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr6 rr5 rr6 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
xr7 rr6 0 0 sky130_fd_pr__res_high_po W=1.41 L=42.2
fref 0 iref vref -1
rref iref 0 100meg
fret iret 0 vref -1
rret iret 0 100meg
felpn 0 ibn vref -1
relpn ibn 0 100meg
felpp ibp 0 vref -1
relpp ibp 0 100meg

* 20 MHz clock from 50 Ohm, rising edge k at 10 ns + k periods
vclk clksrc 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk clksrc clk 50

* codes 0 0 7 0 4 3 7 1 0 0 at edges 0 to 9, data changed at the falling edges
vd1 dsrc1 0 pwl(0 0 85n 0 85.2n {vdd} 135n {vdd} 135.2n 0 185n 0 185.2n {vdd} 385n {vdd} 385.2n 0)
vd2 dsrc2 0 pwl(0 0 85n 0 85.2n {vdd} 135n {vdd} 135.2n 0 185n 0 185.2n {vdd} 335n {vdd} 335.2n 0)
vd3 dsrc3 0 pwl(0 0 85n 0 85.2n {vdd} 135n {vdd} 135.2n 0 185n 0 185.2n {vdd} 335n {vdd} 335.2n 0)
vd4 dsrc4 0 pwl(0 0 85n 0 85.2n {vdd} 135n {vdd} 135.2n 0 185n 0 185.2n {vdd} 235n {vdd} 235.2n 0 285n 0 285.2n {vdd} 335n {vdd} 335.2n 0)
vd5 dsrc5 0 pwl(0 0 85n 0 85.2n {vdd} 135n {vdd} 135.2n 0 285n 0 285.2n {vdd} 335n {vdd} 335.2n 0)
vd6 dsrc6 0 pwl(0 0 85n 0 85.2n {vdd} 135n {vdd} 135.2n 0 285n 0 285.2n {vdd} 335n {vdd} 335.2n 0)
vd7 dsrc7 0 pwl(0 0 85n 0 85.2n {vdd} 135n {vdd} 135.2n 0 285n 0 285.2n {vdd} 335n {vdd} 335.2n 0)
rd1 dsrc1 d1 1k
rd2 dsrc2 d2 1k
rd3 dsrc3 d3 1k
rd4 dsrc4 d4 1k
rd5 dsrc5 d5 1k
rd6 dsrc6 d6 1k
rd7 dsrc7 d7 1k

* the retime flops drive both DACs
xretime vdd 0 clk d1 d2 d3 d4 d5 d6 d7 t1 t2 t3 t4 t5 t6 t7 retime

* main DAC into virtual grounds held at VCM - 0.2 V, with the 20 kOhm input resistors
xmain vdd 0 t1 t2 t3 t4 t5 t6 t7 outp outn iref iret main_dac
vcm vcm 0 {vdd/2}
vp outp 0 {vdd/2-0.2}
vn outn 0 {vdd/2-0.2}
rinp vcm outp 20k
rinn vcm outn 20k

* ELD DAC into 2.43 kOhm per side, seven comparator inputs of 20 fF and 30 fF of wiring
xeld vdd 0 t1 t2 t3 t4 t5 t6 t7 yp yn ibn ibp eld_dac
rsump vcm yp 2.43k
rsumn vcm yn 2.43k
cloadp yp 0 170f
cloadn yn 0 170f

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

.control
let period = 50n
let stop = 10n + 9*period
save i(vp) i(vn) v(yp) v(yn) v(xmain.xswitch.gp1) v(xmain.xswitch.gn1) v(xmain.u1)
* Gear at trtol 1 with a 50 ps step limit reads the unit drain within 0.5 mV, delay and settling
* within 0.06 ns, and the glitches and the ELD node's common-mode peak 3 to 10 % lower than
* trapezoidal steps of at most 20 ps did at tt and slow, in a third of the CPU. At 50 ps the
* trapezoidal run rang past its 1 % settling band (7.2 ns against 2.3 ns at tt).
option method=gear trtol=1
tran 20p $&stop 0 50p
linearize i(vp) i(vn) v(yp) v(yn) v(xmain.xswitch.gp1) v(xmain.xswitch.gn1) v(xmain.u1)

* differential and common-mode sink currents, the ELD one read across its 2.43 kOhm
let idiff = i(vn) - i(vp)
let icm = -(i(vp) + i(vn))/2
let ield = (v(yn) - v(yp))/2.43k
let vcm_sum = (v(yp) + v(yn))/2

* Unit 1 toggles at edges 2, 3, 4 and 8. The higher of its two switch gates shows the
* crossing, and its drain would collapse if both switches were off at once.
let gp = v(xmain.xswitch.gp1)
let gn = v(xmain.xswitch.gn1)
let upper_gate = (gp + gn + abs(gp - gn))/2
let measured = time ge 10n + 2*period
let gate_crossing_mv = vecmin(upper_gate*measured + 10*(1 - measured))*1e3
let unit_drain_min_mv = vecmin(v(xmain.u1)*measured + 10*(1 - measured))*1e3

let worst_settle = 0
let worst_delay = 0
let worst_glitch = 0
let worst_cm_glitch = 0
let eld_worst_settle = 0
let eld_worst_glitch = 0
let eld_worst_cm = 0

* Each transition is judged from its clock edge. Settling is the last time outside 1 %
* of the step within 20 ns, before the falling clock edge couples in. The glitch is the
* charge against an ideal step at the 50 % crossing.
foreach edge 2 3 4 5 6 7 8
  let t0 = 10n + $edge*period
  let t1 = t0 + period
  let window = (time ge t0) * (time lt t1)
  let settling = (time ge t0) * (time lt t0 + 20n)
  let tail = (time ge t1 - 5n) * (time lt t1)
  let head = (time ge t0 - 5n) * (time lt t0)

  let final = mean(idiff*tail)/mean(tail)
  let before = mean(idiff*head)/mean(head)
  let step = final - before
  let late = (abs(idiff - final) gt 0.01*abs(step)) * settling
  let settle = vecmax(late*time) - t0
  let crossed = ((idiff - (final + before)/2)*step gt 0) * window
  let delay = t1 - vecmax(crossed*(t1 - time)) - t0
  let ideal = before + step*(time ge t0 + delay)
  let glitch = mean((idiff - ideal)*window)/mean(window)*period
  let cm_final = mean(icm*tail)/mean(tail)
  let cm_glitch = mean((icm - cm_final)*window)/mean(window)*period
  if settle gt worst_settle
    let worst_settle = settle
  end
  if delay gt worst_delay
    let worst_delay = delay
  end
  if abs(glitch) gt abs(worst_glitch)
    let worst_glitch = glitch
  end
  if abs(cm_glitch) gt abs(worst_cm_glitch)
    let worst_cm_glitch = cm_glitch
  end

  let final = mean(ield*tail)/mean(tail)
  let before = mean(ield*head)/mean(head)
  let step = final - before
  let late = (abs(ield - final) gt 0.01*abs(step)) * settling
  let settle = vecmax(late*time) - t0
  let crossed = ((ield - (final + before)/2)*step gt 0) * window
  let delay = t1 - vecmax(crossed*(t1 - time)) - t0
  let ideal = before + step*(time ge t0 + delay)
  let glitch = mean((ield - ideal)*window)/mean(window)*period
  let cm_final = mean(vcm_sum*tail)/mean(tail)
  let cm_peak = vecmax(abs(vcm_sum - cm_final)*window)
  if settle gt eld_worst_settle
    let eld_worst_settle = settle
  end
  if abs(glitch) gt abs(eld_worst_glitch)
    let eld_worst_glitch = glitch
  end
  if cm_peak gt eld_worst_cm
    let eld_worst_cm = cm_peak
  end
end

let settle_ns = worst_settle*1e9
let delay_ns = worst_delay*1e9
let glitch_fc = abs(worst_glitch)*1e15
let cm_glitch_fc = abs(worst_cm_glitch)*1e15
let eld_settle_ns = eld_worst_settle*1e9
let eld_glitch_fc = abs(eld_worst_glitch)*1e15
let eld_cm_peak_mv = eld_worst_cm*1e3
echo "settle_ns = $&settle_ns"
echo "delay_ns = $&delay_ns"
echo "glitch_fc = $&glitch_fc"
echo "cm_glitch_fc = $&cm_glitch_fc"
echo "eld_settle_ns = $&eld_settle_ns"
echo "eld_glitch_fc = $&eld_glitch_fc"
echo "eld_cm_peak_mv = $&eld_cm_peak_mv"
echo "gate_crossing_mv = $&gate_crossing_mv"
echo "unit_drain_min_mv = $&unit_drain_min_mv"
.endc
.end
