threshold_error: the quantizer's seven thresholds at the summing node as the loop drives it, by bisection on a DC input
.include ../spice/quantizer.spice

.param tclk=50n tfirst=0.5n

* bias, reference, clock and the quantizer as in the modulator
vsupply vdd 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 1k
xbias vdd 0 vcm ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref
xclk vdd 0 clk clkb clkd clkgen
xq vdd 0 clkb yp yn vcm iladp oladn d1 d2 d3 d4 d5 d6 d7 quantizer

* the summing node: the summer with the ELD DAC on it at mid-scale, and the modulator's wire load
xsum inp inn x1p x1n x2p x2n vcm yp yn 0 summer
xeld vdd 0 tone tone tone tone tzero tzero tzero yp yn oeldn ieldp eld_dac
vone tone 0 {vdd}
vzero tzero 0 0
cwire_yp yp 0 30f
cwire_yn yn 0 30f

* consumers of the bias and reference outputs that the DACs and op-amps would be
xd_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_odac odac odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_osink osink osink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_iret iret iret vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* The input and both integrator outputs carry the same differential drive around VCM, each through
* 50 Ohm. The integrators' outputs are their capacitors at the edge, a few hundred ohms at 1 GHz
* and less below, so 50 Ohm keeps the summer's own resistors as the node's impedance.
vhalf half 0 0
bdrivep drivep 0 v=v(vcm)+v(half)
bdriven driven 0 v=v(vcm)-v(half)
rinp drivep inp 50
rinn driven inn 50
rx1p drivep x1p 50
rx1n driven x1n 50
rx2p drivep x2p 50
rx2n driven x2n 50

* 20 MHz clock with 0.2 ns edges through 50 ohm
vclock clk_source 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclock clk_source clk 50

* the step control of the thresholds deck
.option trtol=1
.tran 200p 5n

* Each step sets the drive and runs again. The threshold is read as the node's own differential
* voltage just before the clock edge, so the ELD DAC's current and the summer's gain drop out.
.control
save d1 d2 d3 d4 d5 d6 d7 vdd yp yn

define decision(d, supply) d[length(d) - 1] gt 0.5*supply[length(supply) - 1]
define across(p, n) p[0] - n[0]
let decisions = vector(7)*0
let node_now = vector(2)*0

* drive to node gain, about 0.8, and the node's offset at zero drive, from runs at -100 and +100 mV of drive
let gain = vector(2)*0
let half = -0.05
alter vhalf dc = $&half
run
let gain[1] = across(v(yp), v(yn))
destroy all
let half = 0.05
alter vhalf dc = $&half
run
let gain[0] = across(v(yp), v(yn))
destroy all
let offset = (gain[0] + gain[1])/2
let gain[0] = (gain[0] - gain[1])/0.2

* Bracket ends halfway between the ideal thresholds, in LSB of 400/7 mV at the node, so that
* comparator k is bracketed by ends k-1 and k. Every comparator must be low at the lowest end and
* high at the highest, or its polarity is wrong.
let lsb = 0.4/7
let ends = vector(8)
let ends[0] = -4*lsb
let ends[1] = -2.5*lsb
let ends[2] = -1.5*lsb
let ends[3] = -0.5*lsb
let ends[4] = 0.5*lsb
let ends[5] = 1.5*lsb
let ends[6] = 2.5*lsb
let ends[7] = 4*lsb
let end_decisions = vector(56)*0
let end_nodes = vector(8)*0
let index = 0
while index lt 8
  let half = (ends[index] - offset)/gain[0]/2
  alter vhalf dc = $&half
  run
  let end_nodes[index] = across(v(yp), v(yn))
  let decisions[0] = decision(v(d1), v(vdd))
  let decisions[1] = decision(v(d2), v(vdd))
  let decisions[2] = decision(v(d3), v(vdd))
  let decisions[3] = decision(v(d4), v(vdd))
  let decisions[4] = decision(v(d5), v(vdd))
  let decisions[5] = decision(v(d6), v(vdd))
  let decisions[6] = decision(v(d7), v(vdd))
  destroy all
  let column = 0
  while column lt 7
    let end_decisions[7*index + column] = decisions[column]
    let column = column + 1
  end
  let index = index + 1
end

* halvings of the drive down to 40 uV at the node
let errors = vector(7)*0
let found = 0
let comparator = 1
while comparator lt 8
  set number = $&comparator
  let low = (ends[comparator - 1] - offset)/gain[0]
  let high = (ends[comparator] - offset)/gain[0]
  let low_node = end_nodes[comparator - 1]
  let high_node = end_nodes[comparator]
  let low_decision = end_decisions[7*(comparator - 1) + comparator - 1]
  let high_decision = end_decisions[7*comparator + comparator - 1]
  if end_decisions[comparator - 1] = 1
    echo "error: comparator {$number} is high at the lowest input"
  else
    if end_decisions[49 + comparator - 1] = 0
      echo "error: comparator {$number} is low at the highest input"
    else
      if low_decision = high_decision
        echo "error: comparator {$number} decides alike at both ends of its bracket"
      else
        while high_node - low_node gt 40u
          let middle = (low + high)/2
          let half = middle/2
          alter vhalf dc = $&half
          run
          let node_now[0] = across(v(yp), v(yn))
          let decisions[0] = decision(v(d1), v(vdd))
          let decisions[1] = decision(v(d2), v(vdd))
          let decisions[2] = decision(v(d3), v(vdd))
          let decisions[3] = decision(v(d4), v(vdd))
          let decisions[4] = decision(v(d5), v(vdd))
          let decisions[5] = decision(v(d6), v(vdd))
          let decisions[6] = decision(v(d7), v(vdd))
          destroy all
          if decisions[comparator - 1] = high_decision
            let high = middle
            let high_node = node_now[0]
          else
            let low = middle
            let low_node = node_now[0]
          end
        end
        let threshold_mv = 500*(low_node + high_node)
        let errors[comparator - 1] = threshold_mv - 1000*(comparator - 4)*lsb
        let found = found + 1
        echo "threshold_{$number}_mv = $&threshold_mv"
      end
    end
  end
  let comparator = comparator + 1
end

* the worst error, signed, once all seven are found
if found = 7
  let worst = errors[0]
  let index = 1
  while index lt 7
    if abs(errors[index]) gt abs(worst)
      let worst = errors[index]
    end
    let index = index + 1
  end
  echo "threshold_error_mv = $&worst"
else
  echo "error: only $&found of the seven thresholds were found"
end
.endc
.end
