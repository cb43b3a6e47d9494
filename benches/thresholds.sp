thresholds: the quantizer's seven thresholds at the differential summing node, by bisection on a DC input
.include ../spice/quantizer.spice

.param tclk=50n tfirst=0.5n

* bias, reference and the quantizer as in the modulator
vsupply vdd 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 1k
xbias vdd 0 vcm ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref
xclk vdd 0 clk clkb clkd clkgen
xq vdd 0 clkb yp yn vcm iladp oladn d1 d2 d3 d4 d5 d6 d7 quantizer

* The retiming flops are left off. They load D only after the decision, and they would double the
* cost of each of the 87 runs.

* consumers of the bias and reference outputs that the DACs and op-amps would be
xd_ib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_ib4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_odac odac odac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_oeldn oeldn oeldn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_osink osink osink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd_iret iret iret vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xd_ieldp ieldp ieldp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* summing node around VCM, 2.43 kOhm per side like the summer; the control block sets the halves
vhalfp halfp 0 0
vhalfn halfn 0 0
bnodep yp_drive 0 v=v(vcm)+v(halfp)
bnoden yn_drive 0 v=v(vcm)-v(halfn)
rnodep yp_drive yp 2.43k
rnoden yn_drive yn 2.43k

* 20 MHz clock with 0.2 ns edges through 50 ohm
vclock clk_source 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclock clk_source clk 50

* The step is set by truncation error control at trtol=1. In a step study of this deck at tt
* without mismatch, comparator 7 read 172.14 mV with a 6 ps limit and reltol 1e-4, and the same
* here in a sixth of the CPU time per run.
.option trtol=1
.tran 200p 5n

* Each step alters the input sources and runs again without reloading the circuit, so a mismatch
* sample keeps its draw.
.control
save d1 d2 d3 d4 d5 d6 d7 vdd

* decision at the first clock edge, read at the last point
define decision(d, supply) d[length(d) - 1] gt 0.5*supply[length(supply) - 1]
let decisions = vector(7)*0

* The bracket ends lie halfway between the nominal thresholds, in LSB of 400/7 mV, so comparator k
* is bracketed by ends k-1 and k and the seven share eight runs. The outer ends are wide, so that
* a comparator that reads its tap far off is still bracketed.
let lsb = 0.4/7
let ends = vector(8)
let ends[0] = -5*lsb
let ends[1] = -2.5*lsb
let ends[2] = -1.5*lsb
let ends[3] = -0.5*lsb
let ends[4] = 0.5*lsb
let ends[5] = 1.5*lsb
let ends[6] = 2.5*lsb
let ends[7] = 5*lsb
let end_decisions = vector(56)*0
let index = 0
while index lt 8
  let half = ends[index]/2
  alter vhalfp dc = $&half
  alter vhalfn dc = $&half
  run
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

* halvings down to 40 uV, 11 or 12 of them
let comparator = 1
while comparator lt 8
  set number = $&comparator
  let low = ends[comparator - 1]
  let high = ends[comparator]
  let low_decision = end_decisions[7*(comparator - 1) + comparator - 1]
  let high_decision = end_decisions[7*comparator + comparator - 1]
  if low_decision = high_decision
    echo "error: comparator {$number} decides alike at both ends of its bracket"
  else
    while high - low gt 40u
      let middle = (low + high)/2
      let half = middle/2
      alter vhalfp dc = $&half
      alter vhalfn dc = $&half
      run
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
      else
        let low = middle
      end
    end
    let threshold_mv = 500*(low + high)
    echo "threshold_{$number}_mv = $&threshold_mv"
  end
  let comparator = comparator + 1
end
.endc
.end
