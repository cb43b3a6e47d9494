threshold_error: the quantizer's seven thresholds at the summing node as the loop drives it, by a bracketing search on a DC input
.include ../spice/quantizer.spice

.param tclk=50n tfirst=0.5n

* bias, reference, clock and the quantizer as in the modulator
vsupply vdd 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 1k
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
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

* the step control of the thresholds deck. Direct Newton fails on this deck's operating point in
* every run (about 100 iterations lost), so noopiter goes straight to the gmin stepping that finds
* it, and reaches the same point at tt, slow and in a mismatch sample.
.option trtol=1 noopiter klu
.tran 200p 3n 0 100p

* Each step sets the drive and runs again. The threshold is read as the node's own differential
* voltage just before the clock edge, so the ELD DAC's current and the summer's gain drop out.
.control
save d1 d2 d3 d4 d5 d6 d7 vdd yp yn xq.xcmp1.xp xq.xcmp1.xn xq.xcmp2.xp xq.xcmp2.xn xq.xcmp3.xp xq.xcmp3.xn xq.xcmp4.xp xq.xcmp4.xn xq.xcmp5.xp xq.xcmp5.xn xq.xcmp6.xp xq.xcmp6.xn xq.xcmp7.xp xq.xcmp7.xn

define decision(d, supply) d[length(d) - 1] gt 0.5*supply[length(supply) - 1]
define across(p, n) p[0] - n[0]
let decisions = vector(7)*0

* decision time: where the StrongARM's outputs first part by half the supply, 3 ns if never
let times = vector(7)*0
let member = 0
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
let end_times = vector(56)*0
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
  let member = 0
  while member lt 7
    let member = member + 1
    set number = $&member
    let parted = abs(v(xq.xcmp{$number}.xp) - v(xq.xcmp{$number}.xn))/v(vdd)
    let steps = vector(length(parted))
    let first = vecmin(steps + length(parted)*(parted lt 0.5))
    let times[member - 1] = 3n
    if first gt 0 and first lt length(parted)
      let times[member - 1] = time[first - 1] + (0.5 - parted[first - 1])*(time[first] - time[first - 1])/(parted[first] - parted[first - 1])
    end
  end
  destroy all
  let column = 0
  while column lt 7
    let end_decisions[7*index + column] = decisions[column]
    let end_times[7*index + column] = times[column]
    let column = column + 1
  end
  let index = index + 1
end

* Each bracket closes by the thresholds deck's secant on the StrongARM's decision time, here in
* the drive, until it spans 40 uV at the node; tau is fitted to comparator 1's runs as there.
let tau = 48p
let fit_inputs = vector(40)*0
let fit_times = vector(40)*0
let fit_count = 0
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
        let low_value = -exp(-(end_times[7*(comparator - 1) + comparator - 1] - 1n)/tau)
        let high_value = exp(-(end_times[7*comparator + comparator - 1] - 1n)/tau)
        let last = vector(4)
        let last[0] = low
        let last[1] = low_value
        let last[2] = high
        let last[3] = high_value
        let moved = 0
        let slow_runs = 0
        while high_node - low_node gt 40u
          let width = high_node - low_node
          if slow_runs ge 3
            let middle = (low + high)/2
            let slow_runs = 0
          else
            let middle = last[2] - last[3]*(last[2] - last[0])/(last[3] - last[1])
            if middle le low or middle ge high
              let middle = (low*high_value - high*low_value)/(high_value - low_value)
            end
            let middle = middle - 16u/gain[0]*moved
            if middle lt low + 4u/gain[0]
              let middle = low + 4u/gain[0]
            end
            if middle gt high - 4u/gain[0]
              let middle = high - 4u/gain[0]
            end
          end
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
          let parted = abs(v(xq.xcmp{$number}.xp) - v(xq.xcmp{$number}.xn))/v(vdd)
          let steps = vector(length(parted))
          let first = vecmin(steps + length(parted)*(parted lt 0.5))
          let times[0] = 3n
          if first gt 0 and first lt length(parted)
            let times[0] = time[first - 1] + (0.5 - parted[first - 1])*(time[first] - time[first - 1])/(parted[first] - parted[first - 1])
          end
          destroy all

          * runs of comparator 1 for the fit of tau
          if comparator eq 1 and fit_count lt 40
            let fit_inputs[fit_count] = middle
            let fit_times[fit_count] = times[0]
            let fit_count = fit_count + 1
          end

          let last[0] = last[2]
          let last[1] = last[3]
          let last[2] = middle
          if decisions[comparator - 1] = high_decision
            let high = middle
            let high_node = node_now[0]
            let high_value = exp(-(times[0] - 1n)/tau)
            let last[3] = high_value
            let moved = 1
          else
            let low = middle
            let low_node = node_now[0]
            let low_value = -exp(-(times[0] - 1n)/tau)
            let last[3] = low_value
            let moved = -1
          end
          if high_node - low_node gt width/2
            let slow_runs = slow_runs + 1
          else
            let slow_runs = 0
          end
        end

        * tau from the slope of decision time against ln(distance), by least squares
        if comparator eq 1
          let fit_distances = abs(fit_inputs - (low + high)/2)
          let fit_used = (fit_distances gt 50u)*(fit_distances lt 20m)*(vector(40) lt fit_count)
          let used = mean(fit_used)*40
          if used ge 3
            let fit_logs = ln(fit_distances*fit_used + 1 - fit_used)
            let log_mean = mean(fit_logs*fit_used)*40/used
            let time_mean = mean(fit_times*fit_used)*40/used
            let covariance = mean((fit_logs - log_mean)*(fit_times - time_mean)*fit_used)
            let variance = mean((fit_logs - log_mean)*(fit_logs - log_mean)*fit_used)
            let fitted = -covariance/variance
            if fitted gt 20p and fitted lt 100p
              let tau = fitted
            end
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
