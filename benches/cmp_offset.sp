Comparator offset at the summing node, by bisection on a DC input

.param tclk=50n tfirst=3n

* supplies and common mode
vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rvcm vcm_src vcm 2k

* clock from a 50 Ohm source through the clock generator
vclk clk_src 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
xclk vdd 0 clk clkb clkd clkgen

* differential input around VDD/2, 4 kOhm per side like the summing node; the control block sets
* its two halves
vmid mid 0 {vdd/2}
vhalfp inp_src mid 0
vhalfn mid inn_src 0
rinp inp_src inp 4k
rinn inn_src inn 4k

* both reference inputs on the centre tap, as comparator 4 sees them
rrefp vcm refp 2k
rrefn vcm refn 2k

* preamplifier tail bias: the unit current that iref would deliver into a twin of the ladder's ILN diode
vref vref 0 0.5
vsense vref ref1 0
xrref1 ref1 ref2 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref2 ref2 ref3 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref3 ref3 ref4 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref4 ref4 ref5 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref5 ref5 ref6 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref6 ref6 ref7 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xrref7 ref7 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
fsource vdd bn vsense 1
rsource vdd bn 10meg
xdiode bn bn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

xdut vdd 0 clkb inp inn refp refn bn q qb cmp
xretime vdd 0 clkd q 0 0 0 0 0 0 t1 t2 t3 t4 t5 t6 t7 retime

* KLU gives the default sparse solver's figures in about a fifth less CPU
.option klu

* a 50 ps step limit; 0.5 ns reads a 12 mV offset 0.7 mV larger. The comparators decide within
* 1 ns of their edge in the thresholds deck, so each run stops 5 ns after it (offsets as at 12 ns
* at tt, slow and a mismatch sample).
.tran 50p 8n 0 50p

* Each step alters the input sources and runs again. The circuit is not reloaded, so the sample keeps
* its mismatch draw; alterparam would need a reset, which reloads the models for about 6 s a step.
.control
save q vdd

* decision at the first clock edge, read at the last point, 5 ns after it
define decision(q, supply) q[length(q) - 1] gt 0.5*supply[length(supply) - 1]

* the decisions at both ends of the range must differ, or the offset lies outside it
set low = -64m
set high = 64m

let half = $low/2
alter vhalfp dc = $&half
alter vhalfn dc = $&half
run
let low_decision = decision(v(q), v(vdd))
set low_decision = $&low_decision
destroy all

let half = $high/2
alter vhalfp dc = $&half
alter vhalfn dc = $&half
run
let high_decision = decision(v(q), v(vdd))
set high_decision = $&high_decision
destroy all

* 12 halvings leave 31 uV
if $low_decision = $high_decision
  echo "error: the same decision from -64 to +64 mV"
else
  repeat 12
    let middle = ($low + $high)/2
    set middle = $&middle
    let half = middle/2
    alter vhalfp dc = $&half
    alter vhalfn dc = $&half
    run
    let middle_decision = decision(v(q), v(vdd))
    if middle_decision = $high_decision
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  * the input at which the decision changes, so a comparator with offset_mv decides on y - offset_mv
  let offset_mv = 500*($low + $high)
  echo "offset_mv = $&offset_mv"
end
.endc
.end
