thresholds: the quantizer's seven thresholds at the differential summing node, by a bracketing search on a DC input
.include ../spice/quantizer.spice

.param tclk=50n tfirst=0.5n

* bias, reference and the quantizer as in the modulator
vsupply vdd 0 {vdd}
vreference vref_source 0 0.5
rreference vref_source vref 1k
xbias vdd 0 vcm cmref ib1 ib2 ib3 ib4 bias
xiref vdd 0 vref ib3 odac oeldn osink oladn iret ieldp iladp iref
xclk vdd 0 clk clkb clkd clkgen
xq vdd 0 clkb yp yn vcm iladp oladn d1 d2 d3 d4 d5 d6 d7 quantizer

* The retiming flops are left off. They load D only after the decision, and they would double the
* cost of each of the forty-odd runs.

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
* here in a sixth of the CPU time per run. The study ran to 5 ns, whose implicit step limit is
* 100 ps; every comparator has decided by 1.5 ns even at slow, so each run stops at 3 ns with
* that limit kept, which gives the same steps and a fifth fewer of them.
.option trtol=1 klu
.tran 200p 3n 0 100p

* Each step alters the input sources and runs again without reloading the circuit, so a mismatch
* sample keeps its draw.
.control
save d1 d2 d3 d4 d5 d6 d7 vdd xq.xcmp1.xp xq.xcmp1.xn xq.xcmp2.xp xq.xcmp2.xn xq.xcmp3.xp xq.xcmp3.xn xq.xcmp4.xp xq.xcmp4.xn xq.xcmp5.xp xq.xcmp5.xn xq.xcmp6.xp xq.xcmp6.xn xq.xcmp7.xp xq.xcmp7.xn

* decision at the first clock edge, read at the last point
define decision(d, supply) d[length(d) - 1] gt 0.5*supply[length(supply) - 1]
let decisions = vector(7)*0

* decision time: where the StrongARM's outputs first part by half the supply, 3 ns if never
let times = vector(7)*0
let member = 0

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
let end_times = vector(56)*0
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

* A StrongARM decides later the closer its input is to its threshold, by tau ln(distance), tau
* being about 42 ps at tt and 55 ps at slow, so sign x exp(-t/tau) is nearly linear in the input
* from microvolts to 20 mV off the threshold. Each run is set by a secant on it through the last
* two runs, aimed 16 uV past the secant's point away from the end that the last run moved, so
* that the bracket closes from both ends; three runs in a row that do not halve the bracket are
* followed by a halving. The bracket moves on the decisions alone and closes at 40 uV, as the
* halvings did, in about 5 runs a comparator instead of 11 or 12. Comparator 1 starts from
* 48 ps, and a fit to its runs between 50 uV and 20 mV off its threshold sets tau for the rest.
let tau = 48p
let fit_inputs = vector(40)*0
let fit_times = vector(40)*0
let fit_count = 0
let comparator = 1
while comparator lt 8
  set number = $&comparator
  let low = ends[comparator - 1]
  let high = ends[comparator]
  let low_decision = end_decisions[7*(comparator - 1) + comparator - 1]
  let high_decision = end_decisions[7*comparator + comparator - 1]
  let low_value = -exp(-(end_times[7*(comparator - 1) + comparator - 1] - 1n)/tau)
  let high_value = exp(-(end_times[7*comparator + comparator - 1] - 1n)/tau)
  let last = vector(4)
  let last[0] = low
  let last[1] = low_value
  let last[2] = high
  let last[3] = high_value
  let undecided = (end_times[7*(comparator - 1) + comparator - 1] ge 3n) + (end_times[7*comparator + comparator - 1] ge 3n)
  if undecided gt 0
    echo "error: comparator {$number} does not decide at an end of its bracket"
  end
  if low_decision = high_decision or undecided gt 0
    if low_decision = high_decision
      echo "error: comparator {$number} decides alike at both ends of its bracket"
    end
  else
    let moved = 0
    let slow_runs = 0
    while high - low gt 40u
      let width = high - low
      if slow_runs ge 3
        let middle = (low + high)/2
        let slow_runs = 0
      else
        let middle = last[2] - last[3]*(last[2] - last[0])/(last[3] - last[1])
        if middle le low or middle ge high
          let middle = (low*high_value - high*low_value)/(high_value - low_value)
        end
        let middle = middle - 16u*moved
        if middle lt low + 4u
          let middle = low + 4u
        end
        if middle gt high - 4u
          let middle = high - 4u
        end
      end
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
        let high_value = exp(-(times[0] - 1n)/tau)
        let last[3] = high_value
        let moved = 1
      else
        let low = middle
        let low_value = -exp(-(times[0] - 1n)/tau)
        let last[3] = low_value
        let moved = -1
      end
      if high - low gt width/2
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

    let threshold_mv = 500*(low + high)
    echo "threshold_{$number}_mv = $&threshold_mv"
  end
  let comparator = comparator + 1
end
.endc
.end
